"""The state-dependent leakage map: every stable state of a cell, its static current by `.op`.

Each stable state's `.op` needs the cell's node voltages in that state as a
`.nodeset` (a stored state is one of two DC solutions: without the seed `.op`
finds whichever it likes).  They come from one transient per cell, a *tour*:
from a state the inputs force, single input changes `TSEP` apart walk the cell
through every stable state (the nearest unvisited one next, by breadth-first
search over single changes; where none is reachable, the inputs jump to a
forced state).  Each state's node voltages are measured 0.1 ns before the
change that leaves it, as `worst`'s transition decks do for their state A.
One tour replaces one transient per state: sg13g2_sdfbbp_1's 80 states cost
one deck instead of 80.

`.op` then finds the static point (a transient does not settle the leakage:
after 40 ns it still read twice the `.op` value), and the cell's own supply
current is its leakage.  A state whose outputs are not at a logic level, or
not where the Verilog model puts them, is marked not stable.
"""
from __future__ import annotations

from collections import deque

from .csm.direct import node_vectors, node_voltages
from .decks import render
from .errors import MeasureError
from .sim import Deck, Runner, read_wrdata
from .units import spice
from .worst import T0, TSEP, Bench, State, StaticState, open_bench, static_states

MEAS_AHEAD = 0.1e-9     # a state's node voltages are read this long before the change that leaves it (s)
TOUR_STEP = 20e-12      # .tran step of the tour (s): its voltages only seed the .nodeset, whose .op is exact;
                        # the maps at 20 ps and at worst's 5 ps agree (tests/sim/test_worst.py)


def state_moves(bench: Bench, states: list[State]) -> dict[State, list[tuple[str, int, State]]]:
    """The state graph: from each state, the single input changes (pin, new value, next state)
    that lead to a state of `states`."""
    L = bench.logic
    want = set(states)
    moves: dict[State, list[tuple[str, int, State]]] = {}
    for st in states:
        moves[st] = []
        for i, p in enumerate(L.inputs):
            vec, regs = L.apply(bench.vec(st), bench.regs(st), p, 1 - st.inputs[i])
            if any(r is None for r in regs.values()):
                continue
            nxt = State(tuple(vec[x] for x in L.inputs), tuple(regs[r] for r in L.regs))
            if nxt in want:
                moves[st].append((p, 1 - st.inputs[i], nxt))
    return moves


def shortest_way(moves, src: State, goal) -> list[tuple[str, int, State]] | None:
    """Single changes (pin, value, state reached) from src to the nearest state for which
    goal(state) holds, breadth first ([] where src is one; None: none reachable)."""
    prev = {src: None}
    q = deque([src])
    while q:
        st = q.popleft()
        if goal(st):
            path = []
            while prev[st] is not None:
                p0, pin, v = prev[st]
                path.append((pin, v, st))
                st = p0
            return path[::-1]
        for p, v, nxt in moves[st]:
            if nxt not in prev:
                prev[nxt] = (st, p, v)
                q.append(nxt)
    return None


def tour(bench: Bench, states: list[State], parent) -> tuple[State, list[tuple[float, dict]], list[tuple[State, float]], float]:
    """(start state, events [(t, {pin: v})], visits [(state, t to measure it)], end time): every
    state of `states` visited; times at a shipped corner are scaled by the corner's time scale."""
    L = bench.logic
    want = set(states)
    forced = [s for s in states if parent[s][0] is None]
    cur = forced[0]
    t, tsep = T0 * bench.ts, TSEP * bench.ts
    events, seen = [], {cur}

    moves = state_moves(bench, states)

    def nearest(src: State) -> list[tuple[str, int, State]] | None:
        """Single changes from src to the nearest unvisited state (None: none reachable)."""
        return shortest_way(moves, src, lambda st: st not in seen)

    first, t_meas = cur, {}

    def leave(st: State, t_leave: float) -> None:
        if st not in t_meas:
            t_meas[st] = t_leave - MEAS_AHEAD * bench.ts

    while len(seen) < len(want):
        path = nearest(cur)
        if path is None:              # jump: every input to a forced state's vector at once
            tgt = next((f for f in forced if nearest(f) is not None), None)
            if tgt is None:
                raise MeasureError(f"{bench.cell.name}: the leakage tour cannot reach every stable state")
            path = [(None, {p: v for p, v, old in zip(L.inputs, tgt.inputs, cur.inputs) if v != old}, tgt)]
        for pin, v, st in path:
            leave(cur, t)
            events.append((t, v if pin is None else {pin: v}))
            t += tsep
            cur = st
            seen.add(st)
    leave(cur, t)
    visits = sorted(t_meas.items(), key=lambda kv: kv[1])
    return first, events, visits, t


def tour_deck(bench: Bench, states: list[State], parent) -> tuple[Deck, list[tuple[State, float]]]:
    """The tour as a transient deck on the worst bench (inverter drivers and loads) writing the
    cell's node voltages; and the visits (state, time to read it)."""
    start, events, visits, t_end = tour(bench, states, parent)
    step = TOUR_STEP * bench.ts
    tstop = t_end + 10 * step                 # a step past the last state: no breakpoint at tstop
    name = f"{bench.cell.deck_name}_{bench.corner.name}_tour"
    text = render("transition.sp", title=f"{bench.cell.name} {bench.corner.name}: a tour of its {len(visits)} "
                  f"stable states, one input change every {spice(TSEP * bench.ts)}s",
                  stimulus=bench.stimulus(bench.vec(start), events), step=spice(step), tstop=spice(tstop),
                  measures="", wave="wave.txt", vectors=" ".join(node_vectors(bench)), **bench.common())
    return Deck(name, text, wave="wave.txt"), visits


def tour_voltages(bench: Bench, wave, visits) -> dict[State, dict[str, float]]:
    """Each visited state's node voltages, read from the tour's waveform."""
    w = read_wrdata(wave)
    return {st: node_voltages(bench, w, tm) for st, tm in visits}


def state_voltages(benches: list[Bench], runner: Runner) -> list[dict[State, dict[str, float]]]:
    """The settled node voltages of every stable state of each bench's cell (its tour; all
    tours in one pool): the `.nodeset` of each state's `.op`."""
    work = []
    for b in benches:
        states, parent = b.explore()
        work.append((b, *tour_deck(b, states, parent)))
    res = runner.run_all([d for _, d, _ in work], desc="state tours")
    return [tour_voltages(b, r.wave, visits) for (b, _, visits), r in zip(work, res)]


def leakage_many(kit, corner, cells: list[str], runner: Runner, view=None) -> dict[str, list[StaticState]]:
    """The leakage map of each cell: the tours of all cells in one pool, then every `.op`."""
    benches = [open_bench(kit, corner, c, view) for c in cells]
    volts = state_voltages(benches, runner)
    return {c: static_states(b, b.explore()[0], v, runner) for c, b, v in zip(cells, benches, volts)}
