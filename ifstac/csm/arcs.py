"""Timing arcs of a cell, found from its function (the kit's Verilog model).

An arc is (related pin, output, output edge).  It exists when some stable
state A and a single change of the related pin switch the output that way.
Of the states that do, the one with the fewest 'unusual' side inputs is
chosen (resets and sets inactive, scan disabled), so that the arc is timed
in the state a Liberty `when`-less arc means.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import InputError
from ..worst import Bench, State

# the inactive level of side inputs, preferred when choosing the arc's state
_QUIET = {"reset": 1, "set": 1, "scan_enable": 0}


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    edge: str                 # output edge: 'rise' | 'fall'
    pin_edge: str             # related pin edge: 'rise' | 'fall'
    state: State              # previous state
    timing_type: str          # Liberty timing_type

    @property
    def name(self) -> str:
        return f"{self.pin}:{self.output}:{self.edge}"


def _timing_type(role: str, pin_edge: str, out_edge: str, output: str) -> str:
    if output == "GCLK":        # a clock gate passes the clock: combinational, positive unate
        return "combinational"
    if role == "clock":
        return "rising_edge" if pin_edge == "rise" else "falling_edge"
    if role == "gate":          # active-low latch enable: opens on its fall
        return "falling_edge" if pin_edge == "fall" else "rising_edge"
    if role in ("reset", "set"):
        # Liberty names the arc by what it does to this output: a complementary output
        # swaps them (RESET_B -> Q is a clear, RESET_B -> Q_N a preset)
        return "preset" if out_edge == "rise" else "clear"
    return "combinational"


def find_arcs(bench: Bench, states=None) -> list[Arc]:
    L, cell = bench.logic, bench.cell
    if states is None:
        states, _ = bench.explore()
    arcs = []
    for p in L.inputs:
        for o in L.outputs:
            for edge in ("rise", "fall"):
                best = None
                for a in states:
                    vec, regs = bench.vec(a), bench.regs(a)
                    before = L.outputs_of(vec, regs)[o]
                    v2, r2 = L.apply(vec, regs, p, 1 - vec[p])
                    after = L.outputs_of(v2, r2)[o]
                    if before is None or after is None or before == after:
                        continue
                    if (after > before) != (edge == "rise"):
                        continue
                    score = sum(1 for q in L.inputs if q != p and cell.role(q) in _QUIET
                                and vec[q] != _QUIET[cell.role(q)])
                    key = (score, a.inputs, a.regs)
                    if best is None or key < best[0]:
                        best = (key, a, "rise" if vec[p] == 0 else "fall")
                # releasing an active-low clear or preset is an arc where the function says the
                # output then switches (sg13g2_dllrq_1's RESET_B rising with the latch open: Q
                # follows D); in a flop it switches nothing (a recovery check times it), so no
                # state is found for it there
                if best:
                    _, a, pin_edge = best
                    arcs.append(Arc(p, o, edge, pin_edge, a, _timing_type(cell.role(p), pin_edge, edge, o)))
    return arcs


def logic_sense(logic, pin: str, output: str) -> str | None:
    """Liberty timing_sense of a combinational pin -> output, from the function over every
    setting of the other inputs: positive_unate where the output only ever follows the pin,
    negative_unate where it only ever opposes it, non_unate where the side inputs decide
    (sg13g2_mux2_1 S -> X: S rising makes X rise with A0 = 0, A1 = 1 and fall with A0 = 1,
    A1 = 0); None where the pin never changes the output."""
    import itertools
    others = [q for q in logic.inputs if q != pin]
    seen = set()
    for bits in itertools.product((0, 1), repeat=len(others)):
        vec = dict(zip(others, bits))
        lo = logic.outputs_of({**vec, pin: 0}, {})[output]
        hi = logic.outputs_of({**vec, pin: 1}, {})[output]
        if lo is not None and hi is not None and lo != hi:
            seen.add(hi > lo)
    if not seen:
        return None
    return "non_unate" if len(seen) == 2 else ("positive_unate" if True in seen else "negative_unate")


def select(arcs: list[Arc], spec: str) -> list[Arc]:
    """'CLK:Q' -> both edges of that arc; 'CLK:Q:rise' -> one."""
    parts = spec.split(":")
    if len(parts) not in (2, 3):
        raise InputError(f"--arc {spec!r}: expected PIN:OUTPUT or PIN:OUTPUT:rise|fall")
    got = [a for a in arcs if a.pin == parts[0] and a.output == parts[1] and (len(parts) == 2 or a.edge == parts[2])]
    if not got:
        raise InputError(f"--arc {spec!r}: no such arc; the cell has {', '.join(sorted({a.name for a in arcs}))}")
    return got
