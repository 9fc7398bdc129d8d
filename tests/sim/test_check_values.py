"""The written timing-check and leakage entries by value (ifstac.check_values): every entry of
the library CI writes (and of the check tables emit would write for the case's cells that the
left-out table keeps out) bracketed by runs made for the purpose, the issue's case
(tests/fixtures/c-check-values) against its README's values, and each planted fault (a patch
in tests/faults applied to a copy of the package) caught on the entries it touches."""
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CopyRun, copy_build, not_ifstacs, patched_copy
from ifstac.check_values import (CHECK_ABS, CHECK_REL, LEAK_REL, bracket, check_entries, half_width,
                                 leakage_check, leakage_entries, missing_tables)
from ifstac.constraint import candidate_checks
from ifstac.liberty.reader import read_liberty
from ifstac.worst import open_bench

CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-check-values" / "README.md"


def _key(e):
    return (e.cell, e.pin, e.timing_type, e.pin_edge, e.i, e.j)


@pytest.fixture(scope="module")
def held_out(kit, typ, runner, build_dir, tmp_path_factory):
    """The check tables `emit --lib --grid small --checks spice` writes, of the case's cells that
    UNMET.md's left-out table keeps out of the typ library (sg13g2_dllrq_1 and sg13g2_slgcp_1
    while they miss under a held related pin), made by emit's own functions into a file of
    their own (not a library: what their check entries are judged on); None where the library
    holds every cell the case names."""
    from ifstac.csm.build import build_cells
    from ifstac.csm.model import load
    from ifstac.emit import library, write_library
    from ifstac.emit_cmd import characterise_cells
    from ifstac.leftout import left_out, read_table
    from ifstac.views import SCHEMATIC
    left = left_out(read_table(kit=kit), typ, "schematic")
    cells = sorted({c for c, *_ in case_checks() if c in left})
    if not cells:
        return None
    models = [load(p) for p in build_cells(kit, typ, cells, runner, build_dir)]
    checks, _ = characterise_cells(kit, typ, cells, [], runner, small=True, view=SCHEMATIC, method="spice",
                                   build=build_dir)
    out = tmp_path_factory.mktemp("held_out") / "ifstac_typ_left_checks.lib"
    write_library(out, library(kit, typ, models, {}, checks=checks, view=SCHEMATIC))
    return out


def _files(emitted, held_out):
    return [emitted] + ([held_out] if held_out else [])


@pytest.fixture(scope="module")
def brackets(kit, typ, emitted, held_out, runner):
    return bracket(kit, typ, [e for f in _files(emitted, held_out) for e in check_entries(f)], runner)


@pytest.fixture(scope="module")
def leaks(kit, typ, emitted, runner):
    return leakage_check(kit, typ, leakage_entries(emitted), runner)


def test_every_check_entry_within_its_bracket(brackets, emitted, held_out, kit, typ):
    """Every timing-check table of every written cell (and of the case's left-out ones) is there,
    and each entry passes."""
    assert not [r.line() for r in brackets if not r.ok]
    cells = []
    for f in _files(emitted, held_out):
        mine = [g.args[0] for g in read_liberty(f).find_groups("cell")]
        assert missing_tables(kit, typ, f, mine) == []
        cells += mine
    want = set()
    for c in cells:
        want |= {(c, k[0], k[1], k[2]) for k in candidate_checks(open_bench(kit, typ, c))}
    got = {(r.entry.cell, r.entry.kind, r.entry.pin, r.entry.pin_edge) for r in brackets}
    assert got == want and len({k[0] for k in got}) >= 4
    assert all(r.states and len(r.above) == len(r.states) and 1 <= len(r.below) <= len(r.states) for r in brackets)
    # the other states at v - d run only where the verdict turns on them: the first state passed
    assert all(len(r.below) == 1 or (r.below[0] and len(r.below) == len(r.states)) for r in brackets)


def test_every_leakage_entry_against_its_states_op(leaks, emitted, kit, typ):
    assert not [r.line() for r in leaks if not r.ok]
    for c in {r.entry.cell for r in leaks}:
        n = len(open_bench(kit, typ, c).explore()[0])
        mine = [r for r in leaks if r.entry.cell == c]
        assert len(mine) == n + 1 and sum(1 for r in mine if not r.entry.when) == 1
    assert len({r.entry.cell for r in leaks}) == len(read_liberty(emitted).find_groups("cell"))


# --- the case: its README's reference values ---------------------------------------
def case_checks() -> list[tuple[str, str, str, str, float]]:
    """(cell, pin, timing_type, constrained edge, reference s) of the case README's check table.
    A row names one check, or two joined by ' / ' (two kinds, or two edges), with as many values."""
    rows = []
    for line in CASE.read_text().splitlines():
        m = re.match(r"\| (sg13g2_\w+) \| (\w+) ([a-z_ /]+?)(?: \((\w+)\))?(?:, ([a-z /]+))? \| ([-\d. /]+) ps \|", line)
        if not m:
            continue
        cell, pin, kinds, _, edges, vals = m.groups()
        kinds = [k.strip() for k in kinds.split("/")]
        edges = [e.strip() for e in (edges or "rise").split("/")]
        vals = [float(v) * 1e-12 for v in vals.split("/")]
        if len(kinds) == 1:
            kinds = kinds * len(vals)
        if len(edges) == 1:
            edges = edges * len(vals)
        assert len(kinds) == len(edges) == len(vals), line
        for k, e, v in zip(kinds, edges, vals):
            rows.append((cell, pin, k if "_" in k else f"{k}_rising", e, v))
    return rows


def case_leakage() -> list[tuple[str, str, float]]:
    """(cell, when, reference W): sg13g2_inv_1's bench value, and sg13g2_dfrbp_1's two named states
    (the cell alone) with the bench's loads, which the README gives, added."""
    text = " ".join(CASE.read_text().split())
    inv = float(re.search(r"sg13g2_inv_1 `!A&Y`: .*? bench, ([\d.]+) pW", text).group(1))
    lo, w_lo, hi, w_hi = re.search(r"no load: ([\d.]+) pW \(`([^`]+)`\) to ([\d.]+) pW \(`([^`]+)`\)", text).groups()
    loads = float(re.search(r"lie ([\d.]+) pW above each", text).group(1))
    return [("sg13g2_inv_1", "!A&Y", inv * 1e-12), ("sg13g2_dfrbp_1", w_lo, (float(lo) + loads) * 1e-12),
            ("sg13g2_dfrbp_1", w_hi, (float(hi) + loads) * 1e-12)]


def test_the_case_reads_every_row():
    assert len(case_checks()) == 16 and len(case_leakage()) == 3


def test_case_check_values_against_its_readme(emitted, held_out):
    """Each written check within max(CHECK_ABS, CHECK_REL) of the case's own bisection (a cell the
    left-out table keeps out of the library: its check tables as emit would write them)."""
    got = {(e.cell, e.pin, e.timing_type, e.pin_edge): e.value for f in _files(emitted, held_out)
           for e in check_entries(f)}
    bad = []
    for cell, pin, tt, edge, ref in case_checks():
        v = got.get((cell, pin, tt, edge))
        if v is None or not abs(v - ref) <= half_width(ref):
            bad.append(f"{cell} {pin} {tt} {edge}: written {v} against {ref * 1e12:.1f} ps")
    assert not bad


def test_case_leakage_against_its_readme(emitted):
    got = {(e.cell, e.when): e.value for es in leakage_entries(emitted).values() for e in es}
    for cell, when, ref in case_leakage():
        assert abs(got[(cell, when)] / ref - 1) <= LEAK_REL, (cell, when, got[(cell, when)], ref)


# --- the gates' own edges --------------------------------------------------------------
def test_half_width_is_the_larger_term():
    assert half_width(10e-12) == CHECK_ABS and half_width(-10e-12) == CHECK_ABS
    assert half_width(200e-12) == pytest.approx(CHECK_REL * 200e-12)
    assert half_width(-200e-12) == pytest.approx(CHECK_REL * 200e-12)


def _entry_lib(emitted, tmp_path, cell, pin, tt, edge, scale):
    """The library with one check entry scaled: the one test-side edit of emitted text here."""
    lines = emitted.read_text().split("\n")
    e = next(e for e in check_entries(emitted) if (e.cell, e.pin, e.timing_type, e.pin_edge) == (cell, pin, tt, edge))
    i = e.line - 1
    lines[i] = re.sub(r'"([^"]*)"', lambda m: '"' + ", ".join(f"{float(x) * scale:.6g}" for x in m.group(1).split(","))
                      + '"', lines[i], count=1)
    p = tmp_path / "one.lib"
    p.write_text(not_ifstacs("\n".join(lines)))
    return p, e


@pytest.mark.parametrize("side", [+1, -1])
def test_one_entry_just_past_its_bracket_fails_alone(kit, typ, emitted, runner, brackets, tmp_path, side):
    """sg13g2_dfrbp_1 D setup_rising rise moved by 2.5 d up (too large) or down (too small):
    that entry fails, the same table's other entries of the cell still pass."""
    cell, pin, tt, edge = "sg13g2_dfrbp_1", "D", "setup_rising", "rise"
    base = next(r for r in brackets if (r.entry.cell, r.entry.pin, r.entry.timing_type, r.entry.pin_edge) ==
                (cell, pin, tt, edge))
    v = base.entry.value
    scale = (v + side * 2.5 * half_width(v)) / v
    lib, _ = _entry_lib(emitted, tmp_path, cell, pin, tt, edge, scale)
    res = bracket(kit, typ, check_entries(lib, [cell]), runner)
    for r in res:
        hit = (r.entry.pin, r.entry.timing_type, r.entry.pin_edge) == (pin, tt, edge)
        assert r.ok != hit, r.line()
        if hit:
            assert ("too large" if side > 0 else "too small") in r.why


def test_a_removed_check_table_is_missing(kit, typ, emitted, tmp_path):
    """sg13g2_dfrbp_1's D hold group cut out of the file: both its tables are named missing."""
    text = emitted.read_text()
    cell = text.index("cell (sg13g2_dfrbp_1)")
    i = text.index("timing_type : hold_rising", cell)
    a = text.rindex("timing ()", cell, i)
    depth, j = 0, text.index("{", a)
    while True:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            break
        j += 1
    p = tmp_path / "nohold.lib"
    p.write_text(not_ifstacs(text[:a] + text[j + 1:]))
    assert sorted(missing_tables(kit, typ, p, ["sg13g2_dfrbp_1"])) == ["sg13g2_dfrbp_1 hold D fall",
                                                                         "sg13g2_dfrbp_1 hold D rise"]


def test_a_missing_or_unreadable_entry_fails(kit, typ, emitted, runner, tmp_path):
    text = emitted.read_text()
    i = text.index("cell_leakage_power")
    j = text.index("\n", i)
    p = tmp_path / "noleak.lib"
    p.write_text(not_ifstacs(text[:i] + text[j + 1:]))
    cell = leakage_entries(emitted)
    first = next(iter(cell))
    res = leakage_check(kit, typ, {first: leakage_entries(p)[first]}, runner)
    assert [r for r in res if not r.ok and "no cell_leakage_power" in r.why]
    # a when that names no state
    e = leakage_entries(emitted)["sg13g2_inv_1"]
    e[1].when = "A&Y"
    res = leakage_check(kit, typ, {"sg13g2_inv_1": e}, runner)
    assert [r for r in res if not r.ok and "names 0 stable states" in r.why]
    # a values line cut short
    garbled = re.sub(r'(rise_constraint \(ifstac_constraint\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*)'
                     r'values \("[^"]*"\);', r'\1', text, count=1)
    assert garbled != text
    g = tmp_path / "novalues.lib"
    g.write_text(not_ifstacs(garbled))
    from ifstac.errors import InputError
    with pytest.raises(InputError, match="expected index_1 and values"):
        check_entries(g)


# --- planted faults: patches on a copy of the package --------------------------------------
FAULT_CELLS = "sg13g2_dfrbp_1,sg13g2_dfrbpq_2"      # two flops the typ library writes


@pytest.fixture(scope="module")
def faulted(build_dir, emitted, tmp_path_factory):
    """name -> the library a patched copy writes, in a build folder of its own that shares the
    session's runs (every run of the writer's faults is there already; the least-state fault
    runs searches of its own) and a copy of its model files (no patch here alters a model).
    Every fault's copy is started at once, when the first test asks for one."""
    runs = {}
    for name, cells in [(f, FAULT_CELLS) for f in CHECK_FAULTS] + [(f, LEAK_CELLS) for f in LEAK_FAULTS]:
        root = patched_copy(name, tmp_path_factory.mktemp(f"copy-{name}"))
        out = tmp_path_factory.mktemp(f"lib-{name}")
        build = copy_build(build_dir, tmp_path_factory.mktemp(f"build-{name}"), models=True)
        runs[name] = (CopyRun(root, ["emit", "--lib", "--grid", "small", "--checks", "spice", "--cells", cells,
                                     "--out", str(out), "--build", str(build)]), out / "ifstac_typ.lib")

    def wait(name: str) -> Path:
        run, lib = runs[name]
        run.ok()
        return lib
    return wait


CHECK_FAULTS = ["check-x2", "check-half", "check-sign", "check-setup-for-hold", "check-edge-swap",
                "check-least-state"]
LEAK_FAULTS = {"leakage-x1000": "states", "leakage-least": "cell"}     # fault -> the entries it touches
LEAK_CELLS = "sg13g2_inv_1,sg13g2_dfrbp_1"


@pytest.mark.parametrize("fault", CHECK_FAULTS)
def test_check_fault_caught_on_the_entries_it_touches(kit, typ, emitted, runner, brackets, faulted, fault):
    """Every entry the fault moves by more than twice its bracket fails; every entry it leaves
    as it was passes; at least one entry is touched."""
    lib = faulted(fault)
    cells = FAULT_CELLS.split(",")
    orig = {_key(r.entry): r.entry.value for r in brackets if r.entry.cell in cells}
    res = bracket(kit, typ, check_entries(lib, cells), runner)
    touched = 0
    for r in res:
        v0 = orig.get(_key(r.entry))
        if v0 is None or abs(r.entry.value - v0) > 2 * half_width(v0):
            touched += 1
            assert not r.ok, r.line()
        elif r.entry.value == v0:
            assert r.ok, r.line()
    assert touched >= 1


@pytest.mark.parametrize("fault,touch", sorted(LEAK_FAULTS.items()))
def test_leakage_fault_caught_on_the_entries_it_touches(kit, typ, runner, faulted, fault, touch):
    lib = faulted(fault)
    res = leakage_check(kit, typ, leakage_entries(lib), runner)
    for r in res:
        hit = bool(r.entry.when) == (touch == "states")
        assert r.ok != hit, r.line()
        if hit:
            assert np.isfinite(r.error) and abs(r.error) > LEAK_REL


@pytest.mark.parametrize("scale,ok", [(1 + LEAK_REL + 0.002, False), (1 - LEAK_REL - 0.002, False),
                                      (1 + LEAK_REL - 0.002, True), (1 - LEAK_REL + 0.002, True)])
def test_one_leakage_entry_just_past_or_inside_its_bar(kit, typ, emitted, runner, leaks, scale, ok):
    """sg13g2_dfrbp_1's first leakage_power group scaled just past (or just inside) the bar on either
    side: that group alone fails (or passes); the cell's other entries pass."""
    es = leakage_entries(emitted, ["sg13g2_dfrbp_1"])["sg13g2_dfrbp_1"]
    target = next(e for e in es if e.when)
    target.value *= scale
    res = leakage_check(kit, typ, {"sg13g2_dfrbp_1": es}, runner)
    for r in res:
        assert r.ok == (ok or r.entry is not target), r.line()
