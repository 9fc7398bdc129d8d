"""The internal-power energy window (ifstac.power.measure_window) on synthetic runs, and the
power tables over states (ifstac.power.arc_tables, ifstac.emit.power_groups)."""
import numpy as np
import pytest

from ifstac.power import DOUBLE, DOUBLE_FLOOR, RAIL, Open, Window, arc_tables, measure_window

VDD = 1.2
T_EDGE, RAMP = 1e-9, 0.1e-9
LEAK = 5e-9            # A
AMP, TAU = 2e-4, 0.6e-9


def run(t_end, leak_before=LEAK, leak_after=LEAK, amp=AMP, tau=TAU, tau_i=None, tail=0.0, onset=1e-9,
        step=5e-12):
    """A supply current (negative: drawn) of leak_before, then from the edge leak_after plus an
    event amp*exp(-x/tau_i) and, from `onset` after the edge, a weak-inversion tail tail/x (A*s);
    the output rises with time constant tau."""
    t = np.arange(0.0, t_end, step)
    x = np.clip(t - T_EDGE, 0, None)
    on = t > T_EDGE
    ev = amp * np.exp(-x / (tau_i or tau))
    slow = np.where(x >= onset, tail / np.maximum(x, onset), 0.0)
    i = -(np.where(on, leak_after + ev + slow, leak_before))
    v = np.where(on, VDD * (1 - np.exp(-x / tau)), 0.0)
    return t, i, v


def analytic(amp=AMP, tau=TAU):
    return VDD * amp * tau


def test_window_ends_when_settled_and_holds_the_event_energy():
    t, i, v = run(40e-9, tau_i=TAU / 2)          # the current settles before the output
    w = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, LEAK)
    assert isinstance(w, Window)
    assert w.energy == pytest.approx(analytic(tau=TAU / 2), rel=2e-3)
    assert abs(w.doubled - w.energy) <= max(DOUBLE * abs(w.energy), DOUBLE_FLOOR)
    # the window ends where the output is within RAIL of its rail: doubling it adds e^-9.2
    assert w.t_end == pytest.approx(-TAU * np.log(RAIL), abs=10e-12)


def test_a_run_that_ends_unsettled_or_before_twice_its_window_is_no_answer():
    t, i, v = run(3e-9)              # the output is still moving at the end
    got = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, LEAK)
    assert isinstance(got, Open) and "from its rail" in got.reason
    full = measure_window(*run(40e-9), VDD, True, T_EDGE, RAMP, LEAK)
    t, i, v = run(T_EDGE + 1.5 * full.t_end)      # settled, but not for twice the window
    got = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, LEAK)
    assert isinstance(got, Open) and "twice the window" in got.reason
    assert got.i_end == pytest.approx(-i[-1])
    t, i, v = run(T_EDGE + 2.05 * full.t_end)
    assert isinstance(measure_window(t, i, v, VDD, True, T_EDGE, RAMP, LEAK), Window)


BIG = 2e-6             # A: a state that leaks 400 times more than LEAK


@pytest.mark.parametrize("before,after", [(LEAK, BIG), (BIG, LEAK)], ids=["leaks-more-after", "leaks-less-after"])
def test_the_leakage_subtracted_is_the_state_after_the_event(before, after):
    """The state after the event leaks more, or less, than the one before: with the leakage of
    the state after subtracted the window closes on the event's energy; with the state before's
    the difference times the window grows with each doubling and no window closes."""
    t, i, v = run(60e-9, leak_before=before, leak_after=after)
    got = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, after)
    assert isinstance(got, Window) and got.energy == pytest.approx(analytic(), rel=2e-3)
    assert isinstance(measure_window(t, i, v, VDD, True, T_EDGE, RAMP, before), Open)


SMALL_AMP, TAU_I = 1e-4, 0.05e-9      # an event of 6 fJ, gone long before the output settles (10 fJ: 1% = floor)


@pytest.mark.parametrize("before,after", [(LEAK, 3 * LEAK), (3 * LEAK, LEAK)], ids=["leaks-more-after",
                                                                                  "leaks-less-after"])
@pytest.mark.parametrize("k", [0.99, 1.01])
def test_a_slow_tail_just_under_and_over_the_floor_over_a_doubling(k, before, after):
    """A stack node charging in weak inversion: a supply current tail/x, whose energy over every
    doubling of the time is VDD*tail*ln 2.  Just under DOUBLE_FLOOR the window closes where the
    output settles and holds the event and the tail up to there; just over, every doubling adds
    more than the bar and no window closes, however long the run."""
    tail = k * DOUBLE_FLOOR / (VDD * np.log(2))
    t, i, v = run(80e-9, leak_before=before, leak_after=after, amp=SMALL_AMP, tau_i=TAU_I, tail=tail)
    got = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, after)
    e_event = VDD * SMALL_AMP * TAU_I
    assert DOUBLE * e_event < DOUBLE_FLOOR           # the floor is the bar here
    if k < 1:
        assert isinstance(got, Window)
        assert got.t_end == pytest.approx(-TAU * np.log(RAIL), abs=10e-12)
        onset = 1e-9
        assert got.energy == pytest.approx(e_event + VDD * tail * np.log(got.t_end / onset), rel=2e-3)
    else:
        assert isinstance(got, Open) and "twice the window" in got.reason


def pulse_run(step_from=None, step=0.0, t_end=20e-9, dt=5e-12, burst_at=None, burst=0.0):
    """A rectangular 1 ns pulse of supply current after the edge (its energy all inside the
    window), then from `step_from` on a steady extra current `step`; a 0.1 ns burst of `burst`
    (A) at `burst_at`."""
    t = np.arange(0.0, t_end, dt)
    i = -(1e-6 + np.where((t > T_EDGE) & (t < T_EDGE + 1e-9), 1e-4, 0.0))
    if step_from is not None:
        i = i - np.where(t >= step_from, step, 0.0)
    if burst_at is not None:
        i = i - np.where((t >= burst_at) & (t < burst_at + 0.1e-9), burst, 0.0)
    v = np.where(t > T_EDGE, VDD, 0.0)
    return t, i, v


@pytest.mark.parametrize("k", [0.9, 1.1])
def test_doubling_bar_just_inside_and_past(k):
    w = measure_window(*pulse_run(), VDD, True, T_EDGE, RAMP, 1e-6)
    t1, t2 = T_EDGE + w.t_end, T_EDGE + 2 * w.t_end
    ts = t1 + 20e-12
    extra = k * DOUBLE * abs(w.energy) / (VDD * (t2 - ts))        # moves the doubled energy by k x DOUBLE
    got = measure_window(*pulse_run(ts, extra, t_end=T_EDGE + 2.05 * w.t_end), VDD, True, T_EDGE, RAMP, 1e-6)
    if k < 1:
        assert isinstance(got, Window) and got.t_end == pytest.approx(w.t_end)
    else:                      # the window doubles, and the run ends before twice that: no answer
        assert isinstance(got, Open)


def test_a_burst_after_twice_the_window_moves_the_window_past_it():
    """Every later doubling within the run counts, not only the first: a burst of supply current
    between twice and four times the first window ends the window after it, with its energy."""
    w = measure_window(*pulse_run(t_end=40e-9), VDD, True, T_EDGE, RAMP, 1e-6)
    at = T_EDGE + 3 * w.t_end
    burst = 3 * DOUBLE * abs(w.energy) / (VDD * 0.1e-9)
    got = measure_window(*pulse_run(t_end=40e-9, burst_at=at, burst=burst), VDD, True, T_EDGE, RAMP, 1e-6)
    assert isinstance(got, Window) and got.t_end >= 3 * w.t_end
    assert got.energy == pytest.approx(w.energy * (1 + 3 * DOUBLE), rel=2e-3)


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


def test_a_run_that_never_settles_is_an_error_naming_state_current_and_leakage(kit, typ, tmp_path, monkeypatch):
    """A tail over the floor in every run, however long: after RERUNS longer runs the error names
    the deck, the state, the supply current at the run's end and the leakage compared with; each
    rerun's tail is RERUN_GROWTH times the last."""
    from types import SimpleNamespace
    import ifstac.power as pw
    from ifstac.csm.arcs import find_arcs
    from ifstac.errors import MeasureError
    from ifstac.worst import open_bench
    b = open_bench(kit, typ, "sg13g2_nand2_1")
    arc = {a.name: a for a in find_arcs(b)}["B:Y:rise"]
    tails = []

    def deck(bench, parent, a, v0, s, c, tail):
        tails.append(tail)
        return f"d{len(tails)}", T_EDGE, RAMP

    class Runner:
        def run_all(self, decks, desc=""):
            out = []
            for d in decks:
                t, i, v = run(T_EDGE + 20e-9, amp=SMALL_AMP, tau_i=TAU_I, tail=1.5 * DOUBLE_FLOOR / (VDD * np.log(2)))
                f = tmp_path / f"{d}.txt"
                np.savetxt(f, np.column_stack([t, v, i]), header="time v(y) i(vdut)", comments="")
                out.append(SimpleNamespace(deck=tmp_path / d / "deck.sp", wave=f))
            return out
    monkeypatch.setattr(pw, "power_deck", deck)
    after = SimpleNamespace(current=LEAK, when="A&!B&Y", deck="leak/deck.sp")
    with pytest.raises(MeasureError) as e:
        pw.energies(Runner(), [(b, None, arc, {}, 1e-10, 1e-15, after)])
    msg = str(e.value)
    print(msg)
    assert "d4/deck.sp" in msg and "A&B&!Y" in msg and "A&!B&Y" in msg and "leak/deck.sp" in msg
    assert f"{LEAK:.4g} A" in msg and "supply current at the run's end" in msg
    assert len(tails) == pw.RERUNS + 1 and tails[1] == pytest.approx(pw.RERUN_GROWTH * tails[0])


@pytest.mark.parametrize("k", [0.9, 1.1])
def test_the_bar_is_a_fraction_of_the_cells_own_energy_not_of_the_loads(k):
    """A rising output into a large load: once it is within RAIL of VDD the last 1% of the swing
    still draws C*RAIL*VDD^2, under DOUBLE of the supply energy (which holds C*VDD^2) but many
    times DOUBLE of the cell's own energy.  With the load's share named, the window doubles past
    it and holds the whole charge; a tail of k x DOUBLE of the cell's own energy after the output
    settles is taken (k < 1) or doubled past (k > 1)."""
    c, tau = 0.3e-12, 3e-9                  # 0.3 pF charged with a 3 ns time constant
    e_load = c * VDD ** 2
    own = 20e-15                            # the cell's own energy: a fast 20 fJ pulse at the edge
    t = np.arange(0.0, 200e-9, 10e-12)
    x = np.clip(t - T_EDGE, 0, None)
    on = t > T_EDGE
    i_load = np.where(on, c * VDD / tau * np.exp(-x / tau), 0.0)
    i_own = np.where(on, own / (VDD * 0.05e-9) * np.exp(-x / 0.05e-9), 0.0)
    t_out = -tau * np.log(RAIL)
    tail = np.where(x > 2.2 * t_out, k * DOUBLE * own / (VDD * 2.2 * t_out), 0.0)   # k x DOUBLE over [2.2, 4.4] t_out
    i = -(LEAK + i_load + i_own + np.where(x < 4.4 * t_out, tail, 0.0))
    v = np.where(on, VDD * (1 - np.exp(-x / tau)), 0.0)
    got = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, LEAK, e_load)
    assert isinstance(got, Window)
    assert got.t_end > t_out                # not where the output came within RAIL
    settled = own + e_load + (k * DOUBLE * own if k > 1 else 0.0)
    assert got.energy - e_load == pytest.approx(settled - e_load, rel=0.003)
    # with the bar on the supply energy the window would close at t_out, 4.3 fJ (a fifth) short
    gross = measure_window(t, i, v, VDD, True, T_EDGE, RAMP, LEAK)
    assert gross.t_end == pytest.approx(t_out, abs=20e-12)
    assert (settled - gross.energy) > 0.2 * own
