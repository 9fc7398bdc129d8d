"""`validate` judges a case's settled run (the pin and the cell stood still) as one more point
against the same CSM answer: a settled point just past the bar fails its arc alone, in either
order of the points, and the report's by-history table keeps each history's own worst."""
import pytest

from ifstac.validate import Point, arc_items, failures, history_lines


def _pts(own_err: float, settled_err: float, order: int):
    mk = lambda err, h: Point("sg13g2_dllrq_1", "RESET_B:Q:rise", "plateau", "p1", "c1f", 100e-12, 40e-12,
                              100e-12, 40e-12 * (1 + err), history=h)
    other = Point("sg13g2_dllrq_1", "D:Q:rise", "plateau", "p1", "c1f", 100e-12, 40e-12, 101e-12, 40e-12)
    pts = [mk(own_err, ""), mk(settled_err, "settled"), other]
    return pts if order > 0 else pts[::-1]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("own,settled,bad", [(0.01, 0.0501, True), (0.0501, 0.01, True), (0.01, 0.0499, False),
                                             (-0.01, -0.0501, True)])
def test_a_settled_point_past_the_bar_fails_its_arc_alone(order, own, settled, bad):
    pts = _pts(own, settled, order)
    got = failures(pts)
    if bad:
        assert list(got) == ["sg13g2_dllrq_1 RESET_B:Q:rise"]
        assert got["sg13g2_dllrq_1 RESET_B:Q:rise"] == pytest.approx(max(abs(own), abs(settled)), rel=1e-6)
    else:
        assert got == {}
    items = {it.arc: it.error for it in arc_items(pts)}
    assert items["D:Q:rise"] == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_history_table_keeps_each_historys_worst(order):
    lines = history_lines(_pts(0.012, 0.061, order))
    own = next(ln for ln in lines if ln.startswith("| sg13g2_dllrq_1 RESET_B:Q:rise | own |"))
    settled = next(ln for ln in lines if ln.startswith("| sg13g2_dllrq_1 RESET_B:Q:rise | settled |"))
    assert "1.20%" in own and "6.10%" in settled and "6.10%" not in own
    assert history_lines([p for p in _pts(0.01, 0.02, order) if not p.history]) == []
