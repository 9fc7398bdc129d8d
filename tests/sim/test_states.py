"""Tables in every state (ifstac.csm.states, ifstac.power, the checks' worst-state search at
each point): the written default groups stand for the slowest (largest) state, checked against
direct ngspice runs of the kit netlist in every state the arc or check exists in."""
import numpy as np
import pytest

from ifstac.csm.direct import Load, direct_deck, ramp
from ifstac.csm.states import arc_states, in_state
from ifstac.kit import reference_step
from ifstac.liberty.reader import read_liberty
from ifstac.measure import arc_timing, integrate
from ifstac.sim import read_wrdata
from ifstac.worst import open_bench

CELL = "sg13g2_dfrbp_1"


@pytest.fixture(scope="module")
def bench(kit, typ):
    b = open_bench(kit, typ, CELL)
    states, parent = b.explore()
    from ifstac.csm.arcs import find_arcs
    return b, states, parent, {a.name: a for a in find_arcs(b, states)}


def _groups(cell, out, rel):
    return [t for t in cell.find_group("pin", out).find_groups("timing") if t.get("related_pin").strip('"') == rel]


def _at(tab, x, y):
    i1, i2 = tab.get_attr("index_1").floats(), tab.get_attr("index_2").floats()
    return tab.get_attr("values").rows()[i1.index(x)][i2.index(y)]


def _direct(b, parent, runner, typ, arc, slew, load, tag):
    """Delay of `arc` (in its state) by a walked direct run: not the screen's .ic decks."""
    thr = typ.header.thresholds()
    t, v = ramp(b.vdd, slew, arc.pin_edge == "rise", thr["slew_lower_rise"], thr["slew_upper_rise"],
                thr["slew_derate"])
    deck, t_edge = direct_deck(b, parent, arc, t, v, {arc.output: Load(load)}, tag, [],
                               step=reference_step(b.kit, typ))
    w = read_wrdata(runner.run(deck).wave)
    tm = arc_timing(w["time"], w[f"v({arc.pin.lower()})"], w[f"v({arc.output.lower()})"], b.vdd, thr,
                    arc.pin_edge == "rise", arc.edge == "rise", t_edge - 1e-12)
    return tm.delay


@pytest.mark.parametrize("name, out, kind", [("RESET_B:Q:fall", "Q", "cell_fall"),
                                             ("RESET_B:Q_N:rise", "Q_N", "cell_rise")])
def test_reset_arc_default_is_the_slowest_state(emitted, bench, runner, typ, name, out, kind):
    """At the template's largest input transition and smallest load the default group is within
    5% of the slowest state's direct delay (CLK high: 22% slower than CLK low there), and each
    `when` group within 5% of its own states' slowest."""
    b, states, parent, arcs = bench
    arc = arcs[name]
    tu, cu = typ.header.time_unit, typ.header.capacitance_unit
    cell = read_liberty(emitted).find_group("cell", CELL)
    groups = _groups(cell, out, "RESET_B")
    tab = next(t for t in groups if t.get("when") is None).find_group(kind)
    x, y = tab.get_attr("index_1").floats()[-1], tab.get_attr("index_2").floats()[0]
    got = {}
    for st in arc_states(b, arc, states):
        got[st] = _direct(b, parent, runner, typ, in_state(b, arc, st), x * tu, y * cu,
                          f"states_{name.replace(':', '-')}_{b.state_label(st)}")
    slow, fast = max(got.values()), min(got.values())
    assert slow > 1.1 * fast                                    # the states do differ here
    lib = _at(tab, x, y) * tu
    assert abs(lib - slow) <= 0.05 * slow, (lib, slow, fast)
    conds = [t for t in groups if t.get("when") is not None]
    assert {t.get("when").strip('"') for t in conds} == {"CLK", "!CLK"}
    for t in conds:
        hi = t.get("when").strip('"') == "CLK"
        mine = max(d for st, d in got.items() if b.vec(st)["CLK"] == hi)
        v = _at(t.find_group(kind), x, y) * tu
        assert abs(v - mine) <= 0.05 * mine, (t.get("when"), v, mine)


def test_default_groups_are_at_least_every_conditional_group(emitted):
    """Every cell, output and related pin: the default group's every entry is at least every
    conditional group's of the same timing_type and edge."""
    n = 0
    for cell in read_liberty(emitted).find_groups("cell"):
        for pin in cell.find_groups("pin"):
            tgs = [t for t in pin.find_groups("timing") if t.find_group("cell_rise") or t.find_group("cell_fall")]
            for t in tgs:
                if t.get("when") is None:
                    continue
                d = next(u for u in tgs if u.get("when") is None and u.get("related_pin") == t.get("related_pin")
                         and u.get("timing_type") == t.get("timing_type"))
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if t.find_group(kind) is None:
                        continue
                    a = np.array(t.find_group(kind).get_attr("values").rows())
                    dv = np.array(d.find_group(kind).get_attr("values").rows())
                    assert np.all(dv >= a), (cell.name, pin.name, t.get("when"), kind)
                    n += 1
    assert n >= 8          # dfrbp_1's reset arcs alone carry two groups on each of two outputs


def test_reset_min_pulse_width_is_the_worst_state(emitted, bench, runner, typ):
    """RESET_B's low min_pulse_width within max(5%, 2 ps) of the largest of its states' transistor
    bisections (each walked into its state, the plain search)."""
    from ifstac.constraint import CheckBench, candidate_checks, run_searches, start_search
    b, states, parent, _ = bench
    tu = typ.header.time_unit
    cell = read_liberty(emitted).find_group("cell", CELL)
    tg = next(t for t in cell.find_group("pin", "RESET_B").find_groups("timing")
              if t.get("timing_type") == "min_pulse_width")
    tab = tg.find_group("fall_constraint")
    s = tab.get_attr("index_1").floats()[0]
    cands = candidate_checks(b, states)[("mpw", "RESET_B", "fall")]
    assert len(cands) > 1
    vals = run_searches([start_search(CheckBench(b, c, s * tu, s * tu, parent)) for c in cands], runner)
    worst, least = max(vals), min(vals)
    assert worst - least > max(0.05 * worst, 2e-12)              # the least would not pass (CLK high: +17%)
    lib = tab.get_attr("values").rows()[0][0] * tu
    assert abs(lib - worst) <= max(0.05 * worst, 2e-12), (lib, worst, least)


@pytest.fixture(scope="module")
def power(kit, typ, runner, bench):
    """dfrbp_1's internal power on the full 3 x 3 grid for the arcs the issue named: CLK->Q rise,
    CLK->Q_N rise (one state each) and the reset arcs (four states each)."""
    from ifstac.emit import template_indices
    from ifstac.power import internal_power_many, power_points
    b, states, parent, arcs = bench
    idx = template_indices(typ)
    tu, cu = typ.header.time_unit, typ.header.capacitance_unit
    slews = [x * tu for x in power_points(idx["delay"][0])]
    loads = [x * cu for x in power_points(idx["delay"][1])]
    mine = [arcs[n] for n in ("CLK:Q:rise", "CLK:Q_N:rise", "RESET_B:Q:fall", "RESET_B:Q_N:rise")]
    (tabs,) = internal_power_many([(b, mine)], runner, slews, loads)
    return mine, tabs, slews, loads


def _settled_deck(b, arc, v0, slew, load, typ):
    """A run of the event's own: a 2 ns lead from the same .ic and a fixed 30 ns tail, to be
    integrated to its end (ifstac.power's window and reruns are not used)."""
    thr = typ.header.thresholds()
    t, v = ramp(b.vdd, slew, arc.pin_edge == "rise", thr["slew_lower_rise"], thr["slew_upper_rise"],
                thr["slew_derate"])
    return direct_deck(b, b.explore()[1], arc, t, v, {arc.output: Load(load)},
                       f"settled_{arc.pin}-{arc.output}-{arc.edge}_{b.state_label(arc.state)}_{slew:.4g}_{load:.3g}",
                       [], step=5e-12, tail=30e-9, ic=v0, ic_lead=2e-9)


def _settled(b, arc, res, t_edge, load):
    """The event's energy: from the edge to the run's end, less the leakage before the edge and
    C*VDD^2 on a rising output."""
    w = read_wrdata(res.wave)
    tt, p = w["time"], -b.vdd * w["i(vdut)"]
    base = integrate(tt, p, t_edge - 1e-9, t_edge) / 1e-9
    e = integrate(tt, p, t_edge, tt[-1]) - base * (tt[-1] - t_edge)
    return e - (load * b.vdd ** 2 if arc.edge == "rise" else 0.0)


def _bilinear(tab, xs, ys, x, y):
    col = np.array([np.interp(y, ys, r) for r in tab])
    return float(np.interp(x, xs, col))


def test_internal_power_within_10pct_of_the_worst_settled_state(power, bench, runner, typ):
    """Each default table, at its grid corners and between grid points (the middle of the first
    interval in both axes, and in the last interval), interpolated as STA does, is within 10% of the
    largest settled energy over the arc's states."""
    from ifstac.power import state_snapshots
    b, states, parent, _ = bench
    mine, tabs, slews, loads = power
    pts = [(slews[0], loads[0]), (slews[-1], loads[-1]), (slews[0], loads[-1]), (slews[-1], loads[0]),
           ((slews[0] + slews[1]) / 2, (loads[0] + loads[1]) / 2),
           ((slews[1] + slews[2]) / 2, (loads[1] + loads[2]) / 2)]
    work = []
    for arc in mine:
        sts = [in_state(b, arc, st) for st in arc_states(b, arc, states)]
        (v0s,) = state_snapshots([(b, sts)], runner)
        work += [(arc, a, v0, x, y) for x, y in pts for a, v0 in zip(sts, v0s)]
    decks = [_settled_deck(b, a, v0, x, y, typ) for arc, a, v0, x, y in work]
    res = runner.run_all([d for d, _ in decks])
    ref: dict = {}
    for (arc, a, v0, x, y), (d, t_edge), r in zip(work, decks, res):
        ref.setdefault((arc.name, x, y), []).append(_settled(b, a, r, t_edge, y))
    errs = []
    for arc in mine:
        default = next(t for t in tabs if (t.pin, t.output, t.edge) == (arc.pin, arc.output, arc.edge) and not t.when)
        for x, y in pts:
            e = ref[(arc.name, x, y)]
            got = _bilinear(default.values, slews, loads, x, y)
            errs.append((abs(got - max(e)) / abs(max(e)), arc.name, x, y, got, e))
    print("worst power errors:", sorted(errs, key=lambda e: -e[0])[:3])
    assert all(e[0] <= 0.10 for e in errs), [e for e in errs if e[0] > 0.10]


def test_energy_window_doubled_changes_nothing_at_the_largest_load(power, bench, runner, typ):
    """At the power template's largest load and slowest transition, the energy over twice each
    run's measured window less the leakage of the state the event leaves (its .op), integrated
    here from the run's waveform, is the table's to 1%."""
    from ifstac.power import LEAD, energies, leakage_after, state_snapshots
    b, states, parent, _ = bench
    mine, tabs, slews, loads = power
    for arc in mine:
        sts = [in_state(b, arc, st) for st in arc_states(b, arc, states)]
        (v0s,) = state_snapshots([(b, sts)], runner)
        (after,) = leakage_after([(b, sts)], runner)
        wins = energies(runner, [(b, parent, a, v0, slews[-1], loads[-1], lk) for a, v0, lk in zip(sts, v0s, after)])
        for a, w, lk in zip(sts, wins, after):
            d = read_wrdata(w.deck.replace("deck.sp", "wave.txt"))
            t, p = d["time"], -b.vdd * d["i(vdut)"]
            t_edge = LEAD * b.ts
            e2 = integrate(t, p, t_edge, t_edge + 2 * w.t_end) - b.vdd * lk.current * 2 * w.t_end
            e2 -= loads[-1] * b.vdd ** 2 if a.edge == "rise" else 0.0
            assert t[-1] >= t_edge + 2 * w.t_end
            assert abs(e2 - w.energy) <= 0.01 * abs(w.energy), (a.name, w.energy, e2)
            k = (arc.pin, arc.output, arc.edge)
            tab = next(t for t in tabs if (t.pin, t.output, t.edge) == k and not t.when)
            assert tab.values[-1, -1] >= w.energy - 1e-21          # the default is the greatest state
