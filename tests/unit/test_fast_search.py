"""The check search emit runs (constraint.Search, fast) against the plain bisection, on a
synthetic check whose pushout grows like a metastable flop's as x nears the failing edge:
the same answer within TOL, a failing run below it, and fewer runs."""
import math

import pytest

from ifstac.constraint import PUSHOUT, TOL, Search, start_search


class FakeCheck:
    def __init__(self, kind):
        self.kind, self.name = kind, f"{kind}:D:rise:CLK"


class FakeBench:
    """x_fail: below it the output is not captured (None); above, delay = ref + tau*ln(T/(x-x_fail))."""
    ts, fp = 1.0, 30e-12

    def __init__(self, x_fail, tau=15e-12, ref=180e-12, kind="setup", glitch=False):
        self.c, self.x_fail, self.tau, self.ref0, self.g = FakeCheck(kind), x_fail, tau, ref, glitch

    def span(self):
        return 674e-12

    def expected(self):
        return 0, 1, None if self.g else "related"

    def delay(self, x):
        if x <= self.x_fail:
            return None
        if self.g:
            return 0.0
        return self.ref0 + max(0.0, self.tau * math.log(300e-12 / (x - self.x_fail)))


def run(s: Search, cb: FakeBench) -> tuple[float, list]:
    xs = []
    while s.stage != "done":
        x = s.next_x()
        xs.append(x)
        s.feed(x, cb.delay(x), "fake.sp")
        assert len(xs) < 60
    return s.value, xs


@pytest.mark.parametrize("x_fail,kind,glitch", [(95e-12, "setup", False), (-60e-12, "hold", False),
                                                (40e-12, "mpw", False), (-101.7e-12, "removal", True),
                                                (3e-12, "setup", False), (-300e-12, "hold", False)])
def test_fast_search_same_answer_fewer_runs(x_fail, kind, glitch):
    cb = FakeBench(x_fail, kind=kind, glitch=glitch)
    plain, xp = run(start_search(cb), cb)
    fast, xf = run(start_search(cb, fast=True), cb)
    assert abs(fast - plain) <= TOL
    # the answer passes, and a run less than TOL below it fails
    assert cb.delay(fast) is not None and (glitch or cb.delay(fast) <= (1 + PUSHOUT) * cb.ref0 * 1.0000001)
    below = [x for x in xf if fast - TOL <= x < fast]
    assert below and all(cb.delay(x) is None or (not glitch and cb.delay(x) > (1 + PUSHOUT) * cb.delay(cb.span()))
                         for x in below)
    assert len(xf) <= len(xp)
    if not glitch:
        assert len(xf) <= len(xp) - 2          # interpolation on the pushout pays


def test_fast_search_runs_its_failing_end_when_the_answer_is_there():
    """An answer within TOL of the opening failing end: that end is run before the search ends."""
    cb = FakeBench(-674e-12 + 0.3e-12, kind="hold", tau=0.01e-12)
    s = start_search(cb, fast=True)
    v, xs = run(s, cb)
    assert -674e-12 in xs and s.lo_known
