"""ifstac.locate: which node of a chain a validation error starts from."""
from ifstac.locate import Located, NodeCompare, report_lines
from ifstac.validate import Point

P = Point("cellx", "CLK:Q:rise", "rc", "rc1_100p", "c5f", 100e-12, 50e-12, 99e-12, 46e-12)


def _loc(nodes):
    caps = {n.node: ([1e-15, 2e-15], {"a": 0.5e-15}) for n in nodes}
    return Located(P, nodes, {n.node: 0.01 for n in nodes}, "deck", caps)


def n(name, dt=0.0, tr=1.0):
    return NodeCompare(name, (50e-12, 50e-12 + dt), (40e-12, 40e-12 * tr))


def test_output_stage_blamed_when_its_input_matches():
    loc = _loc([n("a"), n("b", dt=0.5e-12), n("Q", tr=0.92)])
    assert loc.culprit() == "Q"
    text = "\n".join(report_lines([loc]))
    assert "departs at Q (the node before it, b, is within the tolerances): the output stage" in text
    assert "-8.0%" in text and "1.00/2.00 fF" in text


def test_error_carried_from_an_earlier_stage():
    # b's crossing is 2 ps late (2% of the 100 ps delay): the error starts there and reaches Q
    loc = _loc([n("a"), n("b", dt=2e-12), n("Q", dt=3e-12)])
    assert loc.culprit() == "b"


def test_error_absorbed_before_the_output_is_not_blamed():
    # a is off but b is within the tolerances again: the output's own error starts at Q
    loc = _loc([n("a", tr=1.2), n("b"), n("Q", tr=1.06)])
    assert loc.culprit() == "Q"
    # the output is off by construction: a rerun that lands a hair under the bar still blames it
    assert _loc([n("a", tr=1.2), n("b"), n("Q", tr=0.951)]).culprit() == "Q"


def test_node_measured_at_the_liberty_thresholds():
    import numpy as np
    from ifstac.locate import _measure
    thr = {"input_threshold_rise": 0.5, "input_threshold_fall": 0.5, "output_threshold_rise": 0.5,
           "output_threshold_fall": 0.5, "slew_lower_rise": 0.2, "slew_upper_rise": 0.8,
           "slew_lower_fall": 0.3, "slew_upper_fall": 0.7, "slew_derate": 1.0}
    t = np.linspace(0, 400e-12, 4001)
    vin = np.clip((t - 0) / 100e-12, 0, 1) * 1.2                        # input crosses 50% at 50 ps
    fall = 1.2 - np.clip((t - 100e-12) / 100e-12, 0, 1) * 1.2           # node falls 100..200 ps
    cross, tr = _measure(t, fall, t, vin, 1.2, thr, True, 0.0)
    assert abs(cross - 100e-12) < 0.2e-12                               # 150 ps - 50 ps
    assert abs(tr - 40e-12) < 0.2e-12                                   # 30-70% of a 100 ps ramp (fall thresholds)
