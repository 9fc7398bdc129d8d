import pytest

from ifstac.cells import load_cell
from ifstac.errors import InputError
from ifstac.logic import read_cell_logic

SIX = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"]


def logic(kit, name):
    return read_cell_logic(kit.cell_verilog, kit.udp_verilog, name)


def test_corners_from_kit(kit):
    assert "mos_tt" in kit.model_sections and "mos_ss" in kit.model_sections
    typ, slow, fast = kit.corner("typ"), kit.corner("slow"), kit.corner("fast_1p65V")
    assert (typ.section, typ.voltage, typ.temperature) == ("mos_tt", 1.2, 25.0)
    assert (slow.section, slow.voltage, slow.temperature) == ("mos_ss", 1.08, 125.0)
    assert (fast.section, fast.voltage, fast.temperature) == ("mos_ff", 1.65, -40.0)
    assert kit.corner("typ_1p50V").voltage == 1.5
    with pytest.raises(InputError, match="unknown corner"):
        kit.corner("tt")


def test_cells_read(kit):
    c = load_cell(kit, "sg13g2_dfrbp_1")
    assert c.ports == ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")
    assert len(c.mos) == 34 and c.role("CLK") == "clock" and c.role("RESET_B") == "reset"
    assert "net5" in c.internal_nets and "CLK" not in c.internal_nets
    for name in SIX:
        cell, lg = load_cell(kit, name), logic(kit, name)
        assert set(lg.inputs + lg.outputs) <= set(cell.ports)
    with pytest.raises(InputError):
        load_cell(kit, "sg13g2_nope")


def test_dff_function(kit):
    lg = logic(kit, "sg13g2_dfrbp_1")
    vec = {"CLK": 0, "D": 1, "RESET_B": 0}
    regs = lg.determined(vec)
    assert regs == {"int_fwire_IQ": 0}
    vec, regs = lg.apply(vec, regs, "RESET_B", 1)
    assert lg.outputs_of(vec, regs) == {"Q": 0, "Q_N": 1}
    vec, regs = lg.apply(vec, regs, "CLK", 1)            # rising edge captures D
    assert lg.outputs_of(vec, regs) == {"Q": 1, "Q_N": 0}
    vec, regs = lg.apply(vec, regs, "D", 0)              # no edge: holds
    vec, regs = lg.apply(vec, regs, "CLK", 0)            # falling edge: holds
    assert lg.outputs_of(vec, regs)["Q"] == 1
    assert lg.determined({"CLK": 0, "D": 0, "RESET_B": 1}) is None


def test_latch_and_scan_and_gate(kit):
    lat = logic(kit, "sg13g2_dllrq_1")
    vec = {"D": 1, "GATE_N": 0, "RESET_B": 1}            # transparent
    regs = lat.determined(vec)
    assert lat.outputs_of(vec, regs) == {"Q": 1}
    vec, regs = lat.apply(vec, regs, "GATE_N", 1)        # closes
    vec, regs = lat.apply(vec, regs, "D", 0)
    assert lat.outputs_of(vec, regs) == {"Q": 1}
    sdf = logic(kit, "sg13g2_sdfrbp_2")
    vec = {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 1, "SCE": 1}
    vec, regs = sdf.apply(vec, {"int_fwire_IQ": 0}, "CLK", 1)   # scan path selected
    assert sdf.outputs_of(vec, regs)["Q"] == 1
    sb = logic(kit, "sg13g2_sdfbbp_1")                  # both asserted: the model says set wins
    v = {"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 0}
    assert sb.outputs_of(v, sb.determined(v)) == {"Q": 1, "Q_N": 0}
    g = logic(kit, "sg13g2_slgcp_1")
    v = {"GATE": 1, "CLK": 0, "SCE": 0}
    regs = g.determined(v)
    v, regs = g.apply(v, regs, "CLK", 1)
    assert g.outputs_of(v, regs) == {"GCLK": 1}
    v, regs = g.apply(v, regs, "GATE", 0)                # latched while CLK is high
    assert g.outputs_of(v, regs) == {"GCLK": 1}


@pytest.mark.parametrize("name,states,pairs", [("sg13g2_dfrbp_1", 12, 84), ("sg13g2_dllrq_1", 10, 70),
                                               ("sg13g2_slgcp_1", 12, 84), ("sg13g2_sdfbbp_1", 80, 5040)])
def test_state_enumeration(kit, typ, name, states, pairs):
    from ifstac.worst import open_bench
    b = open_bench(kit, typ, name)
    st, parent = b.explore()
    assert len(st) == states
    assert len(st) * (2 ** len(b.logic.inputs) - 1) == pairs
    # every state is reached by a path the model agrees with
    for s in st:
        start, path = b.path_to(s, parent)
        vec, regs = b.vec(start), b.regs(start)
        for p, v in path:
            vec, regs = b.logic.apply(vec, regs, p, v)
        assert (vec, regs) == (b.vec(s), b.regs(s))


def test_clock_switches_last(kit, typ):
    from ifstac.worst import State, open_bench
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    a = State((0, 0, 1), (0,))
    assert b.groups(a, (1, 1, 1)) == [{"D": 1}, {"CLK": 1}]
    assert b.groups(a, (1, 0, 1)) == [{"CLK": 1}]
    assert b.groups(a, (0, 1, 0)) == [{"D": 1, "RESET_B": 0}]
