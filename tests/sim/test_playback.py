"""`ifstac emit --spice` and `validate --playback`: the CSM as ngspice subcircuits, played back
against direct transistor-level ngspice (the same cases and decks as `validate`)."""
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import validate_copy
from ifstac.csm.build import build_cells
from ifstac.csm.model import load
from ifstac.csm.spice import write_cell
from ifstac.playback import playback
from ifstac.sim import Deck
from ifstac.validate import failures

DFF_ARCS = {"CLK:Q:rise", "CLK:Q:fall", "CLK:Q_N:rise", "CLK:Q_N:fall", "RESET_B:Q:fall", "RESET_B:Q_N:rise"}


@pytest.fixture(scope="module")
def dff(kit, typ, runner, build_dir):
    (path,) = build_cells(kit, typ, ["sg13g2_dfrbp_1"], runner, build_dir)
    return load(path)


def test_emit_spice_cli(build_dir, dff, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--spice", "--cells", "sg13g2_dfrbp_1",
                        "--out", str(tmp_path), "--build", str(build_dir)], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, r.stderr
    sp = tmp_path / "sg13g2_dfrbp_1_typ.csm.sp"
    text = sp.read_text()
    heads = re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)
    # one subcircuit per arc, each with the kit cell's port order
    assert {h[0] for h in heads} == {f"sg13g2_dfrbp_1__{a.replace(':', '_')}" for a in DFF_ARCS}
    assert all(h[1] == "Q Q_N CLK D RESET_B VDD VSS" for h in heads)
    # the previous state on the chain nodes: CLK->Q rise starts with Q low and net1 (Q's driver input) high
    sub = text[text.index(".subckt sg13g2_dfrbp_1__CLK_Q_rise "):]
    ic = dict(re.findall(r"v\((\w+)\)=(\S+)", re.search(r"^\.ic (.*)$", sub, re.M).group(1)))
    assert float(ic["Q"]) < 0.01 and float(ic["net1"]) > 1.19
    files = re.findall(r'file="([^"]+)"', text)
    assert len(files) == sum(len(a.stages) + 1 for a in dff.arcs)
    assert all((tmp_path / f).is_file() for f in files)


def test_tables_in_ngspice_match_python_off_grid(dff, runner, tmp_path):
    """The XSPICE table2d/table3d sources, fed off-grid voltages (and some past the grid's edges,
    where both clamp), give the Python lookup's current."""
    a = dff.arc("CLK", "Q", "rise")
    tab2 = a.stages[0].table                       # I(CLK, clkneg)
    tab3 = next(s.table for s in a.stages if len(s.table.axes) == 3)     # I(clkneg, clkpos, net5)
    from ifstac.csm.spice import table_text
    rng = np.random.default_rng(1)
    pts2 = list(rng.uniform(-0.25, 1.45, (6, 2))) + [np.array([0.6137, 0.4421])]
    pts3 = list(rng.uniform(-0.25, 1.45, (6, 3))) + [np.array([0.3313, 0.8871, 0.5057])]
    (tmp_path / "t2.tbl").write_text(table_text(tab2, "2d"))
    (tmp_path / "t3.tbl").write_text(table_text(tab3, "3d"))
    lines = ["* table check", ".options num_threads=1",
             '.model m2 table2d (offset=0 gain=1 order=2 file="t2.tbl")',
             '.model m3 table3d (offset=0 gain=1 order=2 file="t3.tbl")']
    for i, p in enumerate(pts2 + pts3):
        ins = " ".join(f"%vd(x{i}_{k} 0)" for k in range(len(p)))
        lines += [f"V{i}_{k} x{i}_{k} 0 {x:.6f}" for k, x in enumerate(p)]
        lines += [f"A{i} {ins} %id(0 o{i}) {'m2' if len(p) == 2 else 'm3'}", f"R{i} o{i} 0 1k"]
    n = len(pts2) + len(pts3)
    lines += [".control", "op", *[f"print v(o{i})" for i in range(n)], ".endc", ".end"]
    res = runner.run(Deck("playback_table_check", "\n".join(lines) + "\n",
                          files={"t2.tbl": tmp_path / "t2.tbl", "t3.tbl": tmp_path / "t3.tbl"}))
    got = np.array([res.prints[f"v(o{i})"] / 1e3 for i in range(n)])
    want = np.array([tab2(*p) for p in pts2] + [tab3(*p) for p in pts3])
    scale = max(np.abs(tab2.values).max(), np.abs(tab3.values).max())
    assert np.abs(want).max() > 0.01 * scale                       # the points are not all where I ~ 0
    assert np.abs(got - want).max() < 1e-5 * scale, (got, want)


def test_playback_dff_and_latch_pass(kit, typ, runner, build_dir, dff):
    pts, calc = playback(kit, typ, ["sg13g2_dfrbp_1", "sg13g2_dllrq_1"], runner, build_dir, per_family=1,
                         loads_per_wave=1, jobs=2)
    assert len(pts) == (6 + 6) * 4          # dllrq_1: D, GATE_N rise/fall, RESET_B fall (clear) and rise (release)
    assert {p.arc for p in pts if p.cell == "sg13g2_dfrbp_1"} == DFF_ARCS
    assert not failures(pts), failures(pts)
    # the subcircuit integrates calc's ODE: both agree far inside the bar
    assert max(calc.values()) < 0.01, calc


def test_planted_cap_in_subckt_fails_on_value(build_dir, dff, tmp_path):
    """Every output's C(V) x10 in the subcircuits a patched copy writes (tests/faults/spice-cap-x10.patch)
    and plays back: every arc is named, by a value above the bar."""
    r, pts, _ = validate_copy("spice-cap-x10", tmp_path, build_dir, "sg13g2_dfrbp_1", True, "--playback")
    assert r.returncode == 1, r.stdout + r.stderr
    bad = failures(pts)
    assert {k.split(" ", 1)[1] for k in bad} == DFF_ARCS, bad
    assert all(np.isfinite(p.csm_delay) for p in pts)        # slower edges, not missing ones
    assert max(bad.values()) > 0.3


def test_playback_behind_a_driver_resistance(kit, typ, runner, build_dir, dff, tmp_path):
    """The committed RC-tail clock behind 2 kOhm: the subcircuit's receiver C(V) loads the pin; the
    playback is within 5% of direct ngspice with the same resistor and within 1% of calc --drive."""
    from pathlib import Path
    from ifstac.cells import load_cell
    from ifstac.csm.arcs import find_arcs
    from ifstac.csm.direct import Load, direct_deck
    from ifstac.dcalc.csm import calc
    from ifstac.measure import arc_timing
    from ifstac.playback import playback_deck
    from ifstac.sim import read_wrdata
    from ifstac.waveform import read_wave
    from ifstac.worst import open_bench
    cases = Path(__file__).resolve().parent.parent / "cases"
    am = dff.arc("CLK", "Q", "rise")
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    arc = next(a for a in find_arcs(b, states) if a.name == "CLK:Q:rise")
    t, v, _ = read_wave(cases / "clk_rc_tail.csv")
    ld = Load(4e-15, 300, 12e-15)
    deck, t_edge = direct_deck(b, parent, arc, t, v, {"Q": ld}, "case_rc_tail_2k", [], drive_r=2e3)
    w = read_wrdata(runner.run(deck).wave)
    ref = arc_timing(w["time"], w["v(clk)"], w["v(q)"], 1.2, dff.thresholds, True, True, t_edge - 1e-12)
    cell = load_cell(kit, "sg13g2_dfrbp_1")
    sp = write_cell(dff, cell.ports, cell.ground, tmp_path)
    pd = playback_deck(b, dff, am, t, v, ld, "pb_case_rc_tail_2k", sp, float(t[-1] - t[0]) + 3e-9, drive_r=2e3)
    w = read_wrdata(runner.run(pd).wave)
    got = arc_timing(w["time"], w["v(clk)"], w["v(q)"], 1.2, dff.thresholds, True, True)
    assert got.delay == pytest.approx(ref.delay, rel=0.05)
    assert got.slew == pytest.approx(ref.slew, rel=0.05)
    want, _ = calc(am, dff.thresholds, t, v, ld, drive=(2e3, dff.receiver("CLK", "rise", am.state)))
    assert got.delay == pytest.approx(want.delay, rel=0.01)
    assert got.slew == pytest.approx(want.slew, rel=0.01)
