"""Structural Verilog netlist reader and flop-to-flop path enumeration.

Reads the subset of Verilog a gate-level netlist of standard cells needs:
modules with ANSI or non-ANSI scalar port declarations, ``wire``
declarations, cell instances with named port connections (an empty ``.P()``
leaves an output unconnected), ``assign n = 1'b0/1'b1;`` constants and
``assign a = b;`` aliases, ``//`` and ``/* */`` comments.  The grammar is in
``netlist.lark`` next to this module.  Every problem is raised as
:class:`ifstac.errors.InputError` with one line ``FILE:LINE: what was expected``.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path as _FsPath

from lark import Lark, Token, Tree
from lark.exceptions import UnexpectedEOF, UnexpectedInput

from .errors import InputError

CONSTS = ("1'b0", "1'b1")


@dataclass
class Instance:
    """One cell instance; ``conns`` maps port -> (alias-resolved) net name."""
    name: str
    cell: str
    conns: dict[str, str]
    line: int = field(default=0, compare=False)


@dataclass
class Netlist:
    """The top module: ports, instances and driver/load indexes."""
    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance]
    source: str
    aliases: dict[str, str] = field(default_factory=dict)
    wires: list[str] = field(default_factory=list)
    _drv: dict[str, tuple[Instance, str]] = field(default_factory=dict, repr=False)
    _lds: dict[str, list[tuple[Instance, str]]] = field(default_factory=dict, repr=False)

    def resolve(self, net: str) -> str:
        """Follow ``assign`` aliases to the net that is really driven."""
        while net in self.aliases:
            net = self.aliases[net]
        return net

    def driver(self, net: str) -> tuple[Instance, str] | None:
        """(instance, output port) driving ``net``; None for inputs/constants."""
        return self._drv.get(self.resolve(net))

    def loads(self, net: str) -> list[tuple[Instance, str]]:
        """(instance, input port) pairs reading ``net``, in netlist order."""
        return list(self._lds.get(self.resolve(net), []))

    def nets(self) -> list[str]:
        """Every declared net name, in declaration order (ports first)."""
        return list(dict.fromkeys(self.inputs + self.outputs + self.wires))


@dataclass
class Path:
    """A flop-to-flop path: launch flop/output pin, combinational stages
    (instance, input pin, output pin), capture flop/data pin."""
    start: Instance
    start_pin: str
    stages: list[tuple[Instance, str, str]]
    end: Instance
    end_pin: str
    clock_pin: str = "CLK"

    @property
    def name(self) -> str:
        via = ",".join(s[0].name for s in self.stages)
        return (f"{self.start.name}/{self.clock_pin}->{self.end.name}/{self.end_pin}"
                + (f" via {via}" if via else ""))


@lru_cache(maxsize=1)
def _parser() -> Lark:
    text = _FsPath(__file__).with_name("netlist.lark").read_text()
    return Lark(text, parser="lalr", maybe_placeholders=True)


def _names(node: Tree) -> list[Token]:
    return [t for t in node.children if isinstance(t, Token) and t.type == "NAME"]


def read_netlist(path, cells: dict[str, tuple[list[str], list[str]]], *,
                 sequential: set[str] = frozenset(), top: str | None = None) -> Netlist:
    """Read the netlist at ``path``; ``cells`` maps a cell to (inputs, outputs).

    The top module is ``top`` or else the last module no other instantiates.
    Cycles through cells not in ``sequential`` are rejected as loops."""
    src = str(path)
    try:
        text = _FsPath(path).read_text()
    except OSError as e:
        raise InputError(f"{src}:0: cannot read netlist ({e.strerror})") from None

    def err(line, what):
        return InputError(f"{src}:{line}: {what}")

    try:
        tree = _parser().parse(text)
    except UnexpectedInput as e:
        line = text.count("\n") + 1 if isinstance(e, UnexpectedEOF) else e.line
        want = sorted(getattr(e, "expected", None) or getattr(e, "allowed", None) or [])
        raise err(line, f"syntax error at column {getattr(e, 'column', '?')}: "
                        f"expected {' or '.join(want[:6]) or 'valid Verilog'}") from None
    mods = {_names(m)[0].value: m for m in tree.children}
    used = {t.children[0].value for m in mods.values() for t in m.find_data("inst")}
    if top is None:
        top = [n for n in mods if n not in used][-1] if set(mods) - used else list(mods)[-1]
    if top not in mods:
        raise err(1, f"module '{top}' (one of: {', '.join(mods)})")
    mod = mods[top]

    decl: dict[str, int] = {}
    ins: list[str] = []
    outs: list[str] = []
    wires: list[str] = []
    aliases: dict[str, str] = {}
    insts: list[Instance] = []

    def declare(names, kind):
        for t in names:
            decl.setdefault(t.value, t.line)
            {"input": ins, "output": outs}.get(kind, wires).append(t.value)

    def known(tok):
        if tok.type != "CONST" and tok.value not in decl:
            raise err(tok.line, f"a declared net, not '{tok.value}'")
        return tok.value

    kind = None
    for node in mod.children:
        if not isinstance(node, Tree):
            continue
        if node.data in ("header", "hport"):
            for hp in node.children if node.data == "header" else [node]:
                if hp is not None and isinstance(hp.children[0], Tree):
                    kind = hp.children[0].children[0].value
                if hp is not None and kind:
                    declare(_names(hp), kind)
        elif node.data == "decl":
            declare(_names(node), node.children[0].children[0].value)
        elif node.data == "wire":
            declare(_names(node), "wire")
    for node in mod.children:
        if isinstance(node, Tree) and node.data == "assign":
            lhs, rhs = node.children
            known(lhs)
            if lhs.value in ins or lhs.value in aliases:
                raise err(lhs.line, f"one driver for net '{lhs.value}' (assigned again)")
            aliases[lhs.value] = known(rhs)
    nl = Netlist(top, ins, outs, insts, src, aliases, wires)
    for node in mod.children:
        if not (isinstance(node, Tree) and node.data == "inst"):
            continue
        cell, name = node.children[0], node.children[1]
        if cell.value not in cells:
            raise err(cell.line, f"a known cell, not '{cell.value}'")
        cin, cout = cells[cell.value]
        conns: dict[str, str] = {}
        for c in node.children[2:]:
            if c is None:
                continue
            port, val = (c.children + [None])[:2]
            if port.value not in cin and port.value not in cout:
                raise err(port.line, f"a port of {cell.value} ({', '.join(cin + cout)}),"
                                     f" not '{port.value}'")
            if val is not None and port.value in cout and val.value in aliases:
                raise err(port.line, f"one driver for net '{val.value}' (also assigned)")
            if val is not None:
                conns[port.value] = nl.resolve(known(val))
        for p in cin:
            if p not in conns:
                raise err(name.line, f"input pin {p} of {name.value} connected")
        inst = Instance(name.value, cell.value, conns, name.line)
        insts.append(inst)
        for p, n in conns.items():
            if p in cin:
                nl._lds.setdefault(n, []).append((inst, p))
            elif n in nl._drv or n in ins or n in CONSTS:
                raise err(name.line, f"one driver for net '{n}', not also {name.value}/{p}")
            else:
                nl._drv[n] = (inst, p)
    for n in list(nl._lds) + [nl.resolve(o) for o in outs]:
        if n not in nl._drv and n not in ins and n not in CONSTS:
            first = nl._lds.get(n, [(None, None)])[0][0]
            raise err(first.line if first else decl.get(n, 1), f"a driver for net '{n}'")
    _check_loops(nl, sequential, err)
    return nl


def _check_loops(nl: Netlist, sequential, err) -> None:
    """Depth-first search over combinational cells; raise on a back edge."""
    state: dict[str, int] = {}
    for root in nl.instances:
        if root.cell in sequential or root.name in state:
            continue
        stack = [(root, iter(_fanout(nl, root)))]
        state[root.name] = 1
        while stack:
            inst, it = stack[-1]
            nxt = next((i for i in it if i.cell not in sequential), None)
            if nxt is None:
                state[inst.name] = 2
                stack.pop()
            elif state.get(nxt.name) == 1:
                cyc = [s[0].name for s in stack]
                cyc = cyc[cyc.index(nxt.name):]
                raise err(nxt.line, f"no combinational loop ({' -> '.join(cyc + [nxt.name])})")
            elif nxt.name not in state:
                state[nxt.name] = 1
                stack.append((nxt, iter(_fanout(nl, nxt))))


def _outputs(nl: Netlist, inst: Instance) -> list[str]:
    return [p for p, n in inst.conns.items() if nl._drv.get(n) == (inst, p)]


def _fanout(nl: Netlist, inst: Instance) -> list[Instance]:
    return [i for p in _outputs(nl, inst) for i, _ in nl._lds.get(inst.conns[p], [])]


def timing_paths(netlist: Netlist, sequential: set[str], clock_pins: dict[str, str],
                 data_pins: dict[str, list[str]]) -> list[Path]:
    """Every distinct flop-to-flop path, in netlist order of launch flop,
    then output pin order, then load order along the way."""
    paths: list[Path] = []

    def walk(start, spin, net, stages):
        for inst, pin in netlist._lds.get(net, []):
            if inst.cell in sequential:
                if pin in data_pins.get(inst.cell, []):
                    paths.append(Path(start, spin, list(stages), inst, pin,
                                      clock_pins.get(start.cell, "CLK")))
            elif all(s[0] is not inst for s in stages):
                for out in _outputs(netlist, inst):
                    walk(start, spin, inst.conns[out], stages + [(inst, pin, out)])

    for ff in netlist.instances:
        if ff.cell in sequential:
            for p in _outputs(netlist, ff):
                walk(ff, p, ff.conns[p], [])
    return paths
