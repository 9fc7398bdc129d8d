"""CI's accuracy gates on the fixed sample of every cell kind, judged against UNMET.md's left-out
table (ifstac.leftout.judge): the written Liberty against direct ngspice per timing group at typ
(the left-out cells' tables measured the same way); the CSM against direct ngspice on unseen
waveforms at typ (tests/sim/test_kinds.py) and at fast_1p65V, whose library is written here.
Each fails on a miss not on the table, on a listed cell in a written file, and on a listed item
found passing on its row's own cases ("passes now: remove its row").  On the measured items, one
planted miss just past the bar fails alone and one just inside passes."""
import subprocess
import sys

import pytest
from conftest import CELLS, own_and_settled

from ifstac.compare import compare_spice
from ifstac.csm.model import load, model_path
from ifstac.emit_cmd import liberty_items
from ifstac.leftout import Item, judge, left_out, parse_table, read_table
from ifstac.liberty.reader import read_liberty

SAMPLE = CELLS.split(",")


def _planted(rows, figure, corner, items, **kw):
    """For each unlisted item in turn: its error set just past the bar fails the gate naming it
    alone; just inside, the gate passes."""
    listed = left_out(rows, corner, "schematic")
    free = [k for k, it in enumerate(items) if not any(r.covers(it.cell, it.arc) for r in listed.get(it.cell, []))]
    assert free
    for k in free:
        for e, n in ((0.0501, 1), (0.0499, 0)):
            got = [Item(it.cell, it.arc, e, it.where) if i == k else it for i, it in enumerate(items)]
            # items of the same arc (another timing group) keep their own errors: only this one moves
            bad = judge(rows, figure, corner, "schematic", got, **kw)
            assert len(bad) == n, (items[k], e, bad)
            if n:
                assert bad[0].startswith(f"miss: {items[k].cell} {items[k].arc} ") and "5.01%" in bad[0]


@pytest.fixture(scope="module")
def liberty_results(kit, typ, emitted, left_typ, runner, build_dir):
    lib = read_liberty(emitted)
    written = [g.args[0] for g in lib.find_groups("cell")]
    gone = [g.args[0] for g in read_liberty(left_typ).find_groups("cell")]
    models = {c: load(model_path(build_dir, c, typ.name)) for c in written + gone}
    res = compare_spice(kit, typ, emitted, written, runner, models=models)
    return written, res, compare_spice(kit, typ, left_typ, gone, runner, models=models) if gone else []


def test_typ_library_leaves_out_what_the_table_lists(kit, typ, emitted):
    rows = read_table(kit=kit)
    left = left_out(rows, typ, "schematic")
    written = [g.args[0] for g in read_liberty(emitted).find_groups("cell")]
    assert "sg13g2_sdfbbp_1" in left and "sg13g2_sdfbbp_1" not in written
    assert sorted(written + [c for c in SAMPLE if c in left]) == sorted(SAMPLE)
    out = (emitted.parent / "emit.stdout").read_text()
    for c in left:
        if c in SAMPLE:
            line = next(x for x in out.split("\n") if x.startswith(f"left out {c} at typ (schematic): "))
            assert all(f"{r.arc}: " in line and f"{r.measured:.2%}" in line for r in left[c])
    assert judge(rows, "liberty", typ, "schematic", [], written=written) == []
    # a row naming a cell the file holds: CI fails
    planted = rows + parse_table("## Left out of the written libraries\n\n| cell | arc | corner | view | figure | "
                                 "bar | measured | command |\n|---|---|---|---|---|---|---|---|\n| sg13g2_dfrbp_1 | "
                                 "CLK:Q:rise | typ | schematic | liberty | 5% | 5.01% | `ifstac emit --lib` |\n")
    bad = judge(planted, "liberty", typ, "schematic", [], written=written)
    assert len(bad) == 1 and bad[0].startswith("listed but written: sg13g2_dfrbp_1 is in the library written at typ")


def test_liberty_against_direct_ngspice_gate(kit, typ, liberty_results):
    """Every timing group of every written cell, and of the left-out ones, against direct
    ngspice at the template's index points: nothing misses that the table does not list, and
    every listed item still misses (these are its row's own points)."""
    written, res, gone = liberty_results
    assert {r.cell for r in res} == set(written) and {r.cell for r in gone} == set(SAMPLE) - set(written)
    rows = read_table(kit=kit)
    items = liberty_items(res + gone)
    assert judge(rows, "liberty", typ, "schematic", items, written=written) == []
    _planted(rows, "liberty", typ, items, written=written)
    # the listed arc measured inside the bar in every group: "passes now"
    listed = [k for k, it in enumerate(items) if it.cell == "sg13g2_sdfbbp_1" and it.arc == "SET_B:Q_N:fall"]
    assert listed
    fixed = [Item(it.cell, it.arc, 0.0499, it.where) if k in listed else it for k, it in enumerate(items)]
    (bad,) = judge(rows, "liberty", typ, "schematic", fixed, written=written)
    assert bad.startswith("passes now: remove its row") and "sg13g2_sdfbbp_1 SET_B:Q_N:fall" in bad


def test_fast_1p65V_check_and_leakage_entries_by_value(kit, lib_1p65, runner):
    """Every timing-check entry of the fast_1p65V library bracketed and every leakage entry against
    its state's own `.op` (ifstac.check_values), as at typ."""
    from ifstac.check_values import bracket, check_entries, leakage_check, leakage_entries, missing_tables
    lib, _ = lib_1p65
    corner = kit.corner("fast_1p65V")
    cells = [c.args[0] for c in read_liberty(lib).find_groups("cell")]
    entries = check_entries(lib)
    assert entries and missing_tables(kit, corner, lib, cells) == []
    assert not [r.line() for r in bracket(kit, corner, entries, runner) if not r.ok]
    leaks = leakage_check(kit, corner, leakage_entries(lib), runner)
    assert len({r.entry.cell for r in leaks}) == len(cells)
    assert not [r.line() for r in leaks if not r.ok]


def test_fast_1p65V_library_leaves_out_the_listed_cells(kit, lib_1p65):
    """Four of the five cells the issue names (sg13g2_dfrbp_1's CLK:Q:rise measures 4.994% with
    today's models), and what the combinational cells' validation added."""
    lib, stdout = lib_1p65
    corner = kit.corner("fast_1p65V")
    rows = read_table(kit=kit)
    left = {c for c in left_out(rows, corner, "schematic") if c in SAMPLE}
    assert {"sg13g2_sdfbbp_1", "sg13g2_slgcp_1", "sg13g2_dllrq_1", "sg13g2_sdfrbp_2"} <= left
    g = read_liberty(lib)
    written = [c.args[0] for c in g.find_groups("cell")]
    assert written and sorted(written) == sorted(set(SAMPLE) - left)
    for c in left:
        assert f"left out {c} at fast_1p65V (schematic): " in stdout
        assert f"{c}: " + left_out(rows, corner, "schematic")[c][0].brief() in g.get("comment")
    assert judge(rows, "validate", corner, "schematic", [], written=written) == []


def test_csm_against_direct_ngspice_gate_at_fast_1p65V(kit, runner, build_dir, lib_1p65):
    """The second shipped corner: every arc of the sample cells written there, one waveform of
    each unseen family and one load.  The five left out stand on rows measured on 1,920 cases;
    four cases an arc here are not their own cases, so they could not clear them and are not run."""
    from ifstac.validate import arc_items, validate
    corner = kit.corner("fast_1p65V")
    written = [c.args[0] for c in read_liberty(lib_1p65[0]).find_groups("cell")]
    pts = validate(kit, corner, written, runner, build_dir, per_family=1, loads_per_wave=1, jobs=2)
    items = arc_items(pts)
    assert {it.cell for it in items} == set(written) and len(own_and_settled(pts)[0]) == 4 * len(items)
    rows = read_table(kit=kit)
    own = lambda r: r.same_cases(corner, 1, 1)
    assert judge(rows, "validate", corner, "schematic", items, own_cases=own, written=written) == []
    _planted(rows, "validate", corner, items, own_cases=own)


def test_spice_and_sdf_follow_the_table(kit, typ, emitted, build_dir, tmp_path):
    """`emit --spice` writes no subcircuits for a left-out cell and `emit --sdf` refuses a netlist
    with an instance of one (reconv.v's mux, left out at typ), one line, nothing written."""
    from pathlib import Path
    assert "sg13g2_mux2_1" in left_out(read_table(kit=kit), typ, "schematic"), \
        "sg13g2_mux2_1 is written at typ now: give this test another left-out cell"
    run = lambda *a: subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", *a, "--build", str(build_dir)],
                                    capture_output=True, text=True, timeout=1800)
    r = run("--spice", "--cells", "sg13g2_inv_1,sg13g2_mux2_1", "--out", str(tmp_path / "sp"))
    assert r.returncode == 0, r.stderr
    assert "left out sg13g2_mux2_1 at typ (schematic): " in r.stdout
    assert (tmp_path / "sp" / "sg13g2_inv_1_typ.csm.sp").is_file()
    assert not list((tmp_path / "sp").glob("sg13g2_mux2_1*"))
    reconv = Path(__file__).resolve().parent.parent / "cases" / "reconv.v"
    r = run("--lib", "--sdf", "--netlist", str(reconv), "--grid", "small", "--checks", "spice", "--cells",
            "sg13g2_inv_1", "--out", str(tmp_path / "sdf"))
    assert r.returncode == 1
    err = r.stderr.strip()
    assert "\n" not in err and "instance u5 is sg13g2_mux2_1, left out at typ (schematic)" in err, err
    assert not (tmp_path / "sdf").exists() or not list((tmp_path / "sdf").iterdir())
