"""The leakage tour (ifstac.leakage): one walk through every stable state of a cell, by the
kit's Verilog model alone (no ngspice)."""
import pytest

from ifstac.emit_cmd import EMIT_CELLS
from ifstac.leakage import MEAS_AHEAD, tour
from ifstac.worst import TSEP, open_bench


@pytest.mark.parametrize("cell", EMIT_CELLS)
def test_tour_visits_every_state_once_by_model(kit, typ, cell):
    b = open_bench(kit, typ, cell)
    states, parent = b.explore()
    start, events, visits, t_end = tour(b, states, parent)
    assert len(visits) == len(states) and {st for st, _ in visits} == set(states)   # each state read once
    # replay the events on the model: the state read at each time is the state the cell is in then
    L = b.logic
    vec, regs = b.vec(start), b.regs(start)
    at = {}
    times = [t for t, _ in events] + [t_end]
    at[times[0]] = (tuple(vec[p] for p in L.inputs), tuple(regs[r] for r in L.regs))
    for (t, change), t_next in zip(events, times[1:]):
        for p, v in change.items():
            vec, regs = L.apply(vec, regs, p, v) if len(change) == 1 else (dict(vec, **change), regs)
        if len(change) > 1:                       # a jump: to a state the inputs force
            regs = L.determined(vec)
        at[t_next] = (tuple(vec[p] for p in L.inputs), tuple(regs[r] for r in L.regs))
    for st, tm in visits:
        leave = tm + MEAS_AHEAD * b.ts
        assert leave in at and at[leave] == (st.inputs, st.regs)
        assert any(abs(leave - t - TSEP * b.ts) < 1e-15 for t in times[:-1]) or leave == times[0]
    # one deck, no longer than the per-state decks' walks from a forced state (each followed by
    # one more change: worst's state A, then B) put end to end
    walks = sum(len(b.path_to(s, parent)[1]) + 1 for s in states)
    assert len(events) < walks
    if cell == "sg13g2_sdfbbp_1":
        assert len(states) == 80 and len(events) < 0.8 * walks
