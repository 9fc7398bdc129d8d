"""Timing checks by bisection: the value found is where the stated criterion flips."""
import pytest

from ifstac.constraint import PUSHOUT, TOL, CheckBench, candidate_checks, run_searches, start_search
from ifstac.worst import open_bench

SLEW = 60e-12


@pytest.fixture(scope="module")
def setup_d(kit, typ, runner):
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    c = candidate_checks(b, states)[("setup", "D", "rise")][0]
    cb = CheckBench(b, c, SLEW, SLEW, parent)
    s = start_search(cb)
    (v,) = run_searches([s], runner)
    return b, cb, s, v


def _delay(cb, runner, x):
    deck, info = cb.deck(x)
    (res,) = runner.run_all([deck])
    return cb.outcome(res.wave, info)


def test_setup_is_where_pushout_crosses_the_criterion(setup_d, runner):
    b, cb, s, v = setup_d
    assert 20e-12 < v < 300e-12                       # a DFF's setup at 60 ps slews
    assert 100e-12 < s.ref < 400e-12                  # the CLK->Q reference
    ok = _delay(cb, runner, v)
    assert ok is not None and ok <= (1 + PUSHOUT) * s.ref
    bad = _delay(cb, runner, v - 2 * TOL)             # just short of it: more pushout, or no capture
    assert bad is None or bad > (1 + PUSHOUT) * s.ref
    far = _delay(cb, runner, v + 40e-12)              # more setup: less pushout than at the limit
    assert far < ok


def test_started_from_its_snapshot_the_same_value(kit, typ, runner, setup_d):
    """A check deck that starts in its state by .ic (the snapshot of the walk into it, run once:
    what `emit` does) finds the value of the walked decks, within the bisection's TOL."""
    from ifstac.constraint import snapshots
    b, cb, s, v = setup_d
    (snap,) = snapshots([b], [{cb.c.state}], runner)
    assert set(snap[cb.c.state]) == set(b.cell.internal_nets) | set(b.logic.outputs)
    fast = CheckBench(b, cb.c, SLEW, SLEW, None, ic=snap[cb.c.state])
    assert fast.events == [] and fast.t_ready < cb.t_ready
    assert ".ic " in fast.deck(v)[0].text and ".ic " not in cb.deck(v)[0].text
    (fv,) = run_searches([start_search(fast)], runner)
    assert abs(fv - v) <= TOL


def test_hold_and_setup_make_a_positive_window(kit, typ, runner, setup_d):
    b, cb, s, v = setup_d
    states, parent = b.explore()
    h = candidate_checks(b, states)[("hold", "D", "fall")][0]
    (hv,) = run_searches([start_search(CheckBench(b, h, SLEW, SLEW, parent))], runner)
    assert -200e-12 < hv < 100e-12
    assert v + hv > 0                                 # data must be stable for some time around the edge


def test_worst_state_search_is_the_largest_single_bisection(kit, typ, runner):
    """The one bisection on the maximum over a check's candidate states finds the largest of
    the single bisections (to TOL) and a state whose own value is that largest."""
    from ifstac.constraint import run_worst_searches
    from ifstac.sim import side_by_side
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    cands = candidate_checks(b, states)[("mpw", "RESET_B", "fall")]
    assert len(cands) >= 2
    # side by side through the one runner (the two share their first decks: each runs once)
    singles, ((w, v),) = side_by_side(
        lambda: run_searches([start_search(CheckBench(b, c, SLEW, SLEW, parent)) for c in cands], runner),
        lambda: run_worst_searches([[start_search(CheckBench(b, c, SLEW, SLEW, parent)) for c in cands]], runner))
    assert abs(v - max(singles)) <= TOL + 1e-15
    assert abs(singles[w] - max(singles)) <= TOL + 1e-15
