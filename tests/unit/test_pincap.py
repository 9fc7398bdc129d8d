"""Pin capacitance over every state (`ifstac/pincap.py`): the move tour makes every single input
change between stable states and measures each once; the Liberty entries are the greatest, the
(least, greatest) range and the mean, whichever order the states come in."""
import pytest

from ifstac.errors import MeasureError
from ifstac.pincap import PinCap, liberty_caps, move_tour
from ifstac.worst import State, open_bench


@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"])
def test_the_tour_measures_every_move_once(kit, typ, cell):
    b = open_bench(kit, typ, cell)
    states, parent = b.explore()
    start, events, measured, t_end = move_tour(b, states, parent)
    want = set()
    L = b.logic
    for st in states:
        for i, p in enumerate(L.inputs):
            vec, regs = L.apply(b.vec(st), b.regs(st), p, 1 - st.inputs[i])
            nxt = State(tuple(vec[x] for x in L.inputs), tuple(regs[r] for r in L.regs))
            if all(r is not None for r in regs.values()) and nxt in set(states):
                want.add((st, p, "rise" if st.inputs[i] == 0 else "fall"))
    got = [(st, p, e) for _, p, e, st in measured]
    assert len(got) == len(set(got)) and set(got) == want
    # the events replayed from the start state pass through each measured state at its time
    cur = start
    at = {t: (p, e, st) for t, p, e, st in measured}
    for t, ch in events:
        if t in at:
            p, e, st = at[t]
            assert cur == st and ch == {p: 1 if e == "rise" else 0}
        if len(ch) == 1:
            (p, v), = ch.items()
            vec, regs = L.apply(b.vec(cur), b.regs(cur), p, v)
            cur = State(tuple(vec[x] for x in L.inputs), tuple(regs[r] for r in L.regs))
        else:                                   # a jump to a forced state
            vec = dict(b.vec(cur), **ch)
            cur = next(s for s in states if parent[s][0] is None and b.vec(s) == vec)
    assert t_end > events[-1][0]


def _caps(order):
    xs = [PinCap("A", "rise", "s1", 2.0e-15), PinCap("A", "rise", "s2", 3.5e-15), PinCap("A", "rise", "s3", 2.6e-15),
          PinCap("A", "fall", "s1", 3.9e-15), PinCap("A", "fall", "s2", 2.2e-15), PinCap("B", "rise", "s1", 9e-15),
          PinCap("B", "fall", "s1", 1e-16)]
    return xs if order else xs[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_liberty_entries_greatest_range_and_mean_in_either_order(order):
    lc = liberty_caps(_caps(order), "A")
    assert lc["rise"] == 3.5e-15 and lc["rise_range"] == (2.0e-15, 3.5e-15)
    assert lc["fall"] == 3.9e-15 and lc["fall_range"] == (2.2e-15, 3.9e-15)
    assert lc["capacitance"] == pytest.approx((3.5e-15 + 3.9e-15) / 2)


def test_a_pin_with_an_edge_never_measured_fails():
    with pytest.raises(MeasureError, match="pin A: no fall measured"):
        liberty_caps([PinCap("A", "rise", "s1", 2e-15)], "A")


WRITTEN = {("c1", "A", "rise"): (2.0, 3.5, 3.5), ("c1", "A", "fall"): (2.2, 3.9, 3.9),
           ("c2", "D", "rise"): (1.0, 1.7, 1.7)}
MEASURED = {k: (lo, hi) for k, (lo, hi, _) in WRITTEN.items()}


def test_cap_gate_passes_within_the_bar():
    from ifstac.pincap import cap_misses
    assert cap_misses(WRITTEN, MEASURED) == []
    for f in (0.901, 1.099):
        for term in ("least", "greatest"):
            w = dict(WRITTEN)
            lo, hi, top = w[("c1", "A", "fall")]
            w[("c1", "A", "fall")] = (lo * f, hi, top) if term == "least" else (lo, hi * f, hi * f)
            assert cap_misses(w, MEASURED) == [], (f, term)


@pytest.mark.parametrize("term", ["least", "greatest"])
@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_cap_gate_fails_one_item_just_past_the_bar(term, factor):
    """One pin edge of three, one end, the written value just past 10% above or below."""
    from ifstac.pincap import cap_misses
    w = dict(WRITTEN)
    lo, hi, top = w[("c1", "A", "fall")]
    m = MEASURED[("c1", "A", "fall")]
    w[("c1", "A", "fall")] = (m[0] * factor, hi, top) if term == "least" else (lo, m[1] * factor, m[1] * factor)
    got = cap_misses(w, MEASURED)
    assert len(got) == 1 and got[0].startswith(f"c1:A:fall: written {term}"), got


def test_cap_gate_fails_on_a_missing_pin_a_missing_measurement_and_min_for_max():
    from ifstac.pincap import cap_misses
    w = {k: v for k, v in WRITTEN.items() if k != ("c2", "D", "rise")}
    assert cap_misses(w, MEASURED) == ["c2:D:rise: measured, but no capacitance range written"]
    m = {k: v for k, v in MEASURED.items() if k != ("c1", "A", "rise")}
    assert cap_misses(WRITTEN, m) == ["c1:A:rise: written, but not measured"]
    swapped = {**WRITTEN, ("c1", "A", "rise"): (3.5, 2.0, 2.0)}     # least and greatest change places
    got = cap_misses(swapped, MEASURED)
    assert len(got) == 2 and "least" in got[0] and "greatest" in got[1]
    low_top = {**WRITTEN, ("c1", "A", "rise"): (2.0, 3.5, 2.0)}     # the least written as the capacitance
    assert cap_misses(low_top, MEASURED) == ["c1:A:rise: rise_capacitance 2 is not the range's greatest 3.5"]


@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "sg13g2_sdfbbp_1"])
def test_pin_groups_split_the_moves_and_cover_them_once(kit, typ, cell):
    from ifstac.pincap import MAX_MOVES, pin_groups
    b = open_bench(kit, typ, cell)
    states, parent = b.explore()
    groups = pin_groups(b, states)
    assert [p for g in groups for p in g] == list(b.logic.inputs)
    whole = {(st, p, e) for _, p, e, st in move_tour(b, states, parent)[2]}
    parts = []
    for g in groups:
        got = [(st, p, e) for _, p, e, st in move_tour(b, states, parent, g)[2]]
        assert {p for _, p, _ in got} == set(g)
        assert len(got) <= MAX_MOVES or len(g) == 1
        parts += got
    assert len(parts) == len(set(parts)) and set(parts) == whole
    assert (len(groups) > 1) == (cell == "sg13g2_sdfbbp_1")
