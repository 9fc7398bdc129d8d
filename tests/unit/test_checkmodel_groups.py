"""The check model's transistor groups (ifstac.csm.checkmodel.partition): every transistor in
exactly one group, at most three varying terminals each, and the master latch of
sg13g2_dfrbp_1 in 3-D tables rather than one 5-D stage."""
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
