"""Internal power per arc from the measured supply energy, in every state the arc exists in.

Each point is a direct transistor-level transient of the arc (the kit netlist, an ideal
ramp on the related pin, a capacitor on the output) in which the cell has its own supply.
The run starts in the arc's previous state by `.ic` from the arc's state run there (the
walk into the state, ifstac.csm.extract), LEAD before the edge: a walk would leave a
large load still charging from its last step when the edge comes.

Leakage.  After the edge the cell is in the state the event leaves it in, whose leakage
STA adds on its own (leakage_power, when that state); so the energy of the event is the
supply energy from the edge to the window's end less that state's own `.op` current (its
leakage map, ifstac.leakage) times VDD over the same time.  The state before the edge may
leak more or less (sg13g2_nand2_1: 0.090 nA with A = B = 1, 0.053 nA after B falls, typ):
a baseline taken before the edge would add their difference times the window to the event,
a drift that grows with every doubling of the window.

Window.  It starts when the ramp is over and the output is within RAIL of its rail for
the rest of the run, and doubles until doubling it adds at most DOUBLE of the cell's own
energy in it (the supply energy less C*VDD^2 on a rising output; or DOUBLE_FLOOR, whichever
is larger), and every later doubling within the run does too.  The bar is not a fraction of
the supply energy: on a rising output into 0.3 pF the last 1% of the swing, after the output
is within RAIL, still draws C*0.01*VDD^2 = 4.3 fJ (typ), 17% of sg13g2_dfrbp_1's CLK->Q
internal energy and under 1% of the supply energy, which holds C*VDD^2 = 432 fJ.  A
current test relative to the run's last current cannot close after a stack node charging
in weak inversion: its current falls like 1/t (sg13g2_nand2_1 B falling, typ: 111 nA 1 ns
after the edge, 1.1 nA at 39 ns, 0.32 nA at 164 ns against 0.053 nA in `.op`), so the
current at any time is a fixed fraction of the current at a third of it, and a window ended
there grows with the run.  The energy of such a tail is the same over each doubling of the
time (0.035 fJ on that run, against 7.3 fJ of internal energy) until the node reaches its
`.op` value microseconds later; beyond the window it is not counted.  A run too short for
that (the output not at its rail by the end, or the run shorter than twice the window) is
run again with a tail RERUN_GROWTH times longer, at most RERUNS times, and then fails,
naming its deck, the state, the supply current at the run's end and the leakage it was
compared with.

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
TAIL = 2.5e-9          # the first run's tail after the ramp's end (s) ...
TAIL_R = 60e3          # ... plus this resistance times the load: the output settles within it
RAIL = 0.01            # the output within 1% of VDD of its rail
DOUBLE = 0.01          # doubling the window adds at most 1% of its energy ...
DOUBLE_FLOOR = 0.1e-15  # ... or 0.1 fJ (J), the larger: where 1% is less (inv_1, nand2_1: -1.2 to 15 fJ, typ)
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


@dataclass
class Open:
    """A run that ends before its window does: why, and its supply current at the end (A)."""
    reason: str
    i_end: float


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
                   i_leak: float, e_load: float = 0.0) -> Window | Open:
    """The event's supply energy over its measured window, less `i_leak` (A, the leakage of the
    state the event leaves the cell in) times VDD over the window (see the module's text); Open
    when the run ends before the window has ended and been doubled.  e_load: the share of the
    energy that is the load's (C*VDD^2 on a rising output), which the caller subtracts: the
    doubling's bar is DOUBLE of the rest, the cell's own energy."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    p = -vdd * (i + i_leak)              # i(vdut) is negative where the cell draws current
    i_end = -float(i[-1])
    rail = vdd if rise else 0.0
    away = (t >= t_edge + ramp_len) & (np.abs(vout - rail) > RAIL * vdd)
    k = np.flatnonzero(away)
    if k.size and k[-1] == len(t) - 1:
        return Open(f"the output is {abs(float(vout[-1]) - rail):.3g} V from its rail at the run's end", i_end)
    t1 = t_edge + ramp_len if not k.size else float(t[k[-1] + 1])

    def e(w):
        return integrate(t, p, t_edge, t_edge + w)
    w = max(t1 - t_edge, float(t[1] - t[0]))
    span = t[-1] - t_edge
    while True:                         # the window doubles until no doubling adds to it
        if 2 * w > span:
            return Open(f"the run ends before twice the window ({w * 1e9:.4g} ns after the edge)", i_end)
        e1, e2 = e(w), e(2 * w)
        bar = max(DOUBLE * abs(e1 - e_load), DOUBLE_FLOOR)
        later, x = [], 2 * w
        while x < span:                 # every later doubling within the run, the last one cut at its end
            later.append(e(min(2 * x, span)) - e(x))
            x *= 2
        if abs(e2 - e1) <= bar and all(abs(d) <= bar for d in later):
            return Window(e1, w, e2)
        w *= 2


def energy(res, bench, arc, c, t_edge, ramp_len, i_leak) -> Window | Open:
    """The event's internal energy in `res` (less C*VDD^2 on a rising output), or why not yet."""
    w = read_wrdata(res.wave)
    e_load = c * bench.vdd ** 2 if arc.edge == "rise" else 0.0
    win = measure_window(w["time"], w["i(vdut)"], w[f"v({arc.output.lower()})"], bench.vdd, arc.edge == "rise",
                         t_edge, ramp_len, i_leak, e_load)
    if isinstance(win, Window):
        win.deck = str(res.deck)
        win.energy -= e_load
        win.doubled -= e_load
    return win


def state_after(bench, arc):
    """The stable state the arc's event (its pin's change from its state) leaves the cell in."""
    from .worst import State
    L = bench.logic
    vec, regs = bench.vec(arc.state), bench.regs(arc.state)
    v2, r2 = L.apply(vec, regs, arc.pin, 1 - vec[arc.pin])
    return State(tuple(v2[x] for x in L.inputs), tuple(r2[r] for r in L.regs))


def leakage_after(benches_arcs, runner) -> list[list]:
    """For each (bench, [arc in a state]): the StaticState (`.op`, ifstac.leakage) of the state
    each arc's event leaves the cell in, the one whose `leakage_power` the library writes; an
    error naming the arc where that state is not in the cell's leakage map."""
    from .leakage import state_voltages
    from .worst import static_states
    benches = list({id(b): b for b, _ in benches_arcs}.values())
    volts = state_voltages(benches, runner)
    maps = {}
    for b, v in zip(benches, volts):
        states = b.explore()[0]
        maps[id(b)] = dict(zip(states, static_states(b, states, v, runner)))
    out = []
    for b, arcs in benches_arcs:
        row = []
        for a in arcs:
            nxt = state_after(b, a)
            st = maps[id(b)].get(nxt)
            if st is None:
                raise MeasureError(f"{b.cell.name} {a.name} from {b.state_label(a.state)}: the state it leaves the "
                                   f"cell in, {b.state_label(nxt)}, is not one of its stable states (no leakage)")
            row.append(st)
        out.append(row)
    return out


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
    """items: (bench, parent, arc in its state, v0, slew, load, leakage after (StaticState)); each
    run's window, rerun with a longer tail until it ends and doubles (at most RERUNS times)."""
    tails = [TAIL + TAIL_R * it[5] for it in items]
    out: list[Window | Open | None] = [None] * len(items)
    todo = list(range(len(items)))
    for attempt in range(RERUNS + 1):
        made = [power_deck(b, parent, arc, v0, s, c, tails[k]) for k in todo
                for (b, parent, arc, v0, s, c, _) in [items[k]]]
        res = runner.run_all([m[0] for m in made], desc="internal power")
        left = []
        for k, (deck, t_edge, rl), r in zip(todo, made, res):
            b, _, arc, _, _, c, after = items[k]
            out[k] = energy(r, b, arc, c, t_edge, rl, after.current)
            if isinstance(out[k], Open):
                if attempt == RERUNS:
                    o = out[k]
                    raise MeasureError(f"{r.deck}: {b.cell.name} {arc.output} from {b.state_label(arc.state)} "
                                       f"({b.when(b.vec(arc.state), b.expected_outputs(arc.state))}): not settled "
                                       f"after {RERUNS} longer runs: {o.reason}; supply current at the run's end "
                                       f"{o.i_end:.4g} A against {after.current:.4g} A, the leakage of the state "
                                       f"it leaves ({after.when}, {after.deck})")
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
    afters = leakage_after([(jobs[j][0], sts) for j, _, sts in per], runner)
    items, where = [], []
    for (j, arc, sts), vs, lk in zip(per, snaps, afters):
        bench = jobs[j][0]
        parent = bench.explore()[1]
        for k, (a, v0, after) in enumerate(zip(sts, vs, lk)):
            for s in slews:
                for c in loads:
                    items.append((bench, parent, a, v0, s, c, after))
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
