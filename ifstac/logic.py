"""The kit's Verilog cell models (sg13g2_stdcell.v + sg13g2_udp.v), read and evaluated.

The kit describes each cell's function with gate primitives and user-defined
primitives (UDPs, Verilog tables).  This module reads them and evaluates them in
two-valued logic with 'x' kept as ``None``, so that `worst` can predict what a
transition should do and confirm it against ngspice.

Conventions of the kit's models that are resolved here:
- ``delayed_<PIN>`` nets are the specify block's delayed copies of a pin
  ($setuphold/$recrem); without timing checks they equal the pin.
- ``notifier`` is a timing-check reg that never toggles here (constant 0).
- A constant argument (``buf (xcr_0, 0)``) is a tied net.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KitError

Value = int | None  # 0, 1, or None for x

_LEVEL = set("01x?b")


@dataclass(frozen=True)
class Udp:
    name: str
    ports: tuple[str, ...]          # output first, then inputs
    sequential: bool
    rows: tuple[tuple[tuple[str, ...], str, str], ...]  # (input fields, current-state field or '', next)

    @property
    def inputs(self) -> tuple[str, ...]:
        return self.ports[1:]


def _match_level(sym: str, v: Value) -> bool:
    if sym == "?":
        return True
    if sym == "b":
        return v is not None
    if sym == "x":
        return v is None
    return v == int(sym)


_EDGE_ALIAS = {"r": "(01)", "f": "(10)", "*": "(??)"}


def _match_edge(sym: str, a: Value, b: Value) -> bool:
    """Does the edge field `sym` cover the transition a -> b?"""
    if sym in ("p", "n"):
        pairs = {"p": [(0, 1), (0, None), (None, 1)], "n": [(1, 0), (1, None), (None, 0)]}[sym]
        return (a, b) in pairs
    sym = _EDGE_ALIAS.get(sym, sym)
    return _match_level(sym[1], a) and _match_level(sym[2], b)


def _is_edge(sym: str) -> bool:
    return sym.startswith("(") or sym in ("r", "f", "p", "n", "*")


def _split_fields(text: str) -> list[str]:
    return re.findall(r"\([01x?b]{2}\)|[01x?bfrpn*\-]", text)


def udp_eval(udp: Udp, values: list[Value], state: Value, edge: tuple[int, Value, Value] | None) -> Value:
    """Next output of a UDP.

    values: the inputs after the change; state: the current output (sequential);
    edge: (input index, old, new) for the one input that changed, or None for a
    level evaluation.  Level rows take precedence over edge rows (IEEE 1364
    28.6).  No matching row gives x for a combinational UDP; for a sequential
    UDP with no edge it holds the state, with an edge it gives x.
    """
    if not udp.sequential:
        for fields, _, nxt in udp.rows:
            if all(_match_level(s, v) for s, v in zip(fields, values)):
                return None if nxt == "x" else int(nxt)
        return None
    edge_hit = None
    for fields, cur, nxt in udp.rows:
        if not _match_level(cur, state):
            continue
        has_edge = any(_is_edge(s) for s in fields)
        if not has_edge:
            if all(_match_level(s, v) for s, v in zip(fields, values)):
                return state if nxt == "-" else (None if nxt == "x" else int(nxt))
        elif edge is not None and edge_hit is None:
            i, a, b = edge
            ok = True
            for j, (s, v) in enumerate(zip(fields, values)):
                if _is_edge(s):
                    ok = ok and j == i and _match_edge(s, a, b)
                else:
                    ok = ok and _match_level(s, v)
            if ok:
                edge_hit = state if nxt == "-" else (None if nxt == "x" else int(nxt))
                edge_hit = ("hit", edge_hit)
    if edge_hit is not None:
        return edge_hit[1]
    return state if edge is None else None


def read_udps(text: str) -> dict[str, Udp]:
    udps = {}
    for m in re.finditer(r"primitive\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)endprimitive", text, re.S):
        name, ports, body = m.group(1), [p.strip() for p in m.group(2).split(",")], m.group(3)
        sequential = re.search(r"\breg\s+" + re.escape(ports[0]) + r"\b", body) is not None
        table = re.search(r"\btable\b(.*?)\bendtable\b", body, re.S).group(1)
        rows = []
        for line in table.splitlines():
            line = line.split("//")[0].strip()
            if not line:
                continue
            parts = line.rstrip(";").split(":")
            fields = tuple(_split_fields(parts[0]))
            if len(fields) != len(ports) - 1:
                raise KitError(f"UDP {name}: row {line!r} has {len(fields)} inputs, expected {len(ports) - 1}")
            if sequential:
                rows.append((fields, parts[1].strip(), parts[2].strip()))
            else:
                rows.append((fields, "", parts[1].strip()))
        udps[name] = Udp(name, tuple(ports), sequential, tuple(rows))
    return udps


_GATES = {"not", "buf", "and", "or", "nand", "nor", "xor", "xnor"}


def _gate(kind: str, ins: list[Value]) -> Value:
    if kind in ("not", "buf"):
        v = ins[0]
        return None if v is None else (1 - v if kind == "not" else v)
    if kind in ("and", "nand"):
        v = 0 if 0 in ins else (None if None in ins else 1)
    elif kind in ("or", "nor"):
        v = 1 if 1 in ins else (None if None in ins else 0)
    else:
        v = None if None in ins else sum(ins) % 2
    if kind in ("nand", "nor", "xnor") and v is not None:
        v = 1 - v
    return v


@dataclass
class Instance:
    kind: str            # gate name or UDP name
    out: str
    ins: list[str]


@dataclass
class CellLogic:
    """A cell's function from the kit's Verilog model."""
    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[Instance]
    udps: dict[str, Udp]
    regs: list[str] = field(default_factory=list)   # outputs of sequential UDPs: the stored state

    def _resolve(self, net: str, env: dict) -> Value:
        return env[net]

    def evaluate(self, inputs: dict[str, int], regs: dict[str, Value]) -> dict[str, Value]:
        """All net values for these inputs with the stored state held."""
        env: dict[str, Value] = {"0": 0, "1": 1, "1'b0": 0, "1'b1": 1, "notifier": 0}
        for p in self.inputs:
            env[p] = inputs[p]
            env["delayed_" + p] = inputs[p]
        env.update(regs)
        pending = [i for i in self.instances if not (i.kind in self.udps and self.udps[i.kind].sequential)]
        for _ in range(len(pending) + 1):
            left = []
            for inst in pending:
                if all(n in env for n in inst.ins):
                    vals = [env[n] for n in inst.ins]
                    env[inst.out] = (_gate(inst.kind, vals) if inst.kind in _GATES
                                     else udp_eval(self.udps[inst.kind], vals, None, None))
                else:
                    left.append(inst)
            if not left:
                break
            pending = left
        else:
            raise KitError(f"{self.name}: Verilog model has a combinational loop or an undriven net")
        return env

    def _seq(self):
        return [i for i in self.instances if i.kind in self.udps and self.udps[i.kind].sequential]

    def settle(self, inputs: dict[str, int], regs: dict[str, Value]) -> dict[str, Value]:
        """Level-evaluate the sequential UDPs (no edge) until nothing changes."""
        regs = dict(regs)
        for _ in range(4):
            env = self.evaluate(inputs, regs)
            new = {}
            for inst in self._seq():
                new[inst.out] = udp_eval(self.udps[inst.kind], [env[n] for n in inst.ins], regs[inst.out], None)
            if new == regs:
                return regs
            regs = new
        return regs

    def determined(self, inputs: dict[str, int]) -> dict[str, Value] | None:
        """The stored state that these inputs force whatever it was before, or None."""
        outs = []
        for v in (0, 1):
            outs.append(self.settle(inputs, {r: v for r in self.regs}))
        if outs[0] == outs[1] and all(x is not None for x in outs[0].values()):
            return outs[0]
        return None

    def apply(self, inputs: dict[str, int], regs: dict[str, Value], pin: str, value: int) -> tuple[dict[str, int], dict[str, Value]]:
        """Change one input pin; propagate edges into the sequential UDPs one input at a time."""
        before = self.evaluate(inputs, regs)
        new_inputs = dict(inputs)
        new_inputs[pin] = value
        regs = dict(regs)
        after = self.evaluate(new_inputs, regs)
        for inst in self._seq():
            udp = self.udps[inst.kind]
            cur = [before[n] for n in inst.ins]
            for j, n in enumerate(inst.ins):
                if before[n] != after[n]:
                    cur[j] = after[n]
                    regs[inst.out] = udp_eval(udp, list(cur), regs[inst.out], (j, before[n], after[n]))
            # a level row may apply after the edge too (e.g. transparent latch)
            regs[inst.out] = udp_eval(udp, [after[n] for n in inst.ins], regs[inst.out], None)
        regs = self.settle(new_inputs, regs)
        return new_inputs, regs

    def outputs_of(self, inputs: dict[str, int], regs: dict[str, Value]) -> dict[str, Value]:
        env = self.evaluate(inputs, regs)
        return {o: env[o] for o in self.outputs}


def read_cell_logic(verilog: Path, udp_file: Path, cell: str) -> CellLogic:
    text = Path(verilog).read_text()
    udps = read_udps(Path(udp_file).read_text())
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise KitError(f"{verilog}: no module {cell}")
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", m.group(2), flags=re.S)
    body = re.sub(r"//.*", "", body)
    inputs, outputs = [], []
    for kind, names in re.findall(r"\b(input|output)\s+([^;]+);", body):
        (inputs if kind == "input" else outputs).extend(n.strip() for n in names.split(","))
    order = [p.strip() for p in m.group(1).split(",")]
    inputs.sort(key=order.index)
    outputs.sort(key=order.index)
    instances = []
    for kind, args in re.findall(r"^\s*(\w+)\s*(?:\w+\s*)?\(([^;]*)\)\s*;", body, re.M):
        if kind in ("input", "output", "wire", "reg", "module"):
            continue
        if kind not in _GATES and kind not in udps:
            raise KitError(f"{verilog}: {cell} uses unknown primitive {kind}")
        nets = [a.strip() for a in args.split(",")]
        if kind in udps:
            # sequential UDPs: (q, v, clk, d, ...) — all listed after the output
            instances.append(Instance(kind, nets[0], nets[1:]))
        else:
            instances.append(Instance(kind, nets[0], nets[1:]))
    regs = [i.out for i in instances if i.kind in udps and udps[i.kind].sequential]
    return CellLogic(cell, inputs, outputs, instances, udps, regs)


def liberty_expr(logic: CellLogic, net: str, regs: dict[str, str], consts: dict[str, int] | None = None) -> str:
    """A Liberty boolean expression of `net` in the cell's pins (and stored states, named
    by `regs`), from the model's gates: not -> !, and -> &, or -> |, ihp_mux2 -> a mux.
    consts: pins tied to 0/1 (a mux whose select is tied reduces to one input)."""
    consts = consts or {}
    pin = net[8:] if net.startswith("delayed_") and net[8:] in logic.inputs else net
    if pin in consts:
        return str(consts[pin])
    if pin in logic.inputs:
        return pin
    if net in regs:
        return regs[net]
    if net in ("0", "1'b0"):
        return "0"
    if net in ("1", "1'b1"):
        return "1"
    inst = next((i for i in logic.instances if i.out == net), None)
    if inst is None:
        raise KitError(f"{logic.name}: net {net} has no driver in the Verilog model")
    args = [liberty_expr(logic, n, regs, consts) for n in inst.ins]
    wrap = lambda e: e if e.replace("!", "").replace("_", "").isalnum() else f"({e})"
    if inst.kind == "buf":
        return args[0]
    if inst.kind == "not":
        return "!" + wrap(args[0])
    if inst.kind in ("and", "or", "xor"):
        op = {"and": "&", "or": "|", "xor": "^"}[inst.kind]
        return op.join(wrap(a) for a in args)
    if inst.kind in ("nand", "nor"):
        op = "&" if inst.kind == "nand" else "|"
        return "!(" + op.join(wrap(a) for a in args) + ")"
    if inst.kind == "ihp_mux2":
        a, b, s = (wrap(x) for x in args)
        if s in ("0", "1"):
            return a if s == "0" else b
        return f"({a}&!{s})|({b}&{s})"
    raise KitError(f"{logic.name}: cannot write {inst.kind} as a Liberty expression")


def storage(logic: CellLogic, consts: dict[str, int] | None = None) -> dict | None:
    """The cell's storage element for Liberty: kind ('ff' or 'latch') and its pins'
    expressions, read from the sequential UDP's port names (clk, d, r, s)."""
    seq = [i for i in logic.instances if i.kind in logic.udps and logic.udps[i.kind].sequential]
    if not seq:
        return None
    if len(seq) > 1:
        raise KitError(f"{logic.name}: more than one storage element")
    inst = seq[0]
    udp = logic.udps[inst.kind]
    regs = {inst.out: "IQ"}
    ports = dict(zip(udp.inputs, inst.ins))
    e = {k: liberty_expr(logic, ports[k], regs, consts) for k in ("clk", "d", "r", "s") if k in ports}
    kind = "latch" if "latch" in udp.name else "ff"
    return {"kind": kind, "clock": e["clk"], "data": e["d"],
            "clear": e.get("r"), "preset": e.get("s"), "udp": udp.name, "reg": inst.out}
