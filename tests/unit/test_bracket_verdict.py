"""The bracket's verdict (ifstac.check_values.judge) and its choice of the runs at v - d in a
check's other states (undecided), on made-up run outcomes: each state's pass or fail at v + d
and v - d, in both orders of the states, so that taking the least state for the greatest or
skipping a run that decides the verdict fails here."""
import pytest

from ifstac.check_values import CheckEntry, CheckResult, judge, undecided


def _r(above, below, states=None):
    e = CheckEntry("c", "D", "CLK", "setup_rising", "rise", "", 0, 0, 1e-10, 1e-10, 100e-12, 1)
    st = states or [f"s{k}" for k in range(len(above))]
    return CheckResult(e, half=5e-12, above=list(above), below=list(below), states=st)


@pytest.mark.parametrize("above,first,others,ok,turn", [
    # every state enough at v + d; the first fails at v - d: it is the worst, no other run needed
    ([True, True], False, None, True, False),
    # the first passes at v - d: the other state decides; it fails there (the worst): pass
    ([True, True], True, [False], True, True),
    # ...and it passes there too: the value is more than d too large in every state
    ([True, True], True, [True], False, True),
    # a state fails at v + d: too small, whatever v - d gives, and no more runs
    ([True, False], True, None, False, False),
    ([False, True], True, None, False, False),
    ([False, True], False, None, False, False),
    # one state: no other run
    ([True], True, None, False, False),
    ([True], False, None, True, False),
    ([False], False, None, False, False),
])
def test_verdict_and_the_runs_it_turns_on(above, first, others, ok, turn):
    r = _r(above, [first])
    assert undecided(r) is turn
    if turn:
        r.below += others
    judge(r)
    assert r.ok is ok, r.why


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_state_decides_in_either_order(order):
    """Two states, one whose threshold lies below v - d (passes there) and one above it (fails):
    the entry passes whichever comes first; with both passing at v - d it fails as too large."""
    outcomes = [True, False] if order == 0 else [False, True]
    r = _r([True, True], [outcomes[0]])
    assert undecided(r) is outcomes[0]
    if undecided(r):
        r.below.append(outcomes[1])
    judge(r)
    assert r.ok
    r = _r([True, True], [True])
    assert undecided(r)
    r.below.append(True)
    judge(r)
    assert not r.ok and "too large" in r.why


def test_missing_runs_are_no_pass():
    r = _r([True, True], [True])           # the other state's run at v - d not made
    judge(r)
    assert not r.ok and "not run" in r.why
    r = _r([True], [])                     # no run at v - d at all
    judge(r)
    assert not r.ok and "not every run" in r.why
    r = _r([True, True], [False])
    r.above = [True]                       # a run at v + d missing
    judge(r)
    assert not r.ok and "not every run" in r.why
