"""OpenSTA's worst paths read back into netlist paths (`ifstac/worst_paths.py`): a report in
OpenSTA 3.1's `report_checks -format full -fields {input_pin}` form on tests/cases/yosys_bus.v,
and the same report garbled, which must fail naming OpenSTA's line."""
from pathlib import Path

import pytest

from ifstac.errors import IfstacError
from ifstac.netlist import read_netlist
from ifstac.path import Design
from ifstac.worst_paths import parse_report

CASES = Path(__file__).resolve().parents[1] / "cases"
CELLS = {
    "sg13g2_dfrbp_1": (["CLK", "D", "RESET_B"], ["Q", "Q_N"]),
    "sg13g2_inv_1": (["A"], ["Y"]),
    "sg13g2_nand2_1": (["A", "B"], ["Y"]),
}
SEQ = {"sg13g2_dfrbp_1"}

MAX = """@@ max
Startpoint: _4_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _4_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000   clock clk (rise edge)
   0.00000    0.00000   clock network delay (ideal)
   0.00000    0.00000 ^ _4_/CLK (sg13g2_dfrbp_1)
   0.30112    0.30112 v _4_/Q (sg13g2_dfrbp_1)
   0.00000    0.30112 v _2_/A (sg13g2_inv_1)
   0.02551    0.32663 ^ _2_/Y (sg13g2_inv_1)
   0.00000    0.32663 ^ _4_/D (sg13g2_dfrbp_1)
              0.32663   data arrival time

   2.80000    2.80000   clock clk (rise edge)
              2.80000 ^ _4_/CLK (sg13g2_dfrbp_1)
  -0.12140    2.67860   library setup time
"""
MIN = """@@ min
Startpoint: _3_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _3_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000 ^ _3_/CLK (sg13g2_dfrbp_1)
   0.28000    0.28000 ^ _3_/Q (sg13g2_dfrbp_1)
   0.00000    0.28000 ^ _3_/D (sg13g2_dfrbp_1)
              0.28000   data arrival time
"""


@pytest.fixture
def design(tmp_path):
    text = (CASES / "yosys_bus.v").read_text().replace(".D(_0_)", ".D(\\st.q [0])")   # _3_ loops on itself
    f = tmp_path / "yosys_bus.v"
    f.write_text(text)
    nl = read_netlist(f, CELLS, sequential=SEQ)
    roles = {"sg13g2_dfrbp_1": {"CLK": "clock", "D": "data", "RESET_B": "reset", "Q": "output", "Q_N": "output"}}
    return Design(nl, CELLS, roles, SEQ)


def test_report_read_back_into_paths(design):
    got = parse_report(MAX + "\n" + MIN, design, "sta")
    (s,), (h,) = got["max"], got["min"]
    assert (s.start.name, s.clock_pin, s.start_pin, s.end.name, s.end_pin) == ("_4_", "CLK", "Q", "_4_", "D")
    assert [(i.name, a, b) for i, a, b in s.stages] == [("_2_", "A", "Y")]
    assert (h.start.name, h.start_pin, h.stages, h.end_pin) == ("_3_", "Q", [], "D")


GARBLED = {
    "unknown_instance": (lambda t: t.replace("_2_/A (sg13g2_inv_1)", "_9_/A (sg13g2_inv_1)"), "line 13: _9_"),
    "wrong_cell": (lambda t: t.replace("_2_/A (sg13g2_inv_1)", "_2_/A (sg13g2_nand2_1)"), "line 13: _2_"),
    "stage_without_output": (lambda t: t.replace("   0.02551    0.32663 ^ _2_/Y (sg13g2_inv_1)\n", ""),
                             "a stage's input without its output"),
    "not_connected": (lambda t: t.replace("0.28000 ^ _3_/D (sg13g2_dfrbp_1)", "0.28000 ^ _4_/D (sg13g2_dfrbp_1)"),
                      "line 32: _4_/D is not on the net _3_/Q drives"),
    "no_min_report": (lambda t: t.split("@@ min")[0], "no min report"),
    "not_from_a_flop": (lambda t: t.replace("_4_/CLK (sg13g2_dfrbp_1)\n   0.30112", "_2_/A (sg13g2_inv_1)\n   0.30112"),
                        "does not start at a flop"),
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_a_garbled_report_fails_naming_its_line(design, kind):
    garble, text = GARBLED[kind]
    with pytest.raises(IfstacError, match=None) as ei:
        parse_report(garble(MAX + "\n" + MIN), design, "sta")
    assert text in str(ei.value), str(ei.value)


def test_more_paths_than_the_limit_asks_for_worst(design):
    from ifstac.errors import InputError
    from ifstac.path import design_paths
    assert len(design_paths(design, limit=2)) == 2          # _4_ through _2_, _3_ on itself
    with pytest.raises(InputError, match=r"more than 1 flop-to-flop paths: give --worst K"):
        design_paths(design, limit=1)
