"""`ifstac path`: flop-to-flop paths, CSM against one ngspice deck per path and OpenSTA."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent.parent / "cases"


def _path(build_dir, lib, *args):
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "path", *args, "--lib", str(lib), "--build", str(build_dir),
                        "--json"], capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, r.stderr
    return json.loads(r.stdout)


@pytest.fixture(scope="module")
def pipe4(build_dir, emitted):
    return _path(build_dir, emitted, str(CASES / "pipe4.v"), "--against", "spice,sta")


def test_pipe4_paths_and_fields(pipe4):
    names = sorted({(p["startpoint"], p["endpoint"], tuple(p["through"])) for p in pipe4})
    assert names == [("ff0/CLK", "ff1/D", ("u1", "u2")), ("ff1/CLK", "ff2/D", ("u3",)),
                     ("ff2/CLK", "ff3/D", ("u4", "u5", "u6"))]
    assert len(pipe4) == 6                               # both launch edges of each
    # the inverter pair and the nand invert once in all: Q rising arrives at D falling
    p = next(p for p in pipe4 if p["startpoint"] == "ff2/CLK" and p["launch_edge"] == "rise")
    assert p["end_edge"] == "fall"


def test_pipe4_csm_and_sta_within_ten_percent_of_spice(pipe4):
    for p in pipe4:
        assert 100e-12 < p["spice"] < 1e-9
        assert abs(p["csm"] - p["spice"]) <= 0.10 * p["spice"], p
        assert abs(p["sta"] - p["spice"]) <= 0.10 * p["spice"], p
        assert 0 < p["setup"] < 0.3e-9 and p["slack_csm"] == pytest.approx(2e-9 - p["setup"] - p["csm"])


def test_reconvergent_paths_under_a_clock_waveform(build_dir, emitted):
    got = _path(build_dir, emitted, str(CASES / "reconv.v"), "--against", "spice",
                "--wave", str(CASES / "clk_rc_tail.csv"))
    ends = {}
    for p in got:
        ends.setdefault(p["endpoint"], set()).add(tuple(p["through"]))
        assert abs(p["csm"] - p["spice"]) <= 0.10 * p["spice"], p
    assert ends["ffb/D"] == {("u1", "u4"), ("u2", "u3", "u4")}      # the two reconverging branches
    assert ends["ffc/D"] == {("u5",)}


def test_bad_netlist_is_one_line_error(build_dir, tmp_path, emitted):
    bad = tmp_path / "bad.v"
    bad.write_text("module m (input a, output y);\n  sg13g2_inv_9 u1 (.A(a), .Y(y));\nendmodule\n")
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "path", str(bad), "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=300)
    assert r.returncode != 0
    assert r.stderr.count("\n") == 1 and "bad.v:2" in r.stderr and "sg13g2_inv_9" in r.stderr


def test_wire_as_spef_read_and_used_by_opensta(build_dir, emitted, pipe4, tmp_path):
    spef = tmp_path / "W.spef"
    got = _path(build_dir, emitted, str(CASES / "pipe4.v"), "--against", "sta", "--wire", "pi:5f,500,10f",
                "--spef", str(spef))
    from ifstac.spef import read_spef
    nets = read_spef(spef.read_text(), str(spef)).nets
    path_nets = {"q0", "n1", "n2", "q1", "n3", "q2", "n4", "n5", "n6"}
    assert path_nets <= set(nets)
    for n in path_nets:                              # the pi: 5 fF at the driver, 500 ohm, 10 fF at the receivers
        total, net = nets[n]
        assert total == pytest.approx(15e-15, rel=1e-5) and [r for *_, r in net.res][0] == pytest.approx(500)
    # OpenSTA on its own: no warning, every net the SPEF names annotated (only the ports' and Q_N drivers not)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {emitted}\nread_verilog {CASES / 'pipe4.v'}\nlink_design pipe4\n"
                   f"read_spef {spef}\nreport_parasitic_annotation -report_unannotated\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0 and "Warning" not in r.stdout + r.stderr and "Error" not in r.stdout, r.stdout
    unannotated = set(r.stdout.split("unannotated drivers.")[1].split("Found")[0].split())
    assert unannotated == {"clk", "rst_n", "din", "sel", "ff0/Q_N", "ff1/Q_N", "ff2/Q_N", "ff3/Q_N"}
    assert "Found 0 partially unannotated drivers." in r.stdout
    # and uses it: each path is slower by about what the CSM finds (measured 0.87-0.90 of it)
    base = {(p["startpoint"], p["launch_edge"]): p for p in pipe4}
    for p in got:
        b = base[(p["startpoint"], p["launch_edge"])]
        assert p["spice"] is None
        assert 0.75 <= (p["sta"] - b["sta"]) / (p["csm"] - b["csm"]) <= 1.25, p
        assert abs(p["sta"] - p["csm"]) <= 0.10 * p["csm"]
