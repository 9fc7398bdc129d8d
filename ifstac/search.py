"""The bisections behind the timing checks (ifstac.constraint): one search per check and
point, stepped in lock step with every other search so that each round's decks share the pool.

A search holds a failing x (`lo`) and a passing x (`hi`) and ends when they are less than TOL
apart; its value is the passing end.  A run passes when the output ends where the wanted
outcome puts it and, where that outcome switches it, no more than PUSHOUT later than in the
reference run (edges far apart); where it switches nothing, when the output holds (the bench
judges the glitch).  The bench (`constraint.CheckBench`, or a CSM's) makes the decks and
judges each run's outcome: its delay, or None for a wrong outcome.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Any

from .errors import MeasureError

PUSHOUT = 0.10          # allowed CLK->Q pushout over the reference (fraction)
TOL = 1e-12             # bisection stops when the bracket is this narrow (s)


@dataclass
class Search:
    """A bisection in progress.

    fast: the search `emit` runs.  (1) The failing end is taken on trust until the bracket is
    down to TOL with its failing end never run (then it is run, as the plain search runs it
    first); the plain search's second run, at the far end, is almost never the answer.  (2)
    Where the pushout is known on both ends of the bracket (or on the two passing runs nearest
    the failing side, each between 1% and PUSHOUT), the next x is where the log of the pushout,
    taken as linear in x, reaches PUSHOUT (within the bracket, 5% in from its ends); else, and
    once the bracket is below 4 TOL, the midpoint.  (3) A state that takes over the lead in
    the worst-state search (it fails at the old leader's value) steps up from there by 4, 16,
    64 ... TOL until it passes.  The result is the same: the smallest
    passing x, with a failing x less than TOL below it.  The check models' training bisections
    and the CSM's own keep the plain search (their runs are their training data)."""
    cb: Any                        # the check's bench: constraint.CheckBench or a CSM's
    lo: float                      # failing x
    hi: float                      # passing x
    ref: float | None = None       # reference delay (at the passing end)
    glitch: bool = False
    runs: int = 0
    stage: str = "ref"             # ref -> lo -> bisect -> done
    value: float | None = None
    lo_tries: int = 0
    fast: bool = False
    lo_known: bool = False         # lo has been run and failed (fast: it may stand untried)
    pushout: dict = field(default_factory=dict)    # x -> delay / ref - 1 of every run with a delay (fast)
    moved: list = field(default_factory=list)      # which end each bisection run moved: 'lo' | 'hi'
    grow: float | None = None      # fast: step above lo while the answer is likely just above it

    def next_x(self) -> float | None:
        if self.stage == "ref":
            return self.hi
        if self.stage == "lo":
            return self.lo
        if self.stage == "bisect":
            if self.fast and not self.lo_known and self.hi - self.lo <= TOL * self.cb.ts:
                return self.lo                      # the opening failing end, never run: run it now
            return self._fast_x() if self.fast else 0.5 * (self.lo + self.hi)
        return None

    def _fast_x(self) -> float:
        lo, hi = self.lo, self.hi
        w = hi - lo
        mid = 0.5 * (lo + hi)
        if self.grow is not None and self.lo + self.grow < mid:
            return self.lo + self.grow
        if self.glitch or w <= 4 * TOL * self.cb.ts:
            return mid
        est = None
        ph, pl = self.pushout.get(hi), self.pushout.get(lo) if self.lo_known else None
        if ph is not None and pl is not None and ph > 0.002 and pl > PUSHOUT:
            est = hi + (math.log(PUSHOUT) - math.log(ph)) * (lo - hi) / (math.log(pl) - math.log(ph))
        else:
            near = sorted((x, p) for x, p in self.pushout.items() if 0.01 < p <= PUSHOUT and x >= hi)[:2]
            if len(near) == 2 and near[0][1] > near[1][1]:
                (x1, p1), (x2, p2) = near
                est = x1 + (math.log(PUSHOUT) - math.log(p1)) * (x2 - x1) / (math.log(p2) - math.log(p1))
        if est is None or not math.isfinite(est):
            return mid
        # the end that stayed put twice: aim just past the estimate, to its side, so that the
        # next run can close the bracket (interpolation alone creeps up on a fixed end)
        if self.moved[-2:] == ["hi", "hi"]:
            est -= 0.5 * TOL * self.cb.ts
        elif self.moved[-2:] == ["lo", "lo"]:
            est += 0.5 * TOL * self.cb.ts
        return min(max(est, lo + 0.05 * w), hi - 0.05 * w)

    def passes(self, delay: float | None) -> bool:
        if delay is None:
            return False
        return self.glitch or delay <= (1 + PUSHOUT) * self.ref

    def feed(self, x: float, delay: float | None, deck: str):
        self.runs += 1
        if self.fast and self.ref and delay is not None and not self.glitch:
            self.pushout[x] = delay / self.ref - 1
        if self.stage == "ref":
            if delay is None:
                raise MeasureError(f"{deck}: the reference run (edges {x:.3g} s apart) does not give "
                                   f"the expected outcome of {self.cb.c.name}")
            self.ref = delay
            self.glitch = self.cb.expected()[2] is None
            self.stage = "bisect" if self.fast else "lo"
            if self.fast and not self.glitch:
                self.pushout[x] = 0.0
        elif self.stage == "lo" or (self.fast and x == self.lo and not self.lo_known):
            if self.passes(delay):
                self.hi = x
                self.lo_tries += 1
                if self.cb.c.kind == "mpw" or self.lo_tries > 3:
                    if self.cb.c.kind == "mpw" and x <= 0:
                        raise MeasureError(f"{deck}: {self.cb.c.name} passes with no pulse")
                    raise MeasureError(f"{deck}: {self.cb.c.name} still passes at x={x:.3g} s; no failing bound")
                self.lo = 2 * x if x < 0 else -self.cb.span()
            else:
                self.lo_known = True
                self.stage = "bisect"
        else:
            if self.passes(delay):
                self.hi = x
            else:
                self.lo = x
                self.lo_known = True
            self.moved.append("hi" if self.hi == x else "lo")
            if self.grow is not None:
                self.grow = None if self.hi == x else 4 * self.grow
        if self.stage == "bisect" and self.hi - self.lo <= TOL * self.cb.ts and (self.lo_known or not self.fast):
            self.stage, self.value = "done", self.hi


def start_search(cb, fast: bool = False) -> Search:
    if cb.c.kind == "mpw":
        return Search(cb, lo=2e-12 * cb.ts, hi=cb.span() + 2 * cb.fp, fast=fast)
    return Search(cb, lo=-cb.span(), hi=cb.span(), fast=fast)


def run_searches(searches: list[Search], runner, desc: str = "constraints") -> list[float]:
    """Step every search in lock step, one deck each per round, all rounds in the pool."""
    while True:
        live = [(s, s.next_x()) for s in searches if s.stage != "done"]
        if not live:
            return [s.value for s in searches]
        decks = [s.cb.deck(x) for s, x in live]
        results = runner.run_all([d for d, _ in decks], desc=f"{desc} ({len(live)} searches)")
        for (s, x), (dk, info), res in zip(live, decks, results):
            s.feed(x, s.cb.outcome(res.wave, info), str(res.deck))


def run_worst_searches(groups: list[list[Search]], runner, desc: str = "constraint states") -> list[tuple[int, float]]:
    """For each group (one check in each of its candidate states, at one point): the state
    with the largest value and that value, without a full bisection per state.

    Every state runs its reference (its own far-apart delay).  The first state, in
    candidate order, is the leader: it is bisected as a single search is.  Then every other
    state runs once at the leader's value H: one that passes has a value of at most H (the
    checks are taken as monotone in x, as the bisection does) and is out; the first that
    fails is worse, becomes the leader with H as its failing bound, and is bisected in turn;
    the others that failed are run again at its value.  The result is what the largest of
    the single bisections gives (to TOL), for about two runs per state plus one bisection."""
    gs = []
    for g in groups:
        gs.append({"leader": 0, "pending": [], "done": False})
    while True:
        work = []                 # (group index, state index, x, kind)
        for k, (g, st) in enumerate(zip(groups, gs)):
            if st["done"]:
                continue
            refs = [i for i, s in enumerate(g) if s.stage == "ref"]
            if refs:
                work += [(k, i, g[i].next_x(), "search") for i in refs]
                continue
            lead = g[st["leader"]]
            if lead.stage != "done":
                work.append((k, st["leader"], lead.next_x(), "search"))
                continue
            if not st["pending"]:
                st["pending"] = [i for i in range(len(g)) if i != st["leader"] and g[i].stage != "out"]
            work += [(k, i, lead.value, "verify") for i in st["pending"]]
        if not work:
            return [(st["leader"], g[st["leader"]].value) for g, st in zip(groups, gs)]
        decks = [groups[k][i].cb.deck(x) for k, i, x, _ in work]
        results = runner.run_all([d for d, _ in decks], desc=f"{desc} ({len(work)} runs)")
        failed: dict[int, list[int]] = {}
        for (k, i, x, kind), (dk, info), res in zip(work, decks, results):
            s = groups[k][i]
            delay = s.cb.outcome(res.wave, info)
            if kind == "search":
                s.feed(x, delay, str(res.deck))
                if s.stage in ("lo", "bisect") and s.runs == 1 and i != gs[k]["leader"]:
                    s.stage = "wait"          # a follower needs no failing bound of its own
            else:
                s.runs += 1
                if s.fast and s.ref and delay is not None and not s.glitch:
                    s.pushout[x] = delay / s.ref - 1
                if s.passes(delay):
                    s.stage = "out"
                else:
                    failed.setdefault(k, []).append(i)
        for k, st in enumerate(gs):
            if st["done"] or any(kind == "search" and kk == k for kk, _, _, kind in work):
                continue
            g = groups[k]
            f = failed.get(k, [])
            if not f:
                st["done"] = True
                continue
            old = g[st["leader"]]
            old.stage = "out"
            new = f[0]
            s = g[new]
            s.lo, s.stage, s.lo_known = old.value, "bisect", True       # fails at the old leader's value
            if s.fast:               # ... and its own value is most often a few ps above it
                s.grow = 4 * TOL * s.cb.ts
            if s.hi - s.lo <= TOL * s.cb.ts:
                s.stage, s.value = "done", s.hi
            st["leader"], st["pending"] = new, [i for i in f[1:]]
