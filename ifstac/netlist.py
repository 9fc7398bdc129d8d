"""Structural Verilog netlist reader and flop-to-flop path enumeration.

Reads the subset of Verilog a gate-level netlist of standard cells needs (the form of Yosys's
``write_verilog -noattr -noexpr`` output, as in tests/cases/gcd/, and of the other case netlists
in tests/cases/): modules with ANSI or non-ANSI port
declarations, scalar and bus (``[msb:lsb]``) ports and wires, escaped names (``\\a.b ``),
cell instances with named port connections (an empty ``.P()`` leaves an output unconnected)
of one bit each: a net, a bit-select ``n[3]``, a sized constant (``1'b0``, ``1'h1``) or a
one-bit concatenation; ``assign`` of nets, selects, constants and concatenations of equal
width, bit by bit (constants and aliases); ``//`` and ``/* */`` comments.  A bus is split into
its bits, each a net of its own named ``name[i]``.  The grammar is in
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
    check: str = ""          # 'setup' or 'hold' where OpenSTA named the path as one of its worst

    @property
    def name(self) -> str:
        via = ",".join(s[0].name for s in self.stages)
        if len(self.stages) > 4:
            via = f"{self.stages[0][0].name},...({len(self.stages) - 2}),{self.stages[-1][0].name}"
        return (f"{self.start.name}/{self.clock_pin}->{self.end.name}/{self.end_pin}"
                + (f" via {via}" if via else ""))


@lru_cache(maxsize=1)
def _parser() -> Lark:
    text = _FsPath(__file__).with_name("netlist.lark").read_text()
    return Lark(text, parser="lalr", maybe_placeholders=True)


def _nm(node: Tree) -> Token:
    """A ``name`` node's token, an escaped name without its backslash."""
    t = node.children[0]
    return t.update(value=t.value[1:]) if t.type == "ESCNAME" else t


def _line(node) -> int:
    if isinstance(node, Token):
        return node.line
    return next(node.scan_values(lambda v: isinstance(v, Token))).line


def _const_bits(tok: Token, err) -> list[str]:
    """A sized constant (``1'b0``, ``1'h1``, ``4'b0101``, ``8'hff``) as its bits, MSB first."""
    size, rest = tok.value.split("'")
    base, digits = rest[0].lower(), rest[1:].replace("_", "")
    if any(ch in "xXzZ" for ch in digits):
        raise err(tok.line, f"a constant of 0s and 1s, not {tok.value}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(size) if size else max(value.bit_length(), 1)
    return [CONSTS[(value >> k) & 1] for k in reversed(range(width))]


def read_netlist(path, cells: dict[str, tuple[list[str], list[str]]], *,
                 sequential: set[str] = frozenset(), top: str | None = None) -> Netlist:
    """Read the netlist at ``path``; ``cells`` maps a cell to (inputs, outputs).

    The top module is ``top`` or else the last module no other instantiates.  A bus is
    split into its bits, each a net named ``name[i]`` (an escaped name without its
    backslash).  Cycles through cells not in ``sequential`` are rejected as loops."""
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
    mods = {_nm(m.children[0]).value: m for m in tree.children}
    used = {_nm(t.children[0]).value for m in mods.values() for t in m.find_data("inst")}
    if top is None:
        top = [n for n in mods if n not in used][-1] if set(mods) - used else list(mods)[-1]
    if top not in mods:
        raise err(1, f"module '{top}' (one of: {', '.join(mods)})")
    mod = mods[top]

    decl: dict[str, int] = {}
    buses: dict[str, list[int]] = {}
    ins: list[str] = []
    outs: list[str] = []
    wires: list[str] = []
    aliases: dict[str, str] = {}
    at: dict[str, int] = {}                 # an assigned net -> its assign's line
    insts: list[Instance] = []

    def declare(names, kind, rng):
        idx = None
        if rng is not None:
            msb, lsb = (int(t) for t in rng.children)
            idx = list(range(msb, lsb - 1, -1)) if msb >= lsb else list(range(msb, lsb + 1))
        for t in names:
            base = t.value
            if idx is not None:
                if buses.setdefault(base, idx) != idx:
                    raise err(t.line, f"one range for bus '{base}' (declared [{buses[base][0]}:{buses[base][-1]}])")
                bits = [f"{base}[{i}]" for i in idx]
            else:
                bits = [base]
            for b in bits:
                decl.setdefault(b, t.line)
                {"input": ins, "output": outs}.get(kind, wires).append(b)

    def parts(node: Tree):
        """(dir or None, range or None, name tokens) of a decl, wire or hport node."""
        d = rng = None
        names = []
        for ch in node.children:
            if isinstance(ch, Tree) and ch.data == "dir":
                d = ch.children[0].value
            elif isinstance(ch, Tree) and ch.data == "range":
                rng = ch
            elif isinstance(ch, Tree) and ch.data == "name":
                names.append(_nm(ch))
        return d, rng, names

    def bits(node: Tree) -> list[str]:
        """An expression's bits, MSB first: declared nets and constants."""
        if node.data == "const":
            return _const_bits(node.children[0], err)
        if node.data == "concat":
            return [b for ch in node.children for b in bits(ch)]
        tok, sel = _nm(node.children[0]), node.children[1]
        base = tok.value
        if sel is None:
            out = [f"{base}[{i}]" for i in buses[base]] if base in buses else [base]
        else:
            if base not in buses:
                raise err(tok.line, f"a bus, not '{base}' with a select")
            a, b = (int(t) if t is not None else None for t in sel.children)
            want = [a] if b is None else (list(range(a, b - 1, -1)) if a >= b else list(range(a, b + 1)))
            for i in want:
                if i not in buses[base]:
                    raise err(tok.line, f"an index of {base}[{buses[base][0]}:{buses[base][-1]}], not {i}")
            out = [f"{base}[{i}]" for i in want]
        for b in out:
            if b not in decl:
                raise err(tok.line, f"a declared net, not '{b}'")
        return out

    kind = None
    for node in mod.children:
        if not isinstance(node, Tree):
            continue
        if node.data in ("header", "hport"):
            for hp in node.children if node.data == "header" else [node]:
                if hp is None:
                    continue
                d, rng, names = parts(hp)
                kind = d or kind
                if kind:
                    declare(names, kind, rng)
        elif node.data in ("decl", "wire"):
            d, rng, names = parts(node)
            declare(names, d or "wire", rng)
    for node in mod.children:
        if isinstance(node, Tree) and node.data == "assign":
            lhs, rhs = (bits(ch) for ch in node.children)
            line = _line(node)
            if len(lhs) != len(rhs):
                raise err(line, f"as many bits on each side of assign, not {len(lhs)} = {len(rhs)}")
            for lv, rv in zip(lhs, rhs):
                if lv in CONSTS:
                    raise err(line, f"a net on the left of assign, not {lv}")
                if lv in ins or lv in aliases:
                    raise err(line, f"one driver for net '{lv}' (assigned again)")
                aliases[lv] = rv
                at[lv] = line
    nl = Netlist(top, ins, outs, insts, src, aliases, wires)
    for lv in aliases:
        seen = {lv}
        n = aliases[lv]
        while n in aliases:
            if n in seen:
                raise err(at[lv], f"a driven net, not a ring of assigns through '{lv}'")
            seen.add(n)
            n = aliases[n]
    for node in mod.children:
        if not (isinstance(node, Tree) and node.data == "inst"):
            continue
        cell, name = _nm(node.children[0]), _nm(node.children[1])
        if cell.value not in cells:
            raise err(cell.line, f"a known cell, not '{cell.value}'")
        cin, cout = cells[cell.value]
        conns: dict[str, str] = {}
        for c in node.children[2:]:
            if c is None:
                continue
            port, val = _nm(c.children[0]), (c.children + [None])[1]
            if port.value not in cin and port.value not in cout:
                raise err(port.line, f"a port of {cell.value} ({', '.join(cin + cout)}),"
                                     f" not '{port.value}'")
            if val is None:
                continue
            vb = bits(val)
            if len(vb) != 1:
                raise err(port.line, f"one bit on port {port.value} of {name.value}, not {len(vb)}")
            if port.value in cout and vb[0] in aliases:
                raise err(port.line, f"one driver for net '{vb[0]}' (also assigned)")
            conns[port.value] = nl.resolve(vb[0])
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
                 data_pins: dict[str, list[str]], limit: int | None = None) -> list[Path]:
    """Every distinct flop-to-flop path, in netlist order of launch flop,
    then output pin order, then load order along the way; past `limit` paths the walk stops
    and returns the first limit + 1."""
    paths: list[Path] = []

    def walk(start, spin, net, stages):
        for inst, pin in netlist._lds.get(net, []):
            if limit is not None and len(paths) > limit:
                return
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
