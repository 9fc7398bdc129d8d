"""`ifstac emit --lib`: OpenSTA reads it without a warning, it is deterministic, its header
is the kit's, and report_dcalc agrees with the shipped tables within the issue's bar."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ifstac.liberty.reader import read_header, read_liberty
from ifstac.sta.compare import read_warnings, run_dcalc

from conftest import CELLS     # as conftest's `emitted`
PIPE4 = Path(__file__).resolve().parent.parent / "cases" / "pipe4.v"


def test_opensta_reads_it_without_warnings(emitted):
    assert read_warnings(emitted) == []


def test_header_matches_kit(emitted, typ):
    mine, kit = read_header(emitted), typ.header
    assert mine.thresholds() == kit.thresholds()
    for f in ("time_unit", "capacitance_unit", "voltage_unit", "current_unit", "leakage_power_unit"):
        assert getattr(mine, f) == getattr(kit, f)
    assert mine.operating_conditions == kit.operating_conditions


def test_cell_contents(emitted):
    lib = read_liberty(emitted)
    cell = lib.find_group("cell", "sg13g2_dfrbp_1")
    ff = cell.find_group("ff")
    assert ff.args == ["IQ", "IQN"] and ff.get("clocked_on") == "CLK" and ff.get("clear") == "!RESET_B"
    assert len(cell.find_groups("leakage_power")) == 12
    pins = {p.name: p for p in cell.find_groups("pin")}
    assert pins["CLK"].get("clock") == "true" and 2e-3 < float(pins["CLK"].get("capacitance")) < 6e-3
    types = {(t.get("related_pin"), t.get("timing_type")) for t in pins["Q_N"].find_groups("timing")}
    assert types == {("CLK", "rising_edge"), ("RESET_B", "preset")}      # a complementary output swaps them
    tq = {(t.get("related_pin"), t.get("timing_type")) for t in pins["Q"].find_groups("timing")}
    assert tq == {("CLK", "rising_edge"), ("RESET_B", "clear")}


def test_deterministic(emitted, build_dir, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--sdf", "--netlist", str(PIPE4),
                        "--grid", "small", "--checks", "spice", "--cells", CELLS, "--out", str(tmp_path), "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "ifstac_typ.lib").read_bytes() == emitted.read_bytes()
    assert (tmp_path / "pipe4.sdf").read_bytes() == (emitted.parent / "pipe4.sdf").read_bytes()


def test_report_dcalc_against_shipped(emitted, typ):
    pins = {"sg13g2_dfrbp_1": (["CLK", "D", "RESET_B"], ["Q", "Q_N"])}
    arcs = [("sg13g2_dfrbp_1", "CLK", "Q"), ("sg13g2_dfrbp_1", "CLK", "Q_N"), ("sg13g2_dfrbp_1", "RESET_B", "Q")]
    mine, w1 = run_dcalc(emitted, pins, arcs, (0.05, 1.0), (0.002, 0.1))
    ship, w2 = run_dcalc(typ.liberty, pins, arcs, (0.05, 1.0), (0.002, 0.1))
    assert not w1
    common = sorted(set(mine) & set(ship))
    assert len(common) == len(mine) == 5 * 4         # 5 arc edges x 2 slews x 2 loads
    err = np.array([(mine[k][0] - ship[k][0]) / ship[k][0] for k in common])
    assert np.median(np.abs(err)) <= 0.25


def test_yosys_maps_counters_and_they_simulate_alike(kit, emitted):
    from ifstac.synth.check import check
    res = check(kit, emitted, Path(__file__).resolve().parent.parent / "cases" / "counters.v")
    assert [r.design for r in res] == ["counter_rst", "counter_en"]
    for r in res:
        # the four flops with their asynchronous reset (dfflibmap picks the cheapest such flop)
        assert sum(v for k, v in r.cells.items() if k.startswith("sg13g2_dfrbp")) == 4
        assert r.mismatches == 0
        assert r.changes > 50                               # the counters did count: the check is not vacuous
    assert res[1].cells.get("sg13g2_mux2_1", 0) + res[1].cells.get("sg13g2_nand2_1", 0) > 0


def _checks(cell, pin):
    return {(t.get("related_pin").strip('"'), t.get("timing_type")): t for t in cell.find_group("pin", pin).find_groups("timing")}


def test_timing_checks_and_conditions(emitted):
    cell = read_liberty(emitted).find_group("cell", "sg13g2_dfrbp_1")
    d = _checks(cell, "D")
    assert set(d) == {("CLK", "setup_rising"), ("CLK", "hold_rising")}
    su = float(d[("CLK", "setup_rising")].find_group("rise_constraint").get_attr("values").values[0].strip('"'))
    ho = float(d[("CLK", "hold_rising")].find_group("rise_constraint").get_attr("values").values[0].strip('"'))
    assert 0.01 < su < 0.3 and su + ho > 0            # ns: a setup, and a positive setup+hold window
    r = _checks(cell, "RESET_B")
    assert {("CLK", "recovery_rising"), ("CLK", "removal_rising"), ("RESET_B", "min_pulse_width")} <= set(r)
    assert set(_checks(cell, "CLK")) == {("CLK", "min_pulse_width")}
    for t in list(d.values()) + list(r.values()):
        w, c = t.get("when"), t.get("sdf_cond")
        assert (w is None) == (c is None)
        if w:       # the same literals, in Liberty and in SDF syntax
            lw = {x.lstrip("!"): int(not x.startswith("!")) for x in w.strip('"').split("&")}
            lc = {x.split(" == ")[0]: int(x[-1]) for x in c.strip('"').split(" && ")}
            assert lw == lc
    assert "bisection" in read_liberty(emitted).get("comment") and "10%" in read_liberty(emitted).get("comment")


def test_internal_power(emitted, typ):
    cell = read_liberty(emitted).find_group("cell", "sg13g2_dfrbp_1")
    ip = {t.get("related_pin").strip('"'): t for t in cell.find_group("pin", "Q").find_groups("internal_power")}
    assert set(ip) == {"CLK", "RESET_B"}
    rise = float(ip["CLK"].find_group("rise_power").get_attr("values").values[0].strip('"'))
    # pJ: a CLK->Q rise of a DFF costs some fJ beyond its 1 fF load (1.4 fJ at 1.2 V)
    assert 0.001 < rise < 0.1


def test_sdf_read_by_opensta_without_warnings(emitted):
    sdf = emitted.parent / "pipe4.sdf"
    tcl = emitted.parent / "sdf.tcl"
    tcl.write_text(f"read_liberty {emitted}\nread_verilog {PIPE4}\nlink_design pipe4\nread_sdf {sdf}\n"
                   "report_annotated_check\nreport_annotated_delay\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0 and "Warning" not in r.stdout + r.stderr, r.stdout
    # every check of the four flops annotated; every cell arc too
    lines = {l.split()[1]: l.split() for l in r.stdout.splitlines() if l.startswith("cell ")}
    assert lines["setup"][-2:] == ["4", "0"] and lines["hold"][-2:] == ["4", "0"]
    assert lines["width"][-2:] == ["8", "0"] and lines["recovery"][-2:] == ["4", "0"]
    assert [l for l in r.stdout.splitlines() if l.startswith("cell arcs")][0].split()[-1] == "0"
    text = sdf.read_text()
    assert '(SDFVERSION "3.0")' in text and "(IOPATH (posedge CLK) Q" in text and "(SETUP (posedge D) (posedge CLK)" in text


def test_sdf_cond_iopaths_of_a_non_unate_arc(kit, typ, mux_lib, build_dir, tmp_path):
    """SDF of a mux (tests/cases/muxd.v; `ifstac.sdf.write_sdf` with the file that holds its
    timing groups): S -> X gets a COND IOPATH per `when` group under its sdf_cond, and the plain
    IOPATH is the greatest of them, edge by edge."""
    import re
    import shutil
    from ifstac.csm.model import load, model_path
    from ifstac.sdf import write_sdf
    lib = tmp_path / mux_lib.name                  # beside the SDF, as OpenSTA reads it (test_written_files)
    shutil.copy(mux_lib, lib)
    m = load(model_path(build_dir, "sg13g2_mux2_1", typ.name))
    text = write_sdf(kit, typ, PIPE4.parent / "muxd.v", lib, [m], tmp_path).read_text()
    u3 = text[text.index("(INSTANCE u3)"):]
    num = r"\(([-\d.]+)::[-\d.]+\)"
    plain = re.search(r"\(IOPATH S X " + num + " " + num + r"\)", u3)
    conds = {m.group(1): (float(m.group(2)), float(m.group(3)))
             for m in re.finditer(r"\(COND (.+?) \(IOPATH S X " + num + " " + num + r"\)\)", u3)}
    assert plain and set(conds) == {"A0 == 1'b0 && A1 == 1'b1", "A0 == 1'b1 && A1 == 1'b0"}, u3
    for k in (0, 1):
        assert float(plain.group(1 + k)) == max(c[k] for c in conds.values())
        assert len({c[k] for c in conds.values()}) == 2              # the two states differ


def test_non_unate_mux_select_times_all_four_edge_pairs(mux_lib, kit):
    """sg13g2_mux2_1 S -> X is non-unate (S rising makes X rise with A0 = 0, A1 = 1 and fall
    with A0 = 1, A1 = 0): its default group says so (as the function does), one group per
    sensitising state is unate with its `when` and `sdf_cond`, every default entry is the
    greatest of the conditional ones at that index point, and report_dcalc gives all four edge
    pairs; the data inputs stay positive unate (two pairs each)."""
    from ifstac.csm.arcs import logic_sense
    from ifstac.logic import read_cell_logic
    lib = read_liberty(mux_lib)
    x = next(p for p in lib.find_group("cell", "sg13g2_mux2_1").find_groups("pin") if p.name == "X")
    logic = read_cell_logic(kit.cell_verilog, kit.udp_verilog, "sg13g2_mux2_1")
    default = {t.get("related_pin").strip('"'): t for t in x.find_groups("timing") if t.get("when") is None}
    assert {p: t.get("timing_sense") for p, t in default.items()} == {
        p: logic_sense(logic, p, "X") for p in ("S", "A0", "A1")} == {
        "S": "non_unate", "A0": "positive_unate", "A1": "positive_unate"}
    cond = {t.get("when").strip('"'): t for t in x.find_groups("timing")
            if t.get("when") is not None and t.get("related_pin").strip('"') == "S"}
    assert set(cond) == {"!A0&A1", "A0&!A1"}
    assert cond["!A0&A1"].get("timing_sense") == "positive_unate"
    assert cond["A0&!A1"].get("timing_sense") == "negative_unate"
    assert cond["!A0&A1"].get("sdf_cond").strip('"') == "A0 == 1'b0 && A1 == 1'b1"
    assert cond["A0&!A1"].get("sdf_cond").strip('"') == "A0 == 1'b1 && A1 == 1'b0"
    vals = lambda t, k: np.array(t.find_group(k).get_attr("values").rows())
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        d, a, b = vals(default["S"], k), vals(cond["!A0&A1"], k), vals(cond["A0&!A1"], k)
        assert np.array_equal(d, np.maximum(a, b)), k
        assert not np.array_equal(a, b), k                  # the two states do differ
    cells = {"sg13g2_mux2_1": (["A0", "A1", "S"], ["X"])}
    got, warn = run_dcalc(mux_lib, cells, [("sg13g2_mux2_1", "S", "X"), ("sg13g2_mux2_1", "A0", "X")], [0.1], [0.01])
    assert warn == []
    pairs = lambda pin: {(k[2], k[4]) for k in got if k[1] == pin}
    assert pairs("S") == {("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")}
    assert pairs("A0") == {("rise", "rise"), ("fall", "fall")}
