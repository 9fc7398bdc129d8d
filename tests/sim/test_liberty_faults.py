"""The emitted Liberty checked by value against direct ngspice, arc by arc, and planted
Liberty faults caught on their own arc (ifstac.compare): each fault a patch in tests/faults
applied to a copy of the package, whose `emit` writes the library the product then checks."""
import subprocess
import sys

import numpy as np
import pytest

from conftest import CopyRun, copy_build, patched_copy
from ifstac.compare import BAR, compare_shipped, compare_spice
from ifstac.csm.arcs import find_arcs
from ifstac.liberty.reader import read_liberty
from ifstac.worst import open_bench

CELLS = ["sg13g2_dfrbp_1", "sg13g2_inv_1"]


def _models(build_dir, typ):
    from ifstac.csm.model import load, model_path
    return {c: load(model_path(build_dir, c, typ.name)) for c in CELLS}


def _check(results, arcs):
    """The fault's arcs fail (in some group: the default or a conditional one) by a finite error
    above the bar; every other arc passes in every group."""
    by: dict = {}
    for r in results:
        by.setdefault(r.key, []).append(r)
    assert set(arcs) <= set(by)
    for k in arcs:
        bad = [r for r in by[k] if r.status == "fail"]
        assert bad and all(np.isfinite(r.worst) and r.worst > BAR for r in bad), [r.line() for r in by[k]]
    for k, rs in by.items():
        if k not in arcs:
            for r in rs:
                assert r.status == "pass", r.line()


def test_unfaulted_liberty_passes_every_arc(kit, typ, emitted, runner, build_dir):
    res = compare_spice(kit, typ, emitted, CELLS, runner, models=_models(build_dir, typ))
    want = {(c, a.pin, a.output, a.edge) for c in CELLS for a in find_arcs(open_bench(kit, typ, c))}
    assert {r.key for r in res} == want and len(want) == 8
    # dfrbp_1's reset arcs carry a when group each for CLK high and low, beside their default
    assert sorted(r.when for r in res if r.when) == ["!CLK", "!CLK", "CLK", "CLK"]
    assert all(len(r.points) == 4 for r in res)
    for r in res:
        assert r.status == "pass", r.line()
        assert {p.sta_from for p in r.points} == set(r.pin_edge.split("/"))   # timed from the edges that cause it


def _pairs(build_dir, typ, cells) -> set:
    from ifstac.csm.model import load, model_path
    pairs = set()
    for c in cells:
        m = load(model_path(build_dir, c, typ.name))
        pairs |= {f"{c} {g.pin} {g.pin_edge}->{g.output} {g.edge}" for g in m.arcs + m.state_arcs}
    return pairs


def test_shipped_comparison_over_every_arc(kit, typ, emitted, build_dir):
    """Every (input edge, output edge) pair of every arc of the emitted cells set apart, each at
    3 slews x 3 loads; the median over them within the bar."""
    cells = [g.args[0] for g in read_liberty(emitted).find_groups("cell")]
    res = compare_shipped(kit, typ, emitted, cells)
    assert not res.warnings
    got = set(res.errs) | {f"{m[0]} {m[1]} {m[2]}->{m[3]} {m[4]}" for m in res.missing}
    assert got == _pairs(build_dir, typ, cells)
    for k, (d, _) in res.errs.items():
        assert len(d) == 9, k
    assert res.median <= 25.0


def test_shipped_comparison_keys_a_non_unate_arcs_four_pairs(kit, typ, mux_lib, build_dir):
    """mux2 S->X (the file that holds its groups: see conftest's mux_lib) gives four pairs."""
    c = "sg13g2_mux2_1"
    res = compare_shipped(kit, typ, mux_lib, [c])
    assert not res.warnings
    got = set(res.errs) | {f"{m[0]} {m[1]} {m[2]}->{m[3]} {m[4]}" for m in res.missing}
    assert got == _pairs(build_dir, typ, [c])
    assert {k for k in got if k.startswith("sg13g2_mux2_1 S ")} == {
        f"sg13g2_mux2_1 S {a}->X {b}" for a in ("rise", "fall") for b in ("rise", "fall")}


def test_non_unate_mux_select_against_direct_ngspice(kit, typ, mux_lib, runner, build_dir):
    """sg13g2_mux2_1 S -> X: the default group timed by OpenSTA from both S edges (rise and fall
    input transitions set apart) against the greatest direct ngspice run over both sensitising
    states, and each conditional group (`!A0&A1` from the S edge X follows, `A0&!A1` from the
    other) against the run in its own state: every one within the bar."""
    from ifstac.csm.model import load, model_path
    c = "sg13g2_mux2_1"
    res = compare_spice(kit, typ, mux_lib, [c], runner, models={c: load(model_path(build_dir, c, typ.name))})
    sel = [r for r in res if r.pin == "S"]
    got = {(r.edge, r.when): r for r in sel}
    assert set(got) == {(e, w) for e in ("rise", "fall") for w in ("", "!A0&A1", "A0&!A1")}
    for e in ("rise", "fall"):
        d = got[(e, "")]
        assert d.pin_edge == "rise/fall" and len(d.points) == 8
        assert {p.sta_from for p in d.points} == {"rise", "fall"}
        assert got[(e, "!A0&A1")].pin_edge == e                       # X follows S
        assert got[(e, "A0&!A1")].pin_edge == ("fall" if e == "rise" else "rise")
    for r in res:
        assert r.status == "pass", r.line()


def _values_block(lines, table) -> tuple[int, int]:
    """[first, last) line indices of a written table's `values` attribute."""
    i = table.get_attr("values").line - 1
    j = i
    while ");" not in lines[j]:
        j += 1
    return i, j + 1


@pytest.mark.parametrize("edit", ["states-swapped", "default-from-one-state"])
def test_one_wrong_mux_select_group_is_caught_alone(kit, typ, mux_lib, runner, tmp_path, build_dir, edit):
    """A test-side edit of the emitted text (not a product switch) on sg13g2_mux2_1 S -> X rise:
    the cell_rise tables of its two conditional groups swapped (each state given the other's), or
    the default's cell_rise written from the faster state alone (the least, not the greatest).
    The check fails the edited groups by a finite error above the bar; every other group of the
    cell still passes."""
    from ifstac.csm.model import load, model_path
    from ifstac.liberty.reader import parse_liberty
    c = "sg13g2_mux2_1"
    text = mux_lib.read_text()
    lines = text.split("\n")
    cell = parse_liberty(text, "<emitted>").find_group("cell", c)
    sel = [t for t in cell.find_group("pin", "X").find_groups("timing") if t.get("related_pin").strip('"') == "S"]
    by = {(t.get("when") or '""').strip('"'): t for t in sel}
    fol, opp = by["!A0&A1"].find_group("cell_rise"), by["A0&!A1"].find_group("cell_rise")
    a, b = _values_block(lines, fol), _values_block(lines, opp)
    if edit == "states-swapped":
        lines[a[0]:a[1]], lines[b[0]:b[1]] = lines[b[0]:b[1]], lines[a[0]:a[1]]
        hit = {("rise", "!A0&A1"), ("rise", "A0&!A1")}
    else:
        d = _values_block(lines, by[""].find_group("cell_rise"))
        lines[d[0]:d[1]] = lines[a[0]:a[1]]
        hit = {("rise", "")}
    lib = tmp_path / f"ifstac_typ_{edit}.lib"
    lib.write_text("\n".join(lines))
    res = compare_spice(kit, typ, lib, [c], runner, models={c: load(model_path(build_dir, c, typ.name))})
    for r in res:
        if r.pin == "S" and (r.edge, r.when) in hit:
            assert r.status == "fail" and np.isfinite(r.worst) and r.worst > BAR, r.line()
        else:
            assert r.status == "pass", r.line()
    assert len([r for r in res if r.status == "fail"]) == len(hit)


# patch -> the arcs it touches (cell, pin, output, output edge)
LIB_FAULTS = {
    "rise-fall-swap": [("sg13g2_dfrbp_1", "CLK", "Q", "rise"), ("sg13g2_dfrbp_1", "CLK", "Q", "fall")],
    "unit-x1000": [("sg13g2_inv_1", "A", "Y", "rise")],
    "wrong-sense": [("sg13g2_inv_1", "A", "Y", "rise"), ("sg13g2_inv_1", "A", "Y", "fall")],
    "length-2x": [("sg13g2_inv_1", "A", "Y", "fall")],
}


@pytest.fixture(scope="module")
def fault_libs(emitted, build_dir, tmp_path_factory):
    """Each fault's copy `emit` (its own build folder: the session's runs shared, the model files
    copied; the length-2x copy builds sg13g2_inv_1 from its altered netlist into a model file of
    its own), all started at once: fault -> a call that waits for it and gives its library."""
    runs = {}
    for fault in sorted(LIB_FAULTS):
        d = tmp_path_factory.mktemp(f"libfault-{fault}")
        root = patched_copy(fault, d / "copy")
        b = copy_build(build_dir, d / "build", models=True)
        runs[fault] = (CopyRun(root, ["emit", "--lib", "--grid", "small", "--checks", "spice", "--cells",
                                      ",".join(CELLS), "--out", str(d / "lib"), "--build", str(b)]),
                       d / "lib" / "ifstac_typ.lib")

    def wait(fault: str):
        run, lib = runs[fault]
        run.ok()
        return lib
    return wait


@pytest.mark.parametrize("fault", sorted(LIB_FAULTS))
def test_liberty_fault_caught_on_its_arc(kit, typ, runner, build_dir, fault_libs, fault):
    """The copy's `emit` writes the library; the product's per-arc check against direct ngspice
    of the kit netlist fails every arc the fault touches by a finite error above the bar and
    passes every other."""
    lib = fault_libs(fault)
    _check(compare_spice(kit, typ, lib, CELLS, runner, models=_models(build_dir, typ)), LIB_FAULTS[fault])


def test_no_fault_switch_in_the_command_line():
    """Faults are planted by the tests on copies, never by the product: no `--fault` option."""
    for cmd in ("emit", "validate"):
        h = subprocess.run([sys.executable, "-m", "ifstac.cli", cmd, "--help"], capture_output=True, text=True,
                           timeout=60)
        assert h.returncode == 0 and "--fault" not in h.stdout
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--fault", "unit-x1000", "--cells",
                        "sg13g2_inv_1"], capture_output=True, text=True, timeout=60)
    assert r.returncode == 2 and "unrecognized arguments: --fault" in r.stderr
