"""Tests of the Liberty reader (grammar, generic layer, header layer)."""

import os
from pathlib import Path

import pytest

from ifstac.errors import IfstacError, LibertySyntaxError
from ifstac.liberty import Group, parse_liberty, read_header, read_liberty
from ifstac.liberty.reader import _unit_multiplier

LIB_DIR = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
)
TYP = LIB_DIR / "sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW = LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib"


def _kit():
    # the preflight stops the run before any test without the kit: absent here is a failure
    assert LIB_DIR.is_dir(), f"kit Liberty directory absent: {LIB_DIR}"


SYNTH_HEADER = """\
/* a made-up library
   with other thresholds */
library (synth) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  capacitive_load_unit (1,ff);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 60;
  output_threshold_pct_fall : 40;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 0.5
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.65;
  operating_conditions (fast) { process : 1; temperature : -40; voltage : 1.65; }
  operating_conditions ("slow") {
    process : 3;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : fast;
}
"""


# ----------------------------------------------------------------- header


def test_header_kit_typ():
    _kit()
    h = read_header(TYP)
    assert h.name == "sg13g2_stdcell_typ_1p20V_25C"
    for v in (h.input_threshold_rise, h.input_threshold_fall,
              h.output_threshold_rise, h.output_threshold_fall):
        assert v == pytest.approx(0.5)
    assert h.slew_lower_rise == pytest.approx(0.2)
    assert h.slew_lower_fall == pytest.approx(0.2)
    assert h.slew_upper_rise == pytest.approx(0.8)
    assert h.slew_upper_fall == pytest.approx(0.8)
    assert h.slew_derate == pytest.approx(1.0)
    assert h.time_unit == pytest.approx(1e-9)
    assert h.capacitance_unit == pytest.approx(1e-12)
    assert h.voltage_unit == pytest.approx(1.0)
    assert h.current_unit == pytest.approx(1e-6)
    assert h.leakage_power_unit == pytest.approx(1e-12)
    assert h.pulling_resistance_unit == pytest.approx(1e3)
    assert h.nom_voltage == pytest.approx(1.2)
    assert h.nom_temperature == pytest.approx(25.0)
    oc = h.operating_conditions[h.default_operating_conditions]
    assert oc.voltage == pytest.approx(1.2) and oc.temperature == pytest.approx(25.0)
    assert h.source == str(TYP)


def test_header_kit_slow():
    _kit()
    h = read_header(SLOW)
    assert h.nom_voltage == pytest.approx(1.08)
    assert h.nom_temperature == pytest.approx(125.0)


def test_header_synthetic(tmp_path):
    p = tmp_path / "synth.lib"
    p.write_text(SYNTH_HEADER)
    h = read_header(p)
    assert h.name == "synth"
    assert h.input_threshold_rise == pytest.approx(0.4)
    assert h.input_threshold_fall == pytest.approx(0.6)
    assert h.output_threshold_rise == pytest.approx(0.6)
    assert h.output_threshold_fall == pytest.approx(0.4)
    assert h.slew_lower_rise == pytest.approx(0.1)
    assert h.slew_upper_fall == pytest.approx(0.9)
    assert h.slew_derate == pytest.approx(0.5)
    assert h.time_unit == pytest.approx(1e-12)
    assert h.voltage_unit == pytest.approx(1e-3)
    assert h.current_unit == pytest.approx(1e-3)
    assert h.leakage_power_unit == pytest.approx(1e-9)
    assert h.pulling_resistance_unit == pytest.approx(1.0)
    assert h.capacitance_unit == pytest.approx(1e-15)
    assert h.nom_temperature == pytest.approx(-40)
    assert set(h.operating_conditions) == {"fast", "slow"}
    assert h.operating_conditions["slow"].voltage == pytest.approx(1.08)
    assert h.default_operating_conditions == "fast"


def test_header_stops_at_first_cell(tmp_path):
    # The cell group is broken; the header reader must never look at it.
    body = SYNTH_HEADER.rstrip().rstrip("}")
    p = tmp_path / "cut.lib"
    p.write_text(body + "  cell (bad) { this is not liberty\n")
    h = read_header(p)
    assert h.name == "synth"
    # a syntax error in the header keeps the file's line numbers
    lines = body.splitlines()
    lines[5] = '  time_unit : "1ps" voltage_unit : "1mV";'
    p.write_text("\n".join(lines) + "\n  cell (x) {\n")
    with pytest.raises(LibertySyntaxError, match=r"cut\.lib:6:\d+: expected ';'"):
        read_header(p)


def test_header_missing_threshold(tmp_path):
    p = tmp_path / "nothr.lib"
    p.write_text(SYNTH_HEADER.replace("  slew_upper_threshold_pct_fall : 90;\n", ""))
    with pytest.raises(LibertySyntaxError) as ei:
        read_header(p)
    msg = str(ei.value)
    assert "nothr.lib" in msg and "slew_upper_threshold_pct_fall" in msg
    assert "\n" not in msg


def test_header_defaults_slew_derate(tmp_path):
    p = tmp_path / "noderate.lib"
    p.write_text(SYNTH_HEADER.replace("  slew_derate_from_library : 0.5\n", ""))
    assert read_header(p).slew_derate == 1.0


@pytest.mark.parametrize(
    "text,base,value",
    [("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("1pW", "W", 1e-12),
     ("1kohm", "ohm", 1e3), ("1uA", "A", 1e-6), ("1V", "V", 1.0),
     ("1mV", "V", 1e-3), ("pf", "f", 1e-12), ("ff", "f", 1e-15),
     ("1Mohm", "ohm", 1e6)],
)
def test_unit_multiplier(text, base, value):
    assert _unit_multiplier(text, base) == pytest.approx(value)


def test_unit_multiplier_bad():
    with pytest.raises(ValueError):
        _unit_multiplier("1ns", "V")
    with pytest.raises(ValueError):
        _unit_multiplier("1xs", "s")


# ----------------------------------------------------------- syntax errors


@pytest.mark.parametrize(
    "text,line,what",
    [
        ("library (a) {\n  x : 1;\n  y : 2 z : 3;\n}\n", 3, "';'"),
        ("library (a) {\n  x : 1;\n  index_1 (\"1, 2\") index_2 (\"3\");\n}\n", 3, "';'"),
        ("library (a) {\n  x : 1;\n  cell (b) {\n    area : 1;\n", 5, "'}'"),
        ("library (a) {\n  x : 1;\n  y : ;\n}\n", 3, "expected"),
        ("library (a) {\n  x : 1;\n\n  @@ # ;\n}\n", 4, "expected"),
        ("library (a) {\n  x : \"open string;\n}\n", 2, "quoted string"),
        ("library (a) {\n  x : 1;\n}\n}\n", 4, "end of file"),
        ("library (a) {\n  /* never closed\n}\n", 2, "comment"),
    ],
)
def test_syntax_errors(text, line, what):
    with pytest.raises(LibertySyntaxError) as ei:
        parse_liberty(text, "bad.lib")
    msg = str(ei.value)
    assert isinstance(ei.value, IfstacError)
    assert msg.startswith(f"bad.lib:{line}:"), msg
    assert "expected" in msg and what in msg, msg
    assert "\n" not in msg


# ---------------------------------------------------------- generic layer

CELL = r"""
// a line comment
library (tiny) {
  capacitive_load_unit (1,pf);   /* trailing comment */
  cell (inv) {
    area : 3.6288 ;
    cell_footprint : "inv";
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.1, 0.2");   // slews
          index_2 ("0.01, \
0.02");
          values ( "1, 2", \
                   "3, 4" );
          /* multi
             line comment } ; */
        }
      }
    }
  }
}
"""


def test_parse_small_cell():
    lib = parse_liberty(CELL, "tiny.lib")
    assert isinstance(lib, Group)
    assert lib.kind == "library" and lib.args == ["tiny"] and lib.line == 3
    assert lib.get_attr("capacitive_load_unit").values == ["1", "pf"]
    cell = lib.find_group("cell", "inv")
    assert cell is not None and cell.line == 5
    assert cell.attr_float("area") == pytest.approx(3.6288)
    assert cell.get("cell_footprint") == "inv"
    assert [p.name for p in cell.find_groups("pin")] == ["A", "Y"]
    y = cell.find_group("pin", "Y")
    assert y.get("direction") == "output" and y.get("function") == "!A"
    t = y.find_groups("timing")[0]
    assert t.args == []
    assert t.get("timing_sense") == "negative_unate"
    cr = t.find_group("cell_rise")
    assert cr.name == "TIMING_DELAY_2x2"
    assert cr.get_attr("index_1").floats() == [0.1, 0.2]
    assert cr.get_attr("index_2").floats() == [0.01, 0.02]
    v = cr.get_attr("values")
    assert v.values == ["1, 2", "3, 4"]
    assert v.rows() == [[1, 2], [3, 4]]
    assert v.line == 19
    assert cr.get("missing", "dflt") == "dflt"
    with pytest.raises(LibertySyntaxError, match=r"tiny\.lib:\d+: .*'missing'"):
        cr.attr_float("missing")


def test_parse_whole_kit_file(capsys):
    _kit()
    lib = read_liberty(TYP)
    assert lib.kind == "library"
    cell = lib.find_group("cell", "sg13g2_dfrbp_1")
    assert cell is not None
    pins = {p.name: p for p in cell.find_groups("pin")}
    assert {"CLK", "D", "RESET_B", "Q", "Q_N"} <= set(pins)
    assert pins["CLK"].get("clock") == "true"
    assert pins["Q"].get("direction") == "output"
    assert pins["Q"].find_groups("timing")
    out = capsys.readouterr()
    assert out.out == "" and out.err == ""
