"""The check model's transistor groups (ifstac.csm.checkmodel.partition): every transistor in
exactly one group, at most three varying terminals each, and the master latch of
sg13g2_dfrbp_1 in 3-D tables rather than one 5-D stage.  And the capacitance fit
(ifstac.csm.checkmodel.fit_caps) of a node the training moves by coupling alone: its scale
from its measured ramp, not from its leakage."""
import pytest

from ifstac.csm.checkmodel import MAX_AXES, partition, stack_nets, state_nets
from ifstac.worst import open_bench

SEQ = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"]


@pytest.mark.parametrize("cell", SEQ)
def test_groups_cover_the_cell_within_three_axes(kit, typ, cell):
    b = open_bench(kit, typ, cell)
    clock = "GATE_N" if "GATE_N" in b.logic.inputs else "CLK"
    data = "GATE" if cell == "sg13g2_slgcp_1" else "D"
    moving = [data, clock]
    fixed = {p: b.vdd for p in b.logic.inputs if p not in moving}
    groups = partition(b.cell, state_nets(b.cell, b.logic.outputs, stacks=True), moving, fixed)
    names = sorted(m.name for g in groups for m in g.mos)
    assert names == sorted(m.name for m in b.cell.mos)          # each transistor once
    assert all(1 <= len(g.axes) <= MAX_AXES for g in groups)
    assert all(set(g.outputs) <= set(g.axes) for g in groups)


def test_master_latch_node_of_dfrbp_1(kit, typ):
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    assert {"net7", "net8", "net9"} <= stack_nets(b.cell)       # the keeper's series nets
    groups = partition(b.cell, state_nets(b.cell, b.logic.outputs, stacks=True), ["D", "CLK"], {"RESET_B": b.vdd})
    into = [g for g in groups if "net6" in g.outputs]
    # the TG's two transistors, the keeper's two clocked ones, the inverter's input side
    assert {m.name for g in into for m in g.mos} >= {"XN4", "XP4", "XN5", "XP6"}
    assert max(len(g.axes) for g in into) == 3


def _divider_fit(leak, r=None):
    """A node n coupled to a pin P by Cm, to ground by C, with a table current into it of
    -leak (a leakage) or (P - n)/r (a driven node), trained on one ramp of P; its measured
    C(V) (the ramp's total with P held at 0) is C + Cm."""
    import numpy as np
    from ifstac.csm.checkmodel import CAP_POINTS, CheckModel, Group, axis_values, fit_caps
    from ifstac.csm.tables import Table
    vdd, c, cm = 1.2, 1e-15, 0.5e-15
    ax = axis_values(vdd, 2)
    p, v = np.meshgrid(ax, ax, indexing="ij")
    tab = Table(["P", "n"], [ax] * 2, -leak + (0 * p if r is None else (p - v) / r), "A")
    m = CheckModel("div", "typ", vdd, 1.0, ["P", "Q"], {}, ["n"], {}, [Group("g0", [], ["P", "n"], {}, ["n"],
                                                                                {"n": tab})])
    m.cmeas, m.cbias = {"n": [c + cm] * CAP_POINTS}, {"P": 0.0, "n": 0.0}
    t = np.linspace(0, 1e-9, 2001)
    vp = np.interp(t, [100e-12, 300e-12], [0, vdd])
    if r is None:                  # the divider, less the leakage's (negligible) droop
        vn = vp * cm / (c + cm) - leak * t / (c + cm)
    else:                          # C dn/dt + Cm (dn - dp)/dt = (p - n)/r, by small Euler steps
        vn = np.zeros_like(t)
        for k in range(1, len(t)):
            h = t[k] - t[k - 1]
            vn[k] = (vn[k - 1] * (c + cm) + cm * (vp[k] - vp[k - 1]) + h * (vp[k - 1] - vn[k - 1]) / r) / (c + cm)
    fit_caps(m, [{"time": t, "n": vn, "P": vp, "Q": 0 * t, "t_from": 0.0}])
    sel = (t > 100e-12) & (t < 300e-12)
    cn = np.interp(vn[sel], m.knots(), m.cap["n"])
    cmn = np.interp(vn[sel] - vp[sel], m.miller_knots(), m.miller["n"]["P"])
    return m, cn, cmn


def test_floating_node_takes_its_scale_from_its_ramp():
    """Moved by coupling alone (table current 10 pA of leakage), the training sees only the
    ratio Cm / (C + Cm): the node is floating, and its capacitances come out at the measured
    total, the divider's ratio kept (unscaled, the leakage made them 1e-4 of it)."""
    m, cn, cmn = _divider_fit(1e-11)
    assert m.floating == ["n"] and m.drive["n"] < 1e-3
    assert abs(float((cn + cmn).mean()) / 1.5e-15 - 1) < 0.05
    assert abs(float((cmn / (cn + cmn)).mean()) * 3 - 1) < 0.05


def test_driven_node_is_not_floating():
    m, cn, cmn = _divider_fit(0.0, r=20e3)
    assert m.floating == [] and m.drive["n"] > 0.1
    assert abs(float((cn + cmn).mean()) / 1.5e-15 - 1) < 0.05
