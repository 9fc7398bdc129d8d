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


def test_in_state_keeps_the_arc():
    from ifstac.csm.arcs import Arc
    from ifstac.worst import State
    a = Arc("R", "Q", "fall", "fall", State((1,), (1,)), "clear")
    b = in_state(a, State((0,), (1,)))
    assert (b.pin, b.output, b.edge, b.pin_edge, b.timing_type) == (a.pin, a.output, a.edge, a.pin_edge, a.timing_type)
    assert b.state == State((0,), (1,))


def test_default_only_drops_conditional_delay_groups_alone():
    from ifstac.compare import default_only
    from ifstac.liberty.reader import Group
    from ifstac.liberty.writer import quoted, simple, write
    def tg(when=None, kind="cell_fall", tt="clear"):
        g = Group("timing", [], [quoted("related_pin", "R"), simple("timing_type", tt)] +
                  ([quoted("when", when)] if when else []))
        g.groups.append(Group(kind, ["t"], []))
        return g
    pin = Group("pin", ["Q"], [], [tg(), tg("CLK"), tg("!CLK"), tg("D", "rise_constraint", "setup_rising")])
    text = write(Group("cell", ["c"], [], [pin]))
    out = default_only(text)
    assert out.count("timing () {") == 2
    assert 'when : "CLK"' not in out and 'when : "!CLK"' not in out
    assert 'when : "D"' in out                  # a check group's condition stays
    assert default_only(out) == out
