"""The internal-power energy window (ifstac.power.measure_window) on synthetic runs, and the
power tables over states (ifstac.power.arc_tables, ifstac.emit.power_groups)."""
import numpy as np
import pytest

from ifstac.power import DOUBLE, DOUBLE_FLOOR, RAIL, SETTLE_FRAC, arc_tables, measure_window

VDD = 1.2
T_EDGE, RAMP, PRE = 1e-9, 0.1e-9, 0.5e-9
LEAK = 5e-9            # A
AMP, TAU = 2e-4, 0.6e-9


def run(t_end, leak_after=LEAK, amp=AMP, tau=TAU, step=5e-12):
    t = np.arange(0.0, t_end, step)
    x = np.clip(t - T_EDGE, 0, None)
    on = t > T_EDGE
    i = -(np.where(on, leak_after, LEAK) + np.where(on, amp * np.exp(-x / tau), 0.0))
    v = np.where(on, VDD * (1 - np.exp(-x / tau)), 0.0)
    return t, i, v


def analytic(amp=AMP, tau=TAU):
    return VDD * amp * tau


def test_window_ends_when_settled_and_holds_the_event_energy():
    t, i, v = run(40e-9)
    w = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, PRE)
    assert w is not None
    assert w.energy == pytest.approx(analytic(), rel=2e-3)
    assert abs(w.doubled - w.energy) <= max(DOUBLE * abs(w.energy), DOUBLE_FLOOR)
    # the window ends where both have settled: the output within RAIL, the current within SETTLE_FRAC
    t_out = -TAU * np.log(RAIL)
    t_cur = -TAU * np.log(SETTLE_FRAC * LEAK / AMP)
    assert w.t_end == pytest.approx(max(t_out, t_cur), abs=10e-12)


def test_a_run_that_ends_unsettled_or_before_twice_its_window_is_no_answer():
    t, i, v = run(6e-9)              # the output is still moving at the end
    assert measure_window(t, i, v, VDD, True, T_EDGE, RAMP, PRE) is None
    full = measure_window(*run(40e-9), VDD, True, T_EDGE, RAMP, PRE)
    end = T_EDGE + 1.5 * full.t_end  # settled, but not for twice the window
    t, i, v = run(end)
    assert measure_window(t, i, v, VDD, True, T_EDGE, RAMP, PRE) is None
    t, i, v = run(T_EDGE + 2.05 * full.t_end)
    assert measure_window(t, i, v, VDD, True, T_EDGE, RAMP, PRE) is not None


def test_energy_that_keeps_growing_past_the_window_is_no_answer():
    # after the event the cell draws 40% more than before: within SETTLE_FRAC of the leakage, so
    # the window ends, but the energy keeps growing with every doubling: no window until the run ends
    big = 2e-6
    t = np.arange(0.0, 60e-9, 5e-12)
    x = np.clip(t - T_EDGE, 0, None)
    on = t > T_EDGE
    i = -(np.where(on, 1.4 * big, big) + np.where(on, AMP * np.exp(-x / TAU), 0.0))
    v = np.where(on, VDD * (1 - np.exp(-x / TAU)), 0.0)
    assert measure_window(t, i, v, VDD, True, T_EDGE, RAMP, PRE) is None


def pulse_run(step_from=None, step=0.0, t_end=20e-9, dt=5e-12):
    """A rectangular 1 ns pulse of supply current after the edge (its energy all inside the
    window), then from `step_from` on a steady extra current `step`."""
    t = np.arange(0.0, t_end, dt)
    i = -(1e-6 + np.where((t > T_EDGE) & (t < T_EDGE + 1e-9), 1e-4, 0.0))
    if step_from is not None:
        i = i - np.where(t >= step_from, step, 0.0)
    v = np.where(t > T_EDGE, VDD, 0.0)
    return t, i, v


@pytest.mark.parametrize("k", [0.9, 1.1])
def test_doubling_bar_just_inside_and_past(k):
    w = measure_window(*pulse_run(), VDD, True, T_EDGE, RAMP, PRE)
    t1, t2 = T_EDGE + w.t_end, T_EDGE + 2 * w.t_end
    ts = t1 + 20e-12
    extra = k * DOUBLE * abs(w.energy) / (VDD * (t2 - ts))        # moves the doubled energy by k x DOUBLE
    got = measure_window(*pulse_run(ts, extra), VDD, True, T_EDGE, RAMP, PRE)
    if k < 1:
        assert got is not None and got.t_end == pytest.approx(w.t_end)
    else:                      # the window doubles, and keeps doubling to the run's end: no answer
        assert got is None


@pytest.fixture(scope="module")
def reset_arc(kit, typ):
    from ifstac.csm.arcs import find_arcs
    from ifstac.csm.states import arc_states, in_state
    from ifstac.worst import open_bench
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, _ = b.explore()
    a = {x.name: x for x in find_arcs(b, states)}["RESET_B:Q:fall"]
    return b, a, [in_state(b, a, s) for s in arc_states(b, a, states)]


def test_power_default_is_the_greatest_and_groups_carry_conditions(reset_arc):
    b, a, sts = reset_arc
    base = np.array([[20e-15, 21e-15], [22e-15, 23e-15]])
    # the states' tables: CLK high is a third more at one point and less at another
    def table(s):
        hi = b.vec(s.state)["CLK"] == 1
        t = base.copy()
        if hi:
            t[0, 1] *= 1.35
            t[1, 0] *= 0.8
        return t
    for order in (sts, [sts[0]] + sts[:0:-1]):
        vals = {k: table(s) for k, s in enumerate(order)}
        tabs = arc_tables(b, a, order, vals, [1e-11, 1e-10], [1e-15, 1e-13])
        assert tabs[0].when == "" and np.allclose(tabs[0].values, np.maximum(base, table(sts[[b.vec(s.state)["CLK"]
                                                                                            for s in sts].index(1)])))
        assert {t.when for t in tabs[1:]} == {"CLK", "!CLK"}
        for t in tabs[1:]:
            hi = t.when == "CLK"
            assert np.allclose(t.values, table(next(s for s in sts if b.vec(s.state)["CLK"] == hi)))


def test_power_states_within_tolerance_are_one_table(reset_arc):
    b, a, sts = reset_arc
    vals = {k: np.full((2, 2), 20e-15) * (1 + 0.001 * k) for k in range(len(sts))}
    tabs = arc_tables(b, a, sts, vals, [1e-11, 1e-10], [1e-15, 1e-13])
    assert len(tabs) == 1 and np.allclose(tabs[0].values, vals[len(sts) - 1])


def test_power_groups_write_default_then_conditions():
    from ifstac.emit import power_groups
    from ifstac.power import PowerTable
    t0 = PowerTable("R", "Q", "fall", [1], [1], np.array([[3.0]]))
    t1 = PowerTable("R", "Q", "fall", [1], [1], np.array([[3.0]]), "CLK")
    t2 = PowerTable("R", "Q", "fall", [1], [1], np.array([[2.0]]), "!CLK")
    for tabs in ([t0, t1, t2], [t2, t1, t0]):
        gs = power_groups("Q", tabs, 1.0)
        assert [g.get("when") for g in gs] == [None, '"!CLK"', '"CLK"']
