"""Internal power per arc from the measured supply energy, in every state the arc exists in.

Each point is a direct transistor-level transient of the arc (the kit netlist, an ideal
ramp on the related pin, a capacitor on the output) in which the cell has its own supply.
The run starts in the arc's previous state by `.ic` from the arc's state run there (the
walk into the state, ifstac.csm.extract), LEAD before the edge: a walk would leave a
large load still charging from its last step when the edge comes.

Window.  The energy of the event is the supply energy from the edge to the window's end,
less the leakage over the same time (the mean power over PRE before the edge).  The
window ends, measured per run, when the ramp is over, the output is within RAIL of its
rail and the supply current is within SETTLE_FRAC of the leakage current (the larger of
the currents just before the edge and at the run's end), each for the rest of the run;
and then, where the energy over twice the window differs from it by more than DOUBLE (or
DOUBLE_FLOOR, whichever is larger), the window doubles until it does not.  A run too
short for that (unsettled, or shorter than twice the window) is run again with a tail
RERUN_GROWTH times longer, at most RERUNS times, and then fails, naming its deck.

Liberty's internal power excludes the output load's switching energy, which a tool adds
as C*V^2/2 per transition; over a rise and a fall the supply delivers C*V^2 once, on the
rise.  So: internal = E - C*V^2 for a rising output, E for a falling one.

States.  Every state the arc exists in (ifstac.csm.states.arc_states) is measured at
every point, each from the pin edge it switches on (both, for a non-unate arc).  The
default table is the greatest over the states at each point; states of one pin edge
whose tables differ by more than STATE_TOL form groups (ifstac.csm.states.group_states,
on the tables), and with more than one group each is written with its `when`, its
values the greatest over its states.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .csm import states as arc_st
from .csm.direct import Load, direct_deck, ramp
from .errors import MeasureError
from .measure import integrate
from .sim import read_wrdata
from .units import spice

LEAD = 1.0e-9          # from t = 0 (the .ic state) to the edge (s)
PRE = 0.5e-9           # before the edge, for the leakage baseline (s)
TAIL = 2.5e-9          # the first run's tail after the ramp's end (s) ...
TAIL_R = 60e3          # ... plus this resistance times the load: the output settles within it
RAIL = 0.01            # the output within 1% of VDD of its rail
SETTLE_FRAC = 0.5      # the supply current within 50% of the leakage current
DOUBLE = 0.01          # the energy over twice the window agrees to 1% ...
DOUBLE_FLOOR = 0.1e-15  # ... or 0.1 fJ (J): the leakage's own drift over a 20 ns window
RERUNS = 3
RERUN_GROWTH = 4.0
POWER_FLOOR = 0.1e-15  # states closer than this (J) at every point do not differ


@dataclass
class PowerTable:
    pin: str
    output: str
    edge: str           # output edge
    slews: list[float]  # s
    loads: list[float]  # F
    values: np.ndarray  # J per event
    when: str = ""      # "": the default group (the greatest over every state)
    states: list = field(default_factory=list)   # state labels the values cover


@dataclass
class Window:
    energy: float        # J
    t_end: float         # the window's end after the edge (s)
    doubled: float       # the energy over twice the window (J)
    deck: str = ""       # the run's deck


def power_points(idx: list[float]) -> list[float]:
    """The first, middle and last points of a template index: the power table's index."""
    return [idx[0], idx[len(idx) // 2], idx[-1]]


def power_deck(bench, parent, arc, v0: dict, s: float, c: float, tail: float):
    thr = bench.corner.header.thresholds()
    t, v = ramp(bench.vdd, s, arc.pin_edge == "rise", thr["slew_lower_rise"], thr["slew_upper_rise"],
                thr["slew_derate"])
    ld = Load(c)
    tag = (f"pow_{bench.cell.name}_{bench.corner.name}_{arc.pin}-{arc.output}-{arc.edge}_"
           f"{bench.state_label(arc.state)}_s{spice(s)}_{ld.label()}_t{spice(tail)}")
    deck, t_edge = direct_deck(bench, parent, arc, t, v, {arc.output: ld}, tag, [], step=5e-12, tail=tail,
                               ic=v0, ic_lead=LEAD)
    return deck, t_edge, float(t[-1])


def measure_window(t, i, vout, vdd: float, rise: bool, t_edge: float, ramp_len: float,
                   pre: float) -> Window | None:
    """The event's supply energy over its measured window (see the module's text); None when the
    run ends before the window has ended and been doubled."""
    p = -vdd * i
    base = integrate(t, p, t_edge - pre, t_edge) / pre
    i_pre = float(np.mean(i[(t >= t_edge - pre) & (t <= t_edge)]))
    i_leak = max(abs(i_pre), abs(float(i[-1])))
    rail = vdd if rise else 0.0
    after = t >= t_edge + ramp_len
    busy = after & ((np.abs(vout - rail) > RAIL * vdd) | (np.abs(i) > (1 + SETTLE_FRAC) * i_leak))
    k = np.flatnonzero(busy)
    t1 = t_edge + ramp_len if not len(k) else float(t[min(k[-1] + 1, len(t) - 1)])
    if k.size and k[-1] == len(t) - 1:
        return None                     # still busy at the run's end
    w = t1 - t_edge
    while True:                         # the window doubles until doubling it changes nothing
        if t_edge + 2 * w > t[-1]:
            return None
        e1 = integrate(t, p, t_edge, t_edge + w) - base * w
        e2 = integrate(t, p, t_edge, t_edge + 2 * w) - base * 2 * w
        if abs(e2 - e1) <= max(DOUBLE * abs(e1), DOUBLE_FLOOR):
            return Window(e1, w, e2)
        w *= 2


def energy(res, bench, arc, c, t_edge, ramp_len) -> Window | None:
    """The event's internal energy in `res` (less C*VDD^2 on a rising output); None: run longer."""
    w = read_wrdata(res.wave)
    ts = bench.ts
    win = measure_window(w["time"], w["i(vdut)"], w[f"v({arc.output.lower()})"], bench.vdd, arc.edge == "rise",
                         t_edge, ramp_len, PRE * ts)
    if win is not None:
        win.deck = str(res.deck)
        if arc.edge == "rise":
            win.energy -= c * bench.vdd ** 2
            win.doubled -= c * bench.vdd ** 2
    return win


def state_snapshots(benches_arcs, runner) -> list[list[dict]]:
    """For each (bench, [arc in a state]): the node voltages of each arc's state where its state
    run (ifstac.csm.extract, the build's own deck) sets it, all in one pool."""
    from .csm.extract import ArcBuilder
    builders = [[ArcBuilder(b, b.explore()[1], runner, a) for a in arcs] for b, arcs in benches_arcs]
    flat = [ab for bs in builders for ab in bs]
    res = runner.run_all([ab.state_deck() for ab in flat], desc="state runs")
    v0 = iter([ab.read_state(r)[0] for ab, r in zip(flat, res)])
    return [[next(v0) for _ in bs] for bs in builders]


def energies(runner, items) -> list[Window]:
    """items: (bench, parent, arc in its state, v0, slew, load); each run's window, rerun with a
    longer tail until it ends and doubles (at most RERUNS times)."""
    tails = [TAIL + TAIL_R * c for *_, c in items]
    out: list[Window | None] = [None] * len(items)
    todo = list(range(len(items)))
    for attempt in range(RERUNS + 1):
        made = [power_deck(b, parent, arc, v0, s, c, tails[k]) for k in todo
                for (b, parent, arc, v0, s, c) in [items[k]]]
        res = runner.run_all([m[0] for m in made], desc="internal power")
        left = []
        for k, (deck, t_edge, rl), r in zip(todo, made, res):
            b, _, arc, _, _, c = items[k]
            out[k] = energy(r, b, arc, c, t_edge, rl)
            if out[k] is None:
                if attempt == RERUNS:
                    raise MeasureError(f"{r.deck}: {arc.output} and the supply energy have not settled (for twice "
                                       f"the window) by the run's end ({RERUNS} longer runs tried)")
                tails[k] *= RERUN_GROWTH
                left.append(k)
        todo = left
        if not todo:
            break
    return out  # type: ignore[return-value]


def internal_power_many(jobs, runner, slews, loads) -> list[list[PowerTable]]:
    """Each (bench, arcs)'s tables, every arc in every state it exists in; every cell's decks in
    one pool, so that small cells do not leave it under-filled."""
    per = []                       # (job, arc, [arc in each state])
    for j, (bench, arcs) in enumerate(jobs):
        states, _ = bench.explore()
        for arc in arcs:
            per.append((j, arc, [arc_st.in_state(bench, arc, st) for st in arc_st.arc_states(bench, arc, states)]))
    snaps = state_snapshots([(jobs[j][0], sts) for j, _, sts in per], runner)
    items, where = [], []
    for (j, arc, sts), vs in zip(per, snaps):
        bench = jobs[j][0]
        parent = bench.explore()[1]
        for k, (a, v0) in enumerate(zip(sts, vs)):
            for s in slews:
                for c in loads:
                    items.append((bench, parent, a, v0, s, c))
                    where.append((j, arc, k, slews.index(s), loads.index(c)))
    wins = energies(runner, items)
    vals: dict = {}
    for (j, arc, k, a, b), w in zip(where, wins):
        vals.setdefault((j, arc), {}).setdefault(k, np.zeros((len(slews), len(loads))))[a, b] = w.energy
    out = [[] for _ in jobs]
    for j, arc, sts in per:
        out[j] += arc_tables(jobs[j][0], arc, sts, vals[(j, arc)], slews, loads)
    return out


def arc_tables(bench, arc, sts, vals: dict, slews, loads) -> list[PowerTable]:
    """The default table (greatest over every state) and, where the states' tables differ, one per
    group of states with its condition."""
    labels = [bench.state_label(a.state) for a in sts]
    tabs = [vals[k] for k in range(len(sts))]
    out = [PowerTable(arc.pin, arc.output, arc.edge, list(slews), list(loads), arc_st.greatest(tabs), "", labels)]
    groups = arc_st.group_states([t.ravel() for t in tabs], floor=POWER_FLOOR, kinds=[a.pin_edge for a in sts])
    if len(groups) < 2:
        return out
    conds = [arc_st.condition(bench, arc.pin, [sts[k].state for k in g],
                              [sts[k].state for h in groups if h is not g for k in h]) for g in groups]
    if any(c is None for c in conds):
        return out
    for g, (when, _) in zip(groups, conds):
        out.append(PowerTable(arc.pin, arc.output, arc.edge, list(slews), list(loads),
                              arc_st.greatest([tabs[k] for k in g]), when, [labels[k] for k in g]))
    return out
