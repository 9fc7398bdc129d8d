"""calc against direct ngspice on a committed case; validation; the planted faults fail by value."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import copy_build, own_and_settled, pin_moving_arcs, start_validate_copy
from ifstac.csm.build import build_cells
from ifstac.validate import failures, validate

CASES = Path(__file__).resolve().parent.parent / "cases"


@pytest.fixture(scope="module")
def built(kit, typ, runner, build_dir):
    return build_cells(kit, typ, ["sg13g2_dfrbp_1"], runner, build_dir)


def test_calc_cli_on_case_matches_spice(kit, typ, runner, build_dir, built, tmp_path):
    """The committed RC-tail clock through a pi load: CSM within 5% of direct ngspice."""
    out = tmp_path / "q.csv"
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q",
                        "--wave", str(CASES / "clk_rc_tail.csv"), "--load", "pi:4f,300,12f", "--json",
                        "--out", str(out), "--plot", str(tmp_path / "q.png"), "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr
    got = json.loads(r.stdout)
    assert out.is_file() and (tmp_path / "q.png").is_file()
    # the same case, direct
    from ifstac.csm.arcs import find_arcs
    from ifstac.csm.direct import Load, direct_deck
    from ifstac.measure import arc_timing
    from ifstac.sim import read_wrdata
    from ifstac.validate import load_thresholds
    from ifstac.waveform import read_wave
    from ifstac.worst import open_bench
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    arc = next(a for a in find_arcs(b, states) if a.name == "CLK:Q:rise")
    t, v, _ = read_wave(CASES / "clk_rc_tail.csv")
    deck, t_edge = direct_deck(b, parent, arc, t, v, {"Q": Load(4e-15, 300, 12e-15)}, "case_rc_tail", [])
    res = runner.run(deck)
    w = read_wrdata(res.wave)
    tm = arc_timing(w["time"], w["v(clk)"], w["v(q)"], 1.2, load_thresholds(typ), True, True, t_edge - 1e-12)
    assert got["delay"] == pytest.approx(tm.delay, rel=0.05)
    assert got["slew"] == pytest.approx(tm.slew, rel=0.05)
    # the output waveform is in the JSON: from low to high, through its threshold `delay` after
    # the input's
    from ifstac.measure import last_crossing
    wf = got["waveform"]
    assert wf["node"] == "Q" and len(wf["t"]) == len(wf["v"]) > 50
    assert wf["v"][0] < 0.05 * 1.2 and wf["v"][-1] > 0.98 * 1.2
    t_in = last_crossing(t, v, 0.6, +1)
    assert last_crossing(wf["t"], wf["v"], 0.6, +1) - t_in == pytest.approx(got["delay"], abs=0.2e-12)
    # and on the terminal, a time/voltage table under the result line
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q",
                        "--wave", str(CASES / "clk_rc_tail.csv"), "--load", "pi:4f,300,12f", "--build",
                        str(build_dir)], capture_output=True, text=True, timeout=600)
    lines = r.stdout.splitlines()
    assert r.returncode == 0 and "delay" in lines[0] and "V(Q)" in lines[1]
    rows = [[float(x) for x in line.split()] for line in lines[2:]]
    assert len(rows) == 13 and rows[0][1] < 0.1 and rows[-1][1] > 1.1
    assert all(b[0] > a[0] for a, b in zip(rows, rows[1:]))


def test_calc_rebuilds_a_stale_model_file(build_dir, built, tmp_path):
    """A model file in the build folder whose key is not today's (another netlist, corner or
    build setting) is rebuilt by `calc`, not used: here the session's sg13g2_dfrbp_1 model with
    its key changed and its output stages' current tables scaled x3 (what a stale file could hold)."""
    from ifstac.csm.model import model_path
    b = copy_build(build_dir, tmp_path / "build", models=True)
    f = model_path(b, "sg13g2_dfrbp_1", "typ")
    d = json.loads(f.read_text())
    good_key = d["key"]
    d["key"] = "0" * len(good_key)

    def scale(x):
        if isinstance(x, dict):
            return {k: (np.multiply(v, 3).tolist() if k == "values" else scale(v)) for k, v in x.items()}
        return [scale(v) for v in x] if isinstance(x, list) else x
    d["arcs"] = [{**a, "output_stage": scale(a["output_stage"])} for a in d["arcs"]]
    f.write_text(json.dumps(d))
    for n in list(f.parent.glob(f.name.replace(".json", "") + "*")):
        if n != f:
            n.unlink()                          # no binary copy of the good file beside it
    args = ["calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q", "--wave", str(CASES / "clk_rc_tail.csv"),
            "--load", "pi:4f,300,12f", "--json"]
    run = lambda build: subprocess.run([sys.executable, "-m", "ifstac.cli", *args, "--build", str(build)],
                                       capture_output=True, text=True, timeout=900)
    r, ref = run(b), run(build_dir)
    assert r.returncode == 0 and ref.returncode == 0, r.stderr + ref.stderr
    assert json.loads(f.read_text())["key"] == good_key                 # rebuilt
    assert json.loads(r.stdout)["delay"] == pytest.approx(json.loads(ref.stdout)["delay"], rel=1e-9)


def test_calc_bad_wave_is_one_line(build_dir, built, tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("0,0\n1e-10,1.2\n5e-11,1.2\n")
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q",
                        "--wave", str(bad), "--build", str(build_dir)], capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1 and "bad.csv:3" in r.stderr
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q",
                        "--slew", "80p", "--load", "pi:4f", "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and "--load" in r.stderr


def test_validation_small(kit, typ, runner, build_dir, built):
    pts = validate(kit, typ, ["sg13g2_dfrbp_1"], runner, build_dir, per_family=1, loads_per_wave=1, jobs=2)
    own, settled = own_and_settled(pts)
    assert len(own) == 6 * 4 and len(settled) == 4 * len(pin_moving_arcs(kit, typ, "sg13g2_dfrbp_1")) > 0
    assert {p.family for p in pts} == {"tail", "rc", "plateau", "ramp"}
    assert not failures(pts), failures(pts)
    assert max(abs(p.delay_err) for p in pts) < 0.05


FAULTS = {"miller-x1000": "sg13g2_dfrbp_1", "length-2x": "sg13g2_dfrbpq_2", "wrong-q-state": "sg13g2_dfrbp_1"}


@pytest.fixture(scope="module")
def fault_runs(build_dir, built, tmp_path_factory):
    """The planted faults' `validate` copies, all started at once (after `built`, whose runs they
    share): fault -> a call that waits for its copy."""
    return {f: start_validate_copy(f, tmp_path_factory.mktemp(f"fault-{f}"), build_dir, c, False)
            for f, c in FAULTS.items()}


@pytest.mark.parametrize("fault,cell,failing", [
    ("miller-x1000", "sg13g2_dfrbp_1", {"CLK:Q:rise"}),
    ("length-2x", "sg13g2_dfrbpq_2", {"CLK:Q:fall", "RESET_B:Q:fall", "CLK:Q:rise"}),
])
def test_planted_faults_fail_on_value(fault_runs, fault, cell, failing):
    """A patch (tests/faults) applied to a copy of the package whose `validate` builds the model
    (its model files its own) and checks it against direct ngspice of the kit's netlist."""
    from ifstac.validate import caught, no_edge
    assert FAULTS[fault] == cell
    r, pts, _ = fault_runs[fault]()
    assert r.returncode == 1, r.stdout + r.stderr
    got = {k.split(" ", 1)[1]: v for k, v in caught(pts).items()}
    # every arc the fault touches is caught by a finite error above the bar, on its own arc
    assert set(got) == failing, got
    assert all(np.isfinite(v) and v > 0.05 for v in got.values())
    assert not no_edge(pts)
    # and the arcs it does not touch pass
    assert {k.split(" ", 1)[1] for k in failures(pts)} == failing


def test_wrong_q_state_output_stage_is_not_observable(built, fault_runs):
    """The output-stage table taken from the twin arc built in the opposite stored state (a patch
    on a copy) is the same table: the output inverter's DC sweep does not depend on the stored
    state, so both arcs' tables come from one deck, bit for bit; the planted model is the built
    one and validates."""
    from ifstac.csm.model import load
    r, pts, b = fault_runs["wrong-q-state"]()
    m, planted = load(built[0]), load(b / "models" / built[0].name)
    twins = [(a, t) for a in m.arcs for t in m.arcs
             if (t.pin, t.output) == (a.pin, a.output) and t.edge != a.edge]
    assert len(twins) == 4                                                     # the CLK arcs
    assert all(np.array_equal(a.out_table.values, t.out_table.values) for a, t in twins)
    for a, p in zip(m.arcs, planted.arcs):
        assert np.array_equal(a.out_table.values, p.out_table.values)
    assert r.returncode == 0, r.stdout + r.stderr
    assert len(own_and_settled(pts)[0]) == 6 * 4 and not failures(pts)


def test_calc_through_a_driver_resistance(kit, typ, runner, build_dir, built):
    """The waveform behind 2 kOhm: the pin is charged through the receiver C(V); CSM within 5%
    of ngspice with the same resistor, and slower than the ideal-source case."""
    from ifstac.csm.arcs import find_arcs
    from ifstac.csm.direct import Load, direct_deck
    from ifstac.csm.model import load
    from ifstac.dcalc.csm import calc
    from ifstac.measure import arc_timing
    from ifstac.sim import read_wrdata
    from ifstac.waveform import read_wave
    from ifstac.worst import open_bench
    m = load(built[0])
    am = m.arc("CLK", "Q", "rise")
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    arc = next(a for a in find_arcs(b, states) if a.name == "CLK:Q:rise")
    t, v, _ = read_wave(CASES / "clk_rc_tail.csv")
    ld = Load(4e-15, 300, 12e-15)
    deck, t_edge = direct_deck(b, parent, arc, t, v, {"Q": ld}, "case_rc_tail_2k", [], drive_r=2e3)
    w = read_wrdata(runner.run(deck).wave)
    ref = arc_timing(w["time"], w["v(clk)"], w["v(q)"], 1.2, m.thresholds, True, True, t_edge - 1e-12)
    got, res = calc(am, m.thresholds, t + t_edge, v, ld, drive=(2e3, m.receiver("CLK", "rise", am.state)))
    assert got.delay == pytest.approx(ref.delay, rel=0.05)
    assert got.slew == pytest.approx(ref.slew, rel=0.05)
    # the pin lags the source: its 50% crossing is later than the source's
    ideal, _ = calc(am, m.thresholds, t + t_edge, v, ld)
    assert got.t_in > ideal.t_in + 1e-12


def test_nand_stack_node(kit, typ, runner, build_dir):
    """sg13g2_nand2_1's B drives the bottom of the stack: the node between the series
    transistors is a stage and an axis of the output table, and B's arcs hold the bar."""
    (path,) = build_cells(kit, typ, ["sg13g2_nand2_1"], runner, build_dir)
    from ifstac.csm.model import load
    m = load(path)
    assert m.arc("B", "Y", "fall").out_table.names == ["B", "net1", "Y"]
    assert m.arc("A", "Y", "fall").out_table.names == ["A", "Y"]
    pts = validate(kit, typ, ["sg13g2_nand2_1"], runner, build_dir, per_family=1, loads_per_wave=1, jobs=2)
    assert not failures(pts), failures(pts)
