"""`ifstac emit --lib`: OpenSTA reads it without a warning, it is deterministic, its header
is the kit's, and report_dcalc agrees with the shipped tables within the issue's bar."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ifstac.liberty.reader import read_header, read_liberty
from ifstac.sta.compare import read_warnings, run_dcalc


@pytest.fixture(scope="module")
def emitted(build_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--cells", CELLS,
                        "--out", str(out), "--build", str(build_dir)], capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, r.stderr
    return out / "ifstac_typ.lib"


CELLS = "sg13g2_dfrbp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1"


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
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--cells", CELLS,
                        "--out", str(tmp_path), "--build", str(build_dir)], capture_output=True, text=True,
                       timeout=1800)
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "ifstac_typ.lib").read_bytes() == emitted.read_bytes()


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
        assert r.cells.get("sg13g2_dfrbp_1") == 4          # the four flops with their asynchronous reset
        assert r.mismatches == 0
        assert r.changes > 50                               # the counters did count: the check is not vacuous
    assert res[1].cells.get("sg13g2_mux2_1", 0) + res[1].cells.get("sg13g2_nand2_1", 0) > 0
