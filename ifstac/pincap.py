"""Input pin capacitance as STA uses it: per input pin and edge, the charge the pin draws in
every stable state of the cell, the states in which an output switches included.

A transient per cell (per group of its inputs with at most MAX_MOVES changes), a *move tour*:
from a state the inputs force, every single input change
between stable states (every move of the state graph that `ifstac.leakage`'s tour walks) is made
at least once, `TSEP` apart, each as a ramp of Liberty transition `PIN_SLEW` (scaled by the
corner's time scale) from an ideal source, each output loaded by the delay template's smallest
load.  Where the current state has no move left to make, the shortest way to one that has is
walked (its changes are measured too, where not yet), or, where none is reachable, the inputs
jump to a forced state (not measured).  A change's capacitance is the charge the pin's source
delivers while the pin crosses 2% to 98% of VDD (the window of the CSM's receivers,
`ifstac/csm/build.py`), over 0.96 VDD: `.meas tran INTEG` of the source's current, so the tour
writes no waveform.

The Liberty entries (`ifstac/emit.py`): `rise_capacitance` and `fall_capacitance` the greatest
over the states, `rise_capacitance_range` and `fall_capacitance_range` (least, greatest), and
`capacitance` the mean of the two greatest, as the kit's file writes it (there the mean of rise
and fall)."""
from __future__ import annotations

from dataclasses import dataclass

from .decks import render
from .errors import MeasureError
from .leakage import shortest_way, state_moves
from .liberty.templates import template_indices
from .sim import Deck, Runner
from .units import spice
from .worst import T0, TSEP, Bench, State, open_bench

PIN_SLEW = 100e-12       # the ramp's Liberty transition at a shipped corner (s), as the receivers'
LO, HI = 0.02, 0.98      # the charge window: the pin between these fractions of VDD
STEP = 20e-12            # .tran step (s)
MAX_MOVES = 120          # measured moves in one deck at most


@dataclass
class PinCap:
    pin: str
    edge: str            # the pin's edge
    state: str           # the state it leaves, as a `when`
    cap: float           # F
    changes: tuple = ()  # the outputs that switch with it


def move_tour(bench: Bench, states: list[State], parent, pins=None):
    """(start state, events [(t, {pin: v})], measured [(t, pin, edge, state)], end time): every
    move of the inputs in `pins` (default all) measured once."""
    L = bench.logic
    moves = state_moves(bench, states)
    todo = {(st, p) for st in states for p, _, _ in moves[st] if pins is None or p in pins}
    forced = [s for s in states if parent[s][0] is None]

    def way(src: State):
        """Single changes from src to the nearest state with a move left (None: none reachable)."""
        return shortest_way(moves, src, lambda st: any((st, p) in todo for p, _, _ in moves[st]))

    start = cur = forced[0]
    t, tsep = T0 * bench.ts, TSEP * bench.ts
    events, measured = [], []
    while todo:
        path = way(cur)
        if path is None:
            tgt = next((f for f in forced if way(f) is not None), None)
            if tgt is None:
                raise MeasureError(f"{bench.cell.name}: the pin capacitance tour cannot reach every move")
            events.append((t, {p: v for p, v, old in zip(L.inputs, tgt.inputs, cur.inputs) if v != old}))
            t += tsep
            cur = tgt
            continue
        if not path:                              # a move left here: make it
            p, v, nxt = next(m for m in moves[cur] if (cur, m[0]) in todo)
            path = [(p, v, nxt)]
        for p, v, nxt in path:          # a walk's changes of other pins are made, not measured
            if (cur, p) in todo:
                todo.discard((cur, p))
                measured.append((t, p, "rise" if v else "fall", cur))
            events.append((t, {p: v}))
            t += tsep
            cur = nxt
    return start, events, measured, t


def pin_groups(bench: Bench, states) -> list[list[str]]:
    """The inputs in order, cut into groups of at most MAX_MOVES moves (one deck each): a long
    tour (sg13g2_sdfbbp_1 has 480 moves, 1.1 us) would run for minutes in one ngspice."""
    L = bench.logic
    count = {p: 0 for p in L.inputs}
    for ms in state_moves(bench, states).values():
        for p, _, _ in ms:
            count[p] += 1
    groups, cur, n = [], [], 0
    for p in L.inputs:
        if cur and n + count[p] > MAX_MOVES:
            groups.append(cur)
            cur, n = [], 0
        cur.append(p)
        n += count[p]
    return groups + [cur]


def tour_deck(bench: Bench, states, parent, pins=None) -> tuple[Deck, list]:
    """The move tour's deck (of the moves of `pins`) and its measured changes."""
    h = bench.corner.header
    vdd = bench.vdd
    full = PIN_SLEW * bench.ts * h.slew_derate / (h.slew_upper_rise - h.slew_lower_rise)
    start, events, measured, t_end = move_tour(bench, states, parent, pins)
    lines = []
    init = bench.vec(start)
    for p in bench.logic.inputs:
        cur = init[p]
        pts = [(0.0, cur * vdd)]
        for t, ch in events:
            if p in ch and ch[p] != cur:
                pts += [(t, cur * vdd), (t + full, ch[p] * vdd)]
                cur = ch[p]
        lines.append(f"V_{p} {p} 0 PWL(" + " ".join(f"{a:.9e} {b:.6g}" for a, b in pts) + ")")
    cmin = template_indices(bench.corner)["delay"][1][0] * h.capacitance_unit
    loads = "\n".join(f"CL_{o} {o} 0 {spice(cmin)}" for o in bench.logic.outputs)
    meas = [f".meas tran q{k} INTEG i(v_{p}) FROM={t + LO * full:.9e} TO={t + HI * full:.9e}"
            for k, (t, p, _, _) in enumerate(measured)]
    common = {k: v for k, v in bench.common().items() if k not in ("loads", "view_subckt")}
    step = STEP * bench.ts
    tstop = t_end + 10 * step
    name = f"{bench.cell.deck_name}_{bench.corner.name}_pincap" + ("" if pins is None else "_" + "-".join(pins))
    text = render("pincap.sp", title=f"{bench.cell.name} {bench.corner.name}: {len(measured)} input changes "
                  f"from stable states, ramps of {spice(PIN_SLEW * bench.ts)}s, loads {spice(cmin)}F",
                  stimulus="\n".join(lines), loads=loads, measures="\n".join(meas), step=spice(step),
                  tstop=spice(tstop), **common)
    return Deck(name, text, measures=[f"q{k}" for k in range(len(measured))]), measured


def pin_caps_many(kit, corner, cells: list[str], runner: Runner, view=None) -> dict[str, list[PinCap]]:
    """cell -> every measured (pin, edge, state) capacitance; a tour deck per group of the cell's
    inputs (pin_groups), all in one pool."""
    work = []
    for c in cells:
        b = open_bench(kit, corner, c, view)
        states, parent = b.explore()
        for pins in pin_groups(b, states):
            work.append((c, b, *tour_deck(b, states, parent, pins)))
    res = runner.run_all([w[2] for w in work], desc="pin capacitance tours")
    out: dict[str, list[PinCap]] = {c: [] for c in cells}
    for (c, b, deck, measured), r in zip(work, res):
        dv = (HI - LO) * b.vdd
        caps = []
        for k, (t, p, edge, st) in enumerate(measured):
            q = r.measures[f"q{k}"]
            cap = -q / (dv if edge == "rise" else -dv)
            if not cap > 0:
                raise MeasureError(f"{r.deck}: {p} {edge} from {b.state_label(st)} draws {q:.3g} C, "
                                   f"expected a positive capacitance")
            before = b.expected_outputs(st)
            vec, regs = b.logic.apply(b.vec(st), b.regs(st), p, 1 if edge == "rise" else 0)
            after = b.logic.outputs_of(vec, regs)
            caps.append(PinCap(p, edge, b.when(b.vec(st), before), cap,
                               tuple(o for o in b.logic.outputs if after[o] != before[o])))
        out[c] += caps
    return out


def liberty_caps(caps: list[PinCap], pin: str) -> dict[str, float | tuple[float, float]]:
    """The pin's Liberty entries (F): rise and fall the greatest, their ranges, their mean."""
    out = {}
    for edge in ("rise", "fall"):
        xs = [c.cap for c in caps if c.pin == pin and c.edge == edge]
        if not xs:
            raise MeasureError(f"pin {pin}: no {edge} measured in any state")
        out[edge] = max(xs)
        out[edge + "_range"] = (min(xs), max(xs))
    out["capacitance"] = (out["rise"] + out["fall"]) / 2
    return out


CAP_BAR = 0.10           # the written range's ends against the least and greatest measured by direct runs


def written_caps(lib, cells) -> dict[tuple[str, str, str], tuple[float, float, float]]:
    """(cell, pin, edge) -> (range least, range greatest, the edge's capacitance) of a read
    Liberty group, in its capacitive_load_unit, for every input pin of `cells`."""
    out = {}
    for c in cells:
        cell = lib.find_group("cell", c)
        if cell is None:
            continue
        for pin in cell.find_groups("pin"):
            if pin.get("direction") != "input":
                continue
            for edge in ("rise", "fall"):
                rng, top = pin.get_attr(f"{edge}_capacitance_range"), pin.get_attr(f"{edge}_capacitance")
                if rng is None or top is None:
                    continue
                lo, hi = rng.floats()
                out[(c, pin.args[0], edge)] = (lo, hi, top.floats()[0])
    return out


def cap_misses(written: dict, measured: dict, bar: float = CAP_BAR) -> list[str]:
    """Each (cell, pin, edge) whose written range's least or greatest is more than `bar` off the
    least or greatest measured ((least, greatest), the same unit), or whose written capacitance
    is not the range's greatest; a pin measured but not written, or written but not measured."""
    out = []
    for k in sorted(set(written) | set(measured)):
        name = ":".join(k)
        if k not in written:
            out.append(f"{name}: measured, but no capacitance range written")
            continue
        if k not in measured:
            out.append(f"{name}: written, but not measured")
            continue
        (lo, hi, top), (mlo, mhi) = written[k], measured[k]
        for what, w, m in (("least", lo, mlo), ("greatest", hi, mhi)):
            if not (m > 0 and abs(w / m - 1) <= bar):
                out.append(f"{name}: written {what} {w:.6g}, measured {m:.6g} ({100 * (w / m - 1):+.1f}%, bar "
                           f"{100 * bar:g}%)")
        if top != hi:
            out.append(f"{name}: {k[2]}_capacitance {top:.6g} is not the range's greatest {hi:.6g}")
    return out
