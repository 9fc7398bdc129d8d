"""Arcs in every state: the states an arc exists in, their groups, conditions, and the
default group as the greatest over them (ifstac.csm.states, ifstac.emit.timing_groups)."""
import numpy as np
import pytest

from ifstac.csm.states import (STATE_FLOOR, STATE_TOL, _cubes, arc_states, condition, greatest, group_states,
                               in_state)


@pytest.fixture(scope="module")
def dfrbp(kit, typ):
    from ifstac.worst import open_bench
    from ifstac.csm.arcs import find_arcs
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, _ = b.explore()
    return b, states, {a.name: a for a in find_arcs(b, states)}


def test_arc_states_dfrbp_reset(dfrbp):
    b, states, arcs = dfrbp
    a = arcs["RESET_B:Q:fall"]
    sts = arc_states(b, a, states)
    assert sts[0] == a.state                       # its own (quietest) state leads
    got = {(b.vec(s)["CLK"], b.vec(s)["D"]) for s in sts}
    assert got == {(0, 0), (0, 1), (1, 0), (1, 1)}   # CLK and D at either level, Q high
    assert all(b.expected_outputs(s)["Q"] == 1 and b.vec(s)["RESET_B"] == 1 for s in sts)
    assert arc_states(b, arcs["CLK:Q:rise"], states) == [arcs["CLK:Q:rise"].state]


def _vals(*rows):
    return [np.array(r, float) * 1e-12 for r in rows]


def test_groups_lead_by_slowest_in_either_order():
    own = [100, 20, 200, 40]
    fast = [101, 20.1, 201, 40.2]        # within 2% of own: one group
    slow = [130, 25, 260, 50]            # 30% slower
    slower = [131, 25.2, 262, 50.5]      # within 2% of slow, and slower: it leads that group
    for order in ([own, fast, slow, slower], [own, slower, slow, fast]):
        g = group_states(_vals(*order))
        reps = [order[k[0]] for k in g]
        assert reps == [own, slower]
        assert sorted(len(x) for x in g) == [2, 2]


def test_groups_split_just_past_the_tolerance():
    base = np.array([100e-12, 50e-12])
    # the tolerance is relative to the larger of the two values
    inside = base / (1 - STATE_TOL * 0.99)
    past = base.copy()
    past[1] /= 1 - STATE_TOL * 1.01          # one value just past it: its own group
    assert len(group_states([base, inside])) == 1
    assert len(group_states([base, past])) == 2
    below = base.copy()
    below[0] *= 1 - STATE_TOL * 1.05         # faster by just past the tolerance: its own group too
    assert len(group_states([base, below])) == 2
    tiny = np.array([10e-12, 10e-12])
    assert len(group_states([tiny, tiny + 0.9 * STATE_FLOOR])) == 1
    assert len(group_states([tiny, tiny + 1.1 * STATE_FLOOR])) == 2


def test_greatest_in_both_orders():
    a = np.array([[1.0, 5.0], [3.0, 2.0]])
    b = np.array([[2.0, 4.0], [1.0, 6.0]])
    want = np.array([[2.0, 5.0], [3.0, 6.0]])
    assert np.array_equal(greatest([a, b]), want)
    assert np.array_equal(greatest([b, a]), want)
    assert not np.array_equal(greatest([a, b]), np.minimum(a, b))


def test_cover_needs_an_or():
    # on: 00 and 11, off: 01 and 10 (xor): two terms
    cover = _cubes(2, {(0, 0), (1, 1)}, {(0, 1), (1, 0)})
    assert sorted(cover) == [(0, 0), (1, 1)]
    # don't cares widen a cube: on 00, off 11 -> one literal
    assert len(_cubes(2, {(0, 0)}, {(1, 1)})[0]) == 2
    assert sum(x is not None for x in _cubes(2, {(0, 0)}, {(1, 1)})[0]) == 1


def test_condition_of_reset_groups(dfrbp):
    b, states, arcs = dfrbp
    sts = arc_states(b, arcs["RESET_B:Q:fall"], states)
    hi = [s for s in sts if b.vec(s)["CLK"] == 1]
    lo = [s for s in sts if b.vec(s)["CLK"] == 0]
    assert condition(b, "RESET_B", hi, lo) == ("CLK", "CLK == 1'b1")
    assert condition(b, "RESET_B", lo, hi) == ("!CLK", "CLK == 1'b0")
    one = [s for s in sts if b.vec(s)["CLK"] == 1 and b.vec(s)["D"] == 1]
    rest = [s for s in sts if s not in one]
    w, sdf = condition(b, "RESET_B", rest, one)
    assert w == "(!CLK) | (!D)" and sdf == "(CLK == 1'b0) || (D == 1'b0)"


def test_condition_none_when_states_share_every_pin(dfrbp):
    b, states, _ = dfrbp
    s = states[0]
    assert condition(b, "RESET_B", [s], [s]) is None


def _table(g) -> np.ndarray:
    """A written (not parsed) table group's values."""
    return np.array([[float(x) for x in v.strip('"').split(",")] for v in g.get_attr("values").values])


def _arc_model(pin, out, edge, when=""):
    from ifstac.csm.extract import ArcModel
    return ArcModel("c", "typ", pin, out, edge, "fall", "clear", 1.2, {}, "x", [], None, [], 0.0, {}, {}, [],
                    when=when)


def test_default_timing_group_is_the_greatest_in_both_orders():
    from ifstac.csm.model import CellModel
    from ifstac.emit import timing_groups
    own, other = _arc_model("R", "Q", "fall", "!CLK"), _arc_model("R", "Q", "fall", "CLK")
    d1, s1 = np.array([[1.0, 4.0], [2.0, 3.0]]), np.array([[0.1, 0.5], [0.2, 0.3]])
    d2, s2 = np.array([[1.5, 3.0], [2.5, 2.0]]), np.array([[0.2, 0.4], [0.1, 0.6]])
    tables = {id(own): (d1, s1), id(other): (d2, s2)}
    for arcs, states in (([own], [other]), ([other], [own])):
        m = CellModel("c", {}, {}, "", "", [], arcs, states)
        groups = timing_groups(m, arcs, ("R", "clear"), "positive_unate", tables, [0.1, 0.2], [1.0, 2.0])
        assert len(groups) == 3 and groups[0].get("when") is None
        got = {g.kind: _table(g) for g in groups[0].groups}
        assert np.allclose(got["cell_fall"], np.maximum(d1, d2))
        assert np.allclose(got["fall_transition"], np.maximum(s1, s2))
        whens = {g.get("when").strip('"'): _table(g.find_group("cell_fall"))
                 for g in groups[1:]}
        assert np.allclose(whens["!CLK"], d1) and np.allclose(whens["CLK"], d2)
        assert all(g.get("sdf_cond") is not None for g in groups[1:])


def test_one_group_writes_no_when():
    from ifstac.csm.model import CellModel
    from ifstac.emit import timing_groups
    own = _arc_model("R", "Q", "fall")
    m = CellModel("c", {}, {}, "", "", [], [own], [])
    d = np.array([[1.0, 2.0], [3.0, 4.0]])
    groups = timing_groups(m, [own], ("R", "clear"), "positive_unate", {id(own): (d, d)}, [0.1, 0.2], [1.0, 2.0])
    assert len(groups) == 1 and groups[0].get("when") is None


def test_groups_without_conditions_still_take_the_greatest():
    from ifstac.csm.model import CellModel
    from ifstac.emit import timing_groups
    own, other = _arc_model("R", "Q", "fall"), _arc_model("R", "Q", "fall")
    d1, d2 = np.array([[1.0, 4.0], [2.0, 3.0]]), np.array([[1.5, 3.0], [2.5, 2.0]])
    m = CellModel("c", {}, {}, "", "", [], [own], [other])
    groups = timing_groups(m, [own], ("R", "clear"), "positive_unate", {id(own): (d1, d1), id(other): (d2, d2)},
                           [0.1, 0.2], [1.0, 2.0])
    assert len(groups) == 1
    assert np.allclose(_table(groups[0].find_group("cell_fall")), np.maximum(d1, d2))


def test_in_state_keeps_the_arc(dfrbp):
    b, states, arcs = dfrbp
    a = arcs["RESET_B:Q:fall"]
    for st in arc_states(b, a, states):
        x = in_state(b, a, st)
        assert (x.pin, x.output, x.edge, x.pin_edge, x.timing_type) == (a.pin, a.output, a.edge, a.pin_edge,
                                                                        a.timing_type)
        assert x.state == st


@pytest.fixture(scope="module")
def mux2(kit, typ):
    from ifstac.worst import open_bench
    from ifstac.csm.arcs import find_arcs
    b = open_bench(kit, typ, "sg13g2_mux2_1")
    states, _ = b.explore()
    return b, states, {a.name: a for a in find_arcs(b, states)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_non_unate_arc_exists_from_both_input_edges(mux2, edge):
    """sg13g2_mux2_1 S -> X rises (falls) from S rising with A0 = 0, A1 = 1 (A0 = 1, A1 = 0) and
    from S falling with the data inputs the other way: both states, each with its own pin edge."""
    b, states, arcs = mux2
    a = arcs[f"S:X:{edge}"]
    sts = [in_state(b, a, st) for st in arc_states(b, a, states)]
    got = {(x.pin_edge, b.vec(x.state)["A0"], b.vec(x.state)["A1"]) for x in sts}
    follow = ("rise", 0, 1) if edge == "rise" else ("fall", 0, 1)
    oppose = ("fall", 1, 0) if edge == "rise" else ("rise", 1, 0)
    assert got == {follow, oppose}
    assert sts[0].pin_edge == a.pin_edge and sts[0].state == a.state
    # a data input's arc stays unate: one pin edge
    assert {in_state(b, arcs[f"A0:X:{edge}"], st).pin_edge
            for st in arc_states(b, arcs[f"A0:X:{edge}"], states)} == {edge}


def test_edge_triggered_arc_keeps_its_pin_edge(dfrbp):
    b, states, arcs = dfrbp
    for name in ("CLK:Q:rise", "CLK:Q:fall", "RESET_B:Q:fall", "RESET_B:Q_N:rise"):
        a = arcs[name]
        assert {in_state(b, a, st).pin_edge for st in arc_states(b, a, states)} == {a.pin_edge}


def test_condition_of_mux_select_is_the_whole_sensitising_setting(mux2):
    b, states, arcs = mux2
    for edge in ("rise", "fall"):
        a = arcs[f"S:X:{edge}"]
        sts = arc_states(b, a, states)
        fol = [s for s in sts if b.vec(s)["A1"] == 1]
        opp = [s for s in sts if b.vec(s)["A1"] == 0]
        assert condition(b, "S", fol, opp) == ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1")
        assert condition(b, "S", opp, fol) == ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0")


def test_groups_never_mix_input_edges():
    same = _vals([100, 20], [100, 20])
    assert len(group_states(same)) == 1
    assert len(group_states(same, kinds=["rise", "rise"])) == 1
    assert group_states(same, kinds=["rise", "fall"]) == [[0], [1]]
    # the slowest leads: a slower state of the second kind leads its group, the other joins it
    three = _vals([100, 20], [100, 20], [100.5, 20.1], [130, 25])
    assert group_states(three, kinds=["rise", "fall", "fall", "rise"]) == [[0], [3], [2, 1]]


def _mux_model(out_edge, pin_edge, when, sdf):
    from ifstac.csm.extract import ArcModel
    return ArcModel("c", "typ", "S", "X", out_edge, pin_edge, "combinational", 1.2, {}, "x", [], None, [], 0.0, {},
                    {}, [], when=when, sdf_cond=sdf)


def test_non_unate_groups_merge_by_condition_in_either_order():
    """The default group non_unate with each entry the greatest of the four tables of its edge;
    one group per `when`, holding both edges, positive_unate where the output follows the pin
    and negative_unate where it opposes it; in either order of the state groups."""
    from ifstac.csm.model import CellModel
    from ifstac.emit import timing_groups
    F, O = ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1"), ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0")
    rf, ro = _mux_model("rise", "rise", *F), _mux_model("rise", "fall", *O)
    ff, fo = _mux_model("fall", "fall", *F), _mux_model("fall", "rise", *O)
    t = {id(rf): (np.array([[1.0, 4.0], [2.0, 3.0]]), np.array([[0.1, 0.5], [0.2, 0.3]])),
         id(ro): (np.array([[1.5, 3.0], [2.5, 2.0]]), np.array([[0.2, 0.4], [0.1, 0.6]])),
         id(ff): (np.array([[5.0, 1.0], [1.0, 7.0]]), np.array([[0.3, 0.1], [0.7, 0.2]])),
         id(fo): (np.array([[4.0, 2.0], [3.0, 6.0]]), np.array([[0.4, 0.2], [0.5, 0.1]]))}
    for arcs, others in (([rf, ff], [ro, fo]), ([ro, fo], [rf, ff]), ([rf, fo], [ro, ff])):
        m = CellModel("c", {}, {}, "", "", [], arcs, others)
        groups = timing_groups(m, arcs, ("S", "combinational"), "non_unate", t, [0.1, 0.2], [1.0, 2.0])
        assert len(groups) == 3
        d = groups[0]
        assert d.get("when") is None and d.get("timing_sense") == "non_unate"
        got = {g.kind: _table(g) for g in d.groups}
        assert np.allclose(got["cell_rise"], np.maximum(t[id(rf)][0], t[id(ro)][0]))
        assert np.allclose(got["rise_transition"], np.maximum(t[id(rf)][1], t[id(ro)][1]))
        assert np.allclose(got["cell_fall"], np.maximum(t[id(ff)][0], t[id(fo)][0]))
        assert np.allclose(got["fall_transition"], np.maximum(t[id(ff)][1], t[id(fo)][1]))
        assert not np.allclose(got["cell_rise"], np.minimum(t[id(rf)][0], t[id(ro)][0]))
        by = {g.get("when").strip('"'): g for g in groups[1:]}
        assert set(by) == {F[0], O[0]}
        assert by[F[0]].get("timing_sense") == "positive_unate" and by[O[0]].get("timing_sense") == "negative_unate"
        assert by[F[0]].get("sdf_cond").strip('"') == F[1] and by[O[0]].get("sdf_cond").strip('"') == O[1]
        for w, r, f in ((F[0], rf, ff), (O[0], ro, fo)):
            tabs = {g.kind: _table(g) for g in by[w].groups}
            assert set(tabs) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}
            assert np.allclose(tabs["cell_rise"], t[id(r)][0]) and np.allclose(tabs["cell_fall"], t[id(f)][0])
            assert np.allclose(tabs["rise_transition"], t[id(r)][1])
            assert np.allclose(tabs["fall_transition"], t[id(f)][1])


def test_default_point_is_set_against_the_greatest_group_in_either_order():
    """The per-arc check of a default group (ifstac.compare.default_points): its SPICE reference
    is the greatest of the groups' runs at the transition set for each input edge, whichever
    order the groups come in; a Liberty value just past the bar below it fails, just inside
    passes; an input edge OpenSTA does not time is read from the line it has."""
    from ifstac.compare import BAR, ArcResult, default_points
    from ifstac.measure import ArcTiming
    tu, cu, pair, ld = 1e-9, 1e-12, (0.1, 0.3), 0.02

    def run(d_rise_tr, d_fall_tr):
        # ArcTiming at the rise pair's transition (0.1 ns) and at the fall one's (0.3 ns)
        return {(pair[0] * tu, ld * cu): ArcTiming(d_rise_tr, 2 * d_rise_tr, 0.0, 0.0),
                (pair[1] * tu, ld * cu): ArcTiming(d_fall_tr, 2 * d_fall_tr, 0.0, 0.0)}
    a, b = run(100e-12, 150e-12), run(125e-12, 120e-12)       # each group the slower at one transition
    want = {"rise": 125e-12, "fall": 150e-12}
    for runs in ([a, b], [b, a]):
        for k, verdict in ((1 - BAR * 0.99, "pass"), (1 - BAR * 1.01, "fail"), (1 + BAR * 1.01, "fail")):
            got = {e: (want[e] * k / tu, 2 * want[e] / tu) for e in ("rise", "fall")}
            r = ArcResult("c", "S", "X", "rise", "rise/fall")
            r.points = default_points(runs, ["rise", "fall"], got, pair, ld, tu, cu)
            assert [p.spice_delay for p in r.points] == [want["rise"], want["fall"]]
            assert r.status == verdict, (k, r.line())
        # one input edge past the bar, the other exact: fails
        got = {"rise": (want["rise"] / tu, 2 * want["rise"] / tu),
               "fall": (want["fall"] * (1 - BAR * 1.01) / tu, 2 * want["fall"] / tu)}
        r = ArcResult("c", "S", "X", "rise", "rise/fall")
        r.points = default_points(runs, ["rise", "fall"], got, pair, ld, tu, cu)
        assert r.status == "fail"
    # a unate default timed from the wrong edge only: read from that line, at its own transition
    pts = default_points([a], ["rise"], {"fall": (0.15, 0.3)}, pair, ld, tu, cu)
    assert pts[0].sta_from == "fall" and pts[0].pin_slew == pair[0] * tu and pts[0].lib_delay == 0.15 * tu
    assert default_points([a], ["rise"], {}, pair, ld, tu, cu)[0].lib_delay is None


@pytest.mark.parametrize("cell,pin,follow,oppose", [
    ("sg13g2_xor2_1", "A", ("!B", "B == 1'b0"), ("B", "B == 1'b1")),
    ("sg13g2_mux4_1", "S0", ("(!A0&A1&!S1) | (!A2&A3&S1)",
                             "(A0 == 1'b0 && A1 == 1'b1 && S1 == 1'b0) || (A2 == 1'b0 && A3 == 1'b1 && S1 == 1'b1)"),
     ("(A0&!A1&!S1) | (A2&!A3&S1)",
      "(A0 == 1'b1 && A1 == 1'b0 && S1 == 1'b0) || (A2 == 1'b1 && A3 == 1'b0 && S1 == 1'b1)"))])
def test_the_same_code_serves_xor_and_mux4(kit, typ, cell, pin, follow, oppose):
    """Cells the library does not write yet: their non-unate arcs exist from both pin edges, and
    the states of each edge have the exact sensitising condition, whichever edge comes first."""
    from ifstac.worst import open_bench
    from ifstac.csm.arcs import find_arcs
    b = open_bench(kit, typ, cell)
    states, _ = b.explore()
    for edge in ("rise", "fall"):
        a = next(x for x in find_arcs(b, states) if (x.pin, x.output, x.edge) == (pin, "X", edge))
        by: dict = {}
        for st in arc_states(b, a, states):
            by.setdefault(in_state(b, a, st).pin_edge, []).append(st)
        assert set(by) == {"rise", "fall"}
        fol, opp = by[edge], by["fall" if edge == "rise" else "rise"]
        assert condition(b, pin, fol, opp) == follow
        assert condition(b, pin, opp, fol) == oppose


def test_previous_state_entered_by_the_pins_own_edge(kit, typ, dfrbp):
    """The walk into an arc's previous state ends with the related pin's own previous edge,
    SETTLE before the edge (SETTLE_OUT where that change switched an output), where the cell has a
    state from which that change alone leads there
    (a clock's last edge: the clock gate's NAND stack node then holds what a clocked cell holds);
    a clear arc, whose pin's other level forces another stored state, keeps the shortest walk."""
    from ifstac.csm.arcs import find_arcs
    from ifstac.csm.direct import SETTLE, SETTLE_OUT, arc_events, previous_edge
    from ifstac.worst import open_bench
    b, states, arcs = dfrbp
    _, parent = b.explore()
    for name, pin in (("CLK:Q:rise", "CLK"), ("CLK:Q:fall", "CLK")):
        a = arcs[name]
        _, events, t_edge = arc_events(b, parent, a)
        t_last, last = events[-1]
        assert last == {pin: 0} and abs(t_edge - t_last - SETTLE) < 1e-15, (name, events)
    r = arcs["RESET_B:Q:fall"]
    assert previous_edge(b, parent, r.state, "RESET_B") is None
    _, events, _ = arc_events(b, parent, r)
    assert b.path_to(r.state, parent)[1] == [next(iter(ch.items())) for _, ch in events]
    g = open_bench(kit, typ, "sg13g2_slgcp_1")
    gs, gp = g.explore()
    rise = {x.name: x for x in find_arcs(g, gs)}["CLK:GCLK:rise"]
    _, events, t_edge = arc_events(g, gp, rise)
    assert events[-1][1] == {"CLK": 0} and [ch for _, ch in events[:-1]].count({"CLK": 1}) >= 1
    # CLK's fall switched GCLK: the edge waits for the output to settle into any load
    assert abs(t_edge - events[-1][0] - SETTLE_OUT) < 1e-15
    prev = previous_edge(g, gp, rise.state, "CLK")
    assert g.vec(prev)["CLK"] == 1 and g.expected_outputs(prev)["GCLK"] == 1
