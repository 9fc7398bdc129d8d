"""Timing checks by bisection on ngspice runs: setup, hold, recovery, removal and
minimum pulse width.

A check is two input edges: the constrained pin's edge and the related (clock)
pin's capturing edge, `x` apart (setup-like: the constrained edge `x` before the
clock edge; hold-like: `x` after it).  The cell's Verilog model says what the
outputs should do when the constrained edge comes first ("early") and when it
comes last ("late"); a setup or recovery check wants the early outcome, a hold
or removal check the late one.  A run passes when

- the outputs end where the wanted outcome puts them, and
- PUSHOUT: where the wanted outcome switches an output, it does so no more than
  10% later (delay measured from the edge that causes it, thresholds from the
  Liberty header) than with the edges 'far apart' (the reference run), or
- GLITCH: where the wanted outcome switches no output that the other outcome
  would have switched, that output never moves more than 10% of VDD.

The check's value is the smallest `x` that passes, found by bisection between a
passing and a failing `x` to TOL.  A minimum pulse width is the same search on
the width of a pulse of one pin, judged the same way.  A failed run is an error
naming its deck (it is never read as a fail of the check).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field, replace

import numpy as np

from .csm.direct import PIN_EDGE, Load, ic_line, node_vectors, node_voltages
from .decks import render
from .errors import InputError
from .measure import crossings
from .search import PUSHOUT, TOL, Search, run_searches, run_worst_searches, start_search  # noqa: F401
from .sim import Deck, read_wrdata
from .units import spice
from .worst import State

GLITCH = 0.10           # allowed excursion of an output that must hold (fraction of VDD)
STEP = 5e-12            # .tran print step (s); see the worst bench's step check
TSET = 1e-9             # time between the steps that set the state (s)
LOAD = Load(5e-15)      # on every output
TAIL = 1e-9             # simulated after the later of the two edges' ends (s): 3x the longest delay
                        # that passes (110% of a CLK->Q); an output not back at a rail by then fails
IC_READY = 0.2e-9       # from t = 0 to 'state ready' in a deck that starts in its state by .ic (s)

# Liberty timing_type by (kind, capturing edge of the related pin)
_TYPE = {"setup": "setup_{}", "hold": "hold_{}", "recovery": "recovery_{}", "removal": "removal_{}"}
_WANT_EARLY = {"setup": True, "recovery": True, "hold": False, "removal": False}


@dataclass(frozen=True)
class Check:
    """One constraint arc: `pin` edge `pin_edge` against `related` edge `related_edge`."""
    kind: str                 # setup | hold | recovery | removal | mpw
    pin: str                  # constrained pin (for mpw: the pulsed pin)
    pin_edge: str             # rise | fall (mpw: 'rise' = high pulse, 'fall' = low pulse)
    related: str
    related_edge: str
    state: State              # stable state before the edges
    output: str               # the output judged
    when: dict = field(default_factory=dict, hash=False, compare=False)   # sensitising side inputs

    @property
    def timing_type(self) -> str:
        if self.kind == "mpw":
            return "min_pulse_width"
        return _TYPE[self.kind].format("rising" if self.related_edge == "rise" else "falling")

    @property
    def name(self) -> str:
        return f"{self.kind}:{self.pin}:{self.pin_edge}:{self.related}"


def capture_edge(role: str) -> str | None:
    """The related pin's edge that ends transparency / captures: CLK rises, GATE_N rises."""
    return {"clock": "rise", "gate": "rise"}.get(role)


def _lvl(edge: str) -> int:
    return 1 if edge == "rise" else 0


def _outcomes(L, vec, regs, first, second):
    """Outputs after each of two pin changes applied in order, and which step switched each."""
    v1, r1 = L.apply(vec, regs, *first)
    v2, r2 = L.apply(v1, r1, *second)
    o0, o1, o2 = L.outputs_of(vec, regs), L.outputs_of(v1, r1), L.outputs_of(v2, r2)
    return o0, o1, o2


def candidate_checks(bench, states=None) -> dict[tuple, list[Check]]:
    """(kind, pin, pin_edge) -> the usable checks, one per stable state, quietest first."""
    from .csm.arcs import _QUIET
    L, cell = bench.logic, bench.cell
    if states is None:
        states, _ = bench.explore()
    clocks = [p for p in L.inputs if capture_edge(cell.role(p))]
    out: dict[tuple, list[Check]] = {}

    def score(vec, skip):
        return sum(1 for q in L.inputs if q not in skip and cell.role(q) in _QUIET and vec[q] != _QUIET[cell.role(q)])

    for c in clocks:
        ce = capture_edge(cell.role(c))
        for p in L.inputs:
            if p == c:
                continue
            role = cell.role(p)
            kinds = ("recovery", "removal") if role in ("reset", "set") else ("setup", "hold")
            for kind, pe in itertools.product(kinds, ("rise", "fall")):
                if role in ("reset", "set") and pe != "rise":
                    continue            # only the release of an active-low clear/preset is checked
                found = []
                for st in states:
                    vec, regs = bench.vec(st), bench.regs(st)
                    if vec[c] != 1 - _lvl(ce) or vec[p] != 1 - _lvl(pe):
                        continue
                    o0, oe_mid, oe = _outcomes(L, vec, regs, (p, _lvl(pe)), (c, _lvl(ce)))
                    _, _, ol = _outcomes(L, vec, regs, (c, _lvl(ce)), (p, _lvl(pe)))
                    want = oe if _WANT_EARLY[kind] else ol
                    other = ol if _WANT_EARLY[kind] else oe
                    outs = [o for o in L.outputs if None not in (want[o], other[o], o0[o]) and want[o] != other[o]]
                    if not outs:
                        continue
                    # prefer an output the wanted outcome switches (a pushout, not a glitch, check)
                    outs.sort(key=lambda o: (want[o] == o0[o], L.outputs.index(o)))
                    chk = Check(kind, p, pe, c, ce, st, outs[0], _sensitising(bench, vec, regs, p, c, pe, ce, outs[0]))
                    found.append(((want[outs[0]] == o0[outs[0]], score(vec, (p, c)), st.inputs, st.regs), chk))
                if found:
                    found.sort(key=lambda f: f[0])
                    # one criterion per check: pushout where some state switches the output, else glitch
                    out[(kind, p, pe)] = [ch for k, ch in found if k[0] == found[0][0][0]]
        # minimum pulse widths: the clock's high and low pulses
        for pe in ("rise", "fall"):
            _mpw(bench, states, c, pe, out, score)
    for p in L.inputs:
        if cell.role(p) in ("reset", "set"):
            _mpw(bench, states, p, "fall", out, score)
    return out


def _mpw(bench, states, p, pe, out, score):
    L = bench.logic
    found = []
    for st in states:
        vec, regs = bench.vec(st), bench.regs(st)
        if vec[p] != 1 - _lvl(pe):
            continue
        o0, o1, o2 = _outcomes(L, vec, regs, (p, _lvl(pe)), (p, 1 - _lvl(pe)))
        outs = [o for o in L.outputs if None not in (o0[o], o2[o]) and o2[o] != o0[o]]
        if outs:
            found.append(((score(vec, (p,)), st.inputs, st.regs), Check("mpw", p, pe, p, pe, st, outs[0])))
    if found:
        out[("mpw", p, pe)] = [ch for _, ch in sorted(found, key=lambda f: f[0])]


def _sensitising(bench, vec, regs, p, c, pe, ce, o) -> dict:
    """Side inputs whose flip makes the constrained pin's timing irrelevant to `o`: the
    check's `when` condition."""
    L = bench.logic
    need = {}
    for q in L.inputs:
        if q in (p, c):
            continue
        v2 = dict(vec)
        v2[q] = 1 - vec[q]
        r2 = L.settle(v2, regs)
        _, _, oe = _outcomes(L, v2, r2, (p, _lvl(pe)), (c, _lvl(ce)))
        _, _, ol = _outcomes(L, v2, r2, (c, _lvl(ce)), (p, _lvl(pe)))
        if oe[o] == ol[o]:
            need[q] = vec[q]
    return need


# --- decks ---------------------------------------------------------------
def _full(slew: float, thr: dict, rise: bool) -> float:
    lo, hi = (thr["slew_lower_rise"], thr["slew_upper_rise"]) if rise else (thr["slew_lower_fall"], thr["slew_upper_fall"])
    return slew * thr["slew_derate"] / (hi - lo)


def _pulse(t0: float, t1: float, full: float, high: bool) -> list[tuple[float, float]]:
    """A pulse of ramps of duration `full`: the first starts at t0, the second at t1; when they
    overlap the pulse is cut where they cross (a triangle that may not reach the rail).
    Levels as fractions of VDD."""
    if t1 >= t0 + full:
        pts = [(t0, 0.0), (t0 + full, 1.0), (t1, 1.0), (t1 + full, 0.0)]
    else:
        tx = 0.5 * (t0 + t1 + full)          # where (t - t0)/full = 1 - (t - t1)/full
        peak = (tx - t0) / full
        pts = [(t0, 0.0), (tx, peak), (t1 + full, 0.0)]
    return pts if high else [(t, 1.0 - v) for t, v in pts]


def walk(bench, state: State, parent) -> tuple[State, list[tuple[float, dict]], float]:
    """The steps that set `state` in a check deck: (forced start state, [(t, {pin: v})], the time
    the state is set and settled)."""
    start, path = bench.path_to(state, parent)
    ts = bench.ts                        # every time is scaled by the corner's time scale
    events = [((2e-10 + i * TSET) * ts, {p: v}) for i, (p, v) in enumerate(path)]
    return start, events, (2e-10 + len(path) * TSET + 0.5e-9) * ts


def _walk_pwl(bench, init: dict, events) -> dict[str, tuple[list, int]]:
    """Each pin's PWL points through the walk and its level at the end."""
    out = {}
    for p in bench.logic.inputs:
        cur = init[p]
        pts = [(0.0, cur * bench.vdd)]
        for t, ch in events:
            if p in ch and ch[p] != cur:
                pts += [(t, cur * bench.vdd), (t + PIN_EDGE * bench.ts, ch[p] * bench.vdd)]
                cur = ch[p]
        out[p] = (pts, cur)
    return out


def snapshot_deck(bench, state: State, parent) -> tuple[Deck, float]:
    """A check deck's walk into `state` alone, to the time the state is ready: its node voltages
    there are the `.ic` of every check deck in that state (ifstac.constraint.snapshots)."""
    start, events, t_ready = walk(bench, state, parent)
    step = STEP * bench.ts
    lines = [f"V_{p} {p} 0 PWL({' '.join(f'{t:.9e} {v:.6g}' for t, v in pts)})"
             for p, (pts, _) in _walk_pwl(bench, bench.vec(start), events).items()]
    tstop = (np.ceil(t_ready / step) + 10.5) * step
    common = {k: v for k, v in bench.common().items() if k != "loads"}
    name = f"{bench.cell.deck_name}_{bench.corner.name}_snapshot_{bench.state_label(state)}"
    text = render("direct.sp", title=f"{bench.cell.name} walked into {bench.state_label(state)}",
                  stimulus="\n".join(lines), loads="\n".join(LOAD.netlist(o) for o in bench.logic.outputs),
                  step=spice(step), tstop=spice(tstop), wave="wave.txt", vectors=" ".join(node_vectors(bench)), **common)
    return Deck(name, text, wave="wave.txt"), t_ready


def snapshots(benches: list, states: list[set], runner) -> list[dict[State, dict[str, float]]]:
    """For each bench, the node voltages of each of `states` (one set per bench) where a check
    deck's walk sets it (all benches' decks in one pool)."""
    work = []
    for k, (b, need) in enumerate(zip(benches, states)):
        _, parent = b.explore()
        for st in sorted(need, key=lambda st: (st.inputs, st.regs)):
            work.append((k, b, st, *snapshot_deck(b, st, parent)))
    res = runner.run_all([w[3] for w in work], desc="state snapshots")
    out = [dict() for _ in benches]
    for (k, b, st, deck, t_ready), r in zip(work, res):
        out[k][st] = node_voltages(b, read_wrdata(r.wave), t_ready)
    return out


class CheckBench:
    """Decks of one check at one (constrained slew, related slew) point."""

    tail = TAIL

    def __init__(self, bench, check: Check, slew_pin: float, slew_rel: float, parent, ic: dict | None = None):
        """ic: the node voltages of the check's state where the walk into it sets it (its snapshot,
        `snapshots`): the deck starts there by `.ic` on every node (the operating point is solved
        with them held, then released) and skips the walk, which is the same in every run."""
        self.b, self.c = bench, check
        self.thr = bench.corner.header.thresholds()
        self.vdd = bench.vdd
        self.sp, self.sr = slew_pin, slew_rel
        self.ic = ic
        ts = self.ts = bench.ts          # every time below is scaled by the corner's time scale
        self.step = STEP * ts
        if ic is None:
            self.start, self.events, self.t_ready = walk(bench, check.state, parent)
        else:
            self.start, self.events, self.t_ready = check.state, [], IC_READY * ts
        self.fp = _full(slew_pin, self.thr, check.pin_edge == "rise")
        self.fr = _full(slew_rel, self.thr, check.related_edge == "rise")

    def span(self) -> float:
        """A separation that is 'far apart' at this point: the reference."""
        return 0.6e-9 * self.ts + 1.2 * (self.fp + self.fr)

    def _mid(self, rise: bool, full: float) -> float:
        th = self.thr["input_threshold_rise"] if rise else self.thr["input_threshold_fall"]
        return th * full            # time from the ramp's start to its threshold crossing

    def times(self, x: float) -> tuple[float, float]:
        """Threshold-crossing times of the constrained and related edges for separation x."""
        base = self.t_ready + self.span() + self.fp + self.fr + 2 * abs(x)
        if self.c.kind == "mpw":
            return base, base + x
        if _WANT_EARLY[self.c.kind]:
            return base - x, base
        return base + x, base

    def deck(self, x: float) -> tuple[Deck, dict]:
        b, c, vdd = self.b, self.c, self.vdd
        tp, tr = self.times(x)
        init = b.vec(self.start)
        edges = []            # (pin, t_start, full, to_level)
        if c.kind == "mpw":
            r1 = c.pin_edge == "rise"
            pulse = _pulse(tp - self._mid(r1, self.fp), tr - self._mid(not r1, self.fp), self.fp, r1)
        else:
            edges.append((c.pin, tp - self._mid(c.pin_edge == "rise", self.fp), self.fp, _lvl(c.pin_edge)))
            edges.append((c.related, tr - self._mid(c.related_edge == "rise", self.fr), self.fr, _lvl(c.related_edge)))
        lines = []
        walked = _walk_pwl(b, init, self.events)
        for p in b.logic.inputs:
            pts, cur = walked[p]
            if c.kind == "mpw" and p == c.pin:
                pts += [(t, v * vdd) for t, v in pulse]
            for q, t0, full, lv in sorted(e for e in edges if e[0] == p):
                if t0 <= pts[-1][0]:
                    raise InputError(f"{c.name}: edges of {p} overlap at x={x:.3e}")
                pts += [(t0, cur * vdd), (t0 + full, lv * vdd)]
                cur = lv
            lines.append(f"V_{p} {p} 0 PWL({' '.join(f'{t:.9e} {v:.6g}' for t, v in pts)})")
        if self.ic is not None:
            lines.append("* the state, as the walk into it sets it (its snapshot deck)")
            lines.append(ic_line(b, self.ic))
        t_end = max(tp, tr) + self.fp + self.fr + self.tail * self.ts
        # half a print step off the step grid: some on-grid stops (37.78n, 37.7n on one hold deck)
        # end in "Timestep too small" at tstop; the same deck runs to 37.7825n
        tstop = (np.ceil(t_end / self.step) + 10.5) * self.step
        common = {k: v for k, v in b.common().items() if k != "loads"}
        vectors = " ".join([f"v({p})" for p in b.logic.inputs] + [f"v({o})" for o in b.logic.outputs])
        name = f"{b.cell.deck_name}_{b.corner.name}_{c.kind}_{c.pin}{c.pin_edge[0]}_{c.related}_" \
               f"{b.state_label(c.state)}_s{spice(self.sp)}_{spice(self.sr)}_x{x * 1e12:+.2f}p"
        text = render("direct.sp", title=f"{c.name} x={x:.4e}", stimulus="\n".join(lines),
                      loads="\n".join(LOAD.netlist(o) for o in b.logic.outputs), step=spice(self.step),
                      tstop=spice(tstop), wave="wave.txt", vectors=vectors, **common)
        return Deck(name, text, wave="wave.txt"), dict(tp=tp, tr=tr, t_ready=self.t_ready)

    # --- judging ---------------------------------------------------------
    def expected(self):
        """(o before, o wanted at the end, edge that switches it: 'pin'|'related'|None)."""
        L, c = self.b.logic, self.c
        vec, regs = self.b.vec(c.state), self.b.regs(c.state)
        if c.kind == "mpw":
            seq = [(c.pin, _lvl(c.pin_edge)), (c.pin, 1 - _lvl(c.pin_edge))]
            names = ["pin", "related"]
        elif _WANT_EARLY[c.kind]:
            seq = [(c.pin, _lvl(c.pin_edge)), (c.related, _lvl(c.related_edge))]
            names = ["pin", "related"]
        else:
            seq = [(c.related, _lvl(c.related_edge)), (c.pin, _lvl(c.pin_edge))]
            names = ["related", "pin"]
        o0, o1, o2 = _outcomes(L, vec, regs, *seq)
        o = c.output
        cause = None if o2[o] == o0[o] else (names[0] if o1[o] != o0[o] else names[1])
        return o0[o], o2[o], cause

    def outcome(self, wave, info) -> float | None:
        """The judged output's delay from its causing edge (s); None when the run fails the
        outcome (wrong final level, or a glitch above GLITCH for a holding output)."""
        d = read_wrdata(wave)
        t, v = d["time"], d[f"v({self.c.output.lower()})"]
        vdd = self.vdd
        before, after, cause = self.expected()
        t0 = info["t_ready"]
        seg = t >= t0
        if (v[-1] > vdd / 2) != bool(after) or abs(v[-1] - after * vdd) > GLITCH * vdd:
            return None
        if cause is None:
            dev = np.max(np.abs(v[seg] - before * vdd))
            return 0.0 if dev <= GLITCH * vdd else None
        rise = after > before
        lvl = (self.thr["output_threshold_rise"] if rise else self.thr["output_threshold_fall"]) * vdd
        xs = [tc for tc, s in crossings(t, v, lvl, t0) if s == (1 if rise else -1)]
        if not xs:
            return None
        t_cause = info["tp"] if cause == "pin" else info["tr"]
        return xs[-1] - t_cause


# --- tables ----------------------------------------------------------------
def logic_when(cands: list) -> dict:
    """The side-input literals that every candidate state of a check shares: the condition the
    check's table is valid under.  The table holds the worst candidate's values, which bound every
    candidate, so the condition must cover them all; and since the candidates come from the cell's
    logic alone, it is the same at every corner (a `when` from the worst state alone moved with
    the corner, and OpenSTA's define_corners then found the timing groups of one corner's file
    missing from another's)."""
    return {k: v for k, v in cands[0].when.items() if all(c.when.get(k) == v for c in cands[1:])}


def table_check(worst, cands: list):
    """The check a table is written under: the worst candidate, with the candidates' common `when`."""
    return replace(worst, when=logic_when(cands))


@dataclass
class CheckTable:
    """One constraint table: values[i][j] at (constrained slew idx_pin[i], related slew idx_rel[j]);
    a min_pulse_width table has one column (the pulsed pin's slew)."""
    check: Check
    idx_pin: list[float]
    idx_rel: list[float]
    values: np.ndarray            # s
    runs: int


def pick_point(idx: list[float]) -> float:
    """The slew at which the state of a check is chosen (the index's second point)."""
    return idx[min(1, len(idx) - 1)]


def characterise(benches: list, runner, idx: list[float], idx_mpw: list[float],
                 kinds: set | None = None) -> dict[str, list[CheckTable]]:
    """Every check of every bench's cell (of `kinds`, default all), its table's every entry the
    largest over the check's candidate states at that index point (the worst-state search at
    each point: the worst state at one point need not be the worst at another); the table is
    named by the worst state at the index's second point.  All searches share the pool.  Every
    deck starts in its state by `.ic` from the state's snapshot (the walk into it, run once)."""
    cands_of, parents = [], []
    for b in benches:
        states, parent = b.explore()
        parents.append(parent)
        cands_of.append({key: cands for key, cands in candidate_checks(b, states).items()
                         if kinds is None or key[0] in kinds})
    snaps = snapshots(benches, [{c.state for cands in cc.values() for c in cands} for cc in cands_of], runner)
    groups, meta = [], []
    for b, snap, cc, parent in zip(benches, snaps, cands_of, parents):
        for key, cands in cc.items():
            rows = idx_mpw if key[0] == "mpw" else idx
            cols = [None] if key[0] == "mpw" else idx
            for i, sp in enumerate(rows):
                for j, sr in enumerate(cols):
                    groups.append([start_search(CheckBench(b, c, sp, sp if sr is None else sr, parent,
                                                           ic=snap[c.state]), fast=True) for c in cands])
                    meta.append((b.cell.name, key, cands, rows, i, j))
    out: dict[str, list[CheckTable]] = {}
    tabs: dict = {}
    for (cell, key, cands, rows, i, j), g, (w, v) in zip(meta, groups, run_worst_searches(groups, runner)):
        if (cell, key) not in tabs:
            n2 = 1 if key[0] == "mpw" else len(idx)
            tabs[(cell, key)] = CheckTable(cands[0], list(rows), [] if key[0] == "mpw" else list(idx),
                                           np.zeros((len(rows), n2)), 0)
            out.setdefault(cell, []).append(tabs[(cell, key)])
        t = tabs[(cell, key)]
        t.values[i, j] = v
        t.runs += sum(s.runs for s in g)
        if rows[i] == pick_point(rows) and (key[0] == "mpw" or idx[j] == pick_point(idx)):
            t.check = table_check(cands[w], cands)
    return out
