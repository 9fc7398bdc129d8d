"""A real design: ORFS's gcd mapped by Yosys onto the typ library's cells (tests/cases/gcd/),
its worst setup path and its worst hold path as OpenSTA names them with the session's written
library, each timed by the CSM and by OpenSTA against its own ngspice deck (`ifstac path
--worst 1`, the 10% whole-path bar on both); the other paths: bench/report_design.py."""
import json
import subprocess
import sys
from pathlib import Path

GCD = Path(__file__).resolve().parents[1] / "cases" / "gcd" / "gcd_typ.v"


def test_gcd_worst_setup_and_hold_paths_against_spice(emitted, build_dir):
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "path", str(GCD), "--worst", "1", "--against",
                        "spice,sta", "--lib", str(emitted), "--build", str(build_dir), "--clock-slew", "80p",
                        "--period", "2.8n", "--json"], capture_output=True, text=True, timeout=3000)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    rows = json.loads(r.stdout)
    assert sorted({x["check"] for x in rows}) == ["hold", "setup"]
    setup = [x for x in rows if x["check"] == "setup"]
    assert len(setup) == 2 and all(len(x["through"]) >= 30 for x in setup)    # both launch edges, 41 gates
    for x in rows:
        for k in ("csm", "sta"):
            assert abs(x[k] - x["spice"]) <= 0.10 * x["spice"], (x["check"], x["launch_edge"], k, x[k], x["spice"])


def test_gcd_netlist_reads_whole(kit):
    from ifstac.path import open_design
    d = open_design(kit, GCD)
    cells = [i.cell for i in d.netlist.instances]
    assert len(cells) == 565 and cells.count("sg13g2_dfrbpq_2") == 35
    assert "req_msg[31]" in d.netlist.inputs and "resp_msg[0]" in d.netlist.outputs
