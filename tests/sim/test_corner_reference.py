"""Every corner CI writes a library at, against a reference that owes nothing to the project's
bench: a deck written here, in this file (the kit's transistor netlist of sg13g2_buf_1, the
corner's own section of cornerMOSlv.lib, VDD and temperature named in CORNER_MODELS below and
checked against the kit's shipped Liberty of that corner), an ideal linear ramp on A of the
Liberty transition (0-100% = transition / 0.6), a capacitor on X.  The written cell_rise,
cell_fall and transitions at two index points of each corner's table must be within 5%: a
library built with another corner's models is 15-22% off (tests/fixtures/c-corner-models).
The fault that does that (the bench's decks load mos_tt at every corner, a patch on a copy)
is planted and must fail here."""
import math
import re
from pathlib import Path

import pytest

from conftest import CopyRun, copy_build, not_ifstacs, patched_copy
from ifstac.liberty.reader import read_header, read_liberty
from ifstac.sim import Deck

BAR = 0.05
# corner -> (section of cornerMOSlv.lib, VDD in V, temperature in C, the kit's shipped Liberty)
CORNER_MODELS = {
    "typ": ("mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "typ_1p50V": ("mos_tt", 1.50, 25, "sg13g2_stdcell_typ_1p50V_25C.lib"),
    "slow": ("mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "slow_1p35V": ("mos_ss", 1.35, 125, "sg13g2_stdcell_slow_1p35V_125C.lib"),
    "fast": ("mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    "fast_1p65V": ("mos_ff", 1.65, -40, "sg13g2_stdcell_fast_1p65V_m40C.lib"),
}
CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-corner-models" / "README.md"
HEAD = """.lib '{models}' {section}
.include '{cells}'
.options num_threads=1
.temp {temp:g}
VDD vdd 0 {vdd:g}
"""
TAIL = """.tran 0.5p {tstop:.6g} 0 0.5p
.measure tran tin when v(%(inp)s)={half:.6g} %(nth)s
.measure tran tout when v(%(out)s)={half:.6g} {dir}=1
.measure tran tlo when v(%(out)s)={lo:.6g} {dir}=1
.measure tran thi when v(%(out)s)={hi:.6g} {dir}=1
.end
"""
DECK = ("* tests/sim/test_corner_reference.py: sg13g2_buf_1 A->X, {corner}\n" + HEAD + """\
VA a 0 PWL(0 {v0:g} 100p {v0:g} {t1:.6g} {v1:g})
X1 x a vdd 0 sg13g2_buf_1
C1 x 0 {load:.6g}
""" + TAIL % dict(inp="a", out="x", nth="{dir}=1"))
FLOP_DECK = ("* tests/sim/test_corner_reference.py: sg13g2_dfrbp_1 CLK->Q, {corner}\n" + HEAD + """\
* reset until 0.5 ns; a first 20 ps clock edge at 1 ns loads Q = {q0}; CLK falls at 2 ns, D goes
* to {q1} at 2.5 ns, and the clock edge under test starts at 3.5 ns
VR rb 0 PWL(0 0 0.5n 0 0.52n {vdd:g})
VD d 0 PWL(0 {d0:g} 2.5n {d0:g} 2.52n {d1:g})
VC clk 0 PWL(0 0 1n 0 1.02n {vdd:g} 2n {vdd:g} 2.02n 0 3.5n 0 {t1:.6g} {vdd:g})
X1 q qn clk d rb vdd 0 sg13g2_dfrbp_1
C1 q 0 {load:.6g}
""" + TAIL % dict(inp="clk", out="q", nth="rise=2"))


def kit_paths(kit):
    return kit.corner_lib, kit.cell_spice, kit.stdcell / "lib"


def reference_deck(kit, corner: str, tr: float, load: float, rise: bool, cell: str = "sg13g2_buf_1") -> Deck:
    """This file's own deck of the output's `rise` edge (sg13g2_buf_1 A->X, or sg13g2_dfrbp_1
    CLK->Q after CLK's previous fall 1.5 ns before): 50% to 50%, the 20-80% time (the kit's
    thresholds, derate 1: test_the_table_is_the_kits)."""
    section, vdd, temp, _ = CORNER_MODELS[corner]
    models, cells, _ = kit_paths(kit)
    ramp = tr / 0.6
    common = dict(corner=corner, models=models, section=section, cells=cells, temp=temp, vdd=vdd, load=load,
                  half=vdd / 2, dir="rise" if rise else "fall", lo=(0.2 if rise else 0.8) * vdd,
                  hi=(0.8 if rise else 0.2) * vdd)
    if cell == "sg13g2_buf_1":
        text = DECK.format(v0=0 if rise else vdd, v1=vdd if rise else 0, t1=100e-12 + ramp,
                           tstop=100e-12 + ramp + 6e-9, **common)
    else:
        assert cell == "sg13g2_dfrbp_1", cell
        text = FLOP_DECK.format(q0=0 if rise else 1, q1=1 if rise else 0, d0=0 if rise else vdd,
                                d1=vdd if rise else 0, t1=3.5e-9 + ramp, tstop=3.5e-9 + ramp + 6e-9, **common)
    return Deck(f"corner_reference_{cell}_{corner}_{'rise' if rise else 'fall'}_{tr:.4g}_{load:.4g}", text,
                measures=["tin", "tout", "tlo", "thi"])


def arc_tables(lib: Path, cell_name: str = "sg13g2_buf_1", pin: str = "A", out: str = "X") -> dict:
    """{(edge, 'delay'|'transition'): (index_1 in s, index_2 in F, rows in s)} of the cell's
    default (no `when`) PIN->OUT timing group; a missing cell, group or table is an
    AssertionError naming it."""
    h = read_header(lib)
    g = read_liberty(lib)
    cell = g.find_group("cell", cell_name)
    assert cell is not None, f"{lib}: no {cell_name}"
    tg = next((t for p in cell.find_groups("pin") if p.args[0] == out for t in p.find_groups("timing")
               if t.get("related_pin", "").strip('"') == pin and not t.get("when")), None)
    assert tg is not None, f"{lib}: {cell_name} has no {pin}->{out} timing group"
    templates = {t.args[0]: t for t in g.groups if t.kind == "lu_table_template"}
    out = {}
    for edge in ("rise", "fall"):
        for kind, name in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            t = tg.find_group(name)
            assert t is not None, f"{lib}: {cell_name} {pin}->{out} has no {name}"
            tmpl = templates.get(t.args[0]) if t.args else None
            i1 = (t.get_attr("index_1") or tmpl.get_attr("index_1")).floats()
            i2 = (t.get_attr("index_2") or tmpl.get_attr("index_2")).floats()
            rows = t.get_attr("values").rows()
            out[(edge, kind)] = ([x * h.time_unit for x in i1], [x * h.capacitance_unit for x in i2],
                                 [[v * h.time_unit for v in r] for r in rows])
    return out


ARCS = {"sg13g2_buf_1": ("A", "X"), "sg13g2_dfrbp_1": ("CLK", "Q")}


def items(kit, runner, libs: dict, points=None, cell: str = "sg13g2_buf_1") -> list[tuple[str, float, float]]:
    """(what, written, reference) for each corner -> library of `libs`, at two index points of the
    cell's table (its second and fourth on each axis, or the points given as (transition s,
    load F)); every reference deck run at once."""
    pin, out_pin = ARCS[cell]
    todo = []
    for corner, lib in libs.items():
        tabs = arc_tables(lib, cell, pin, out_pin)
        i1, i2, _ = tabs[("rise", "delay")]
        pts = points or [(i1[min(k, len(i1) - 1)], i2[min(k, len(i2) - 1)]) for k in (1, 3)]
        todo += [(corner, lib, tabs, tr, ld, edge) for tr, ld in pts for edge in ("rise", "fall")]
    res = runner.run_all([reference_deck(kit, c, tr, ld, e == "rise", cell) for c, _, _, tr, ld, e in todo])
    out = []
    for (corner, lib, tabs, tr, ld, edge), r in zip(todo, res):
        m = r.measures
        for kind, ref in (("delay", m["tout"] - m["tin"]), ("transition", m["thi"] - m["tlo"])):
            a1, a2, rows = tabs[(edge, kind)]
            hit = [(j, k) for j, x in enumerate(a1) for k, y in enumerate(a2)
                   if math.isclose(x, tr, rel_tol=1e-6) and math.isclose(y, ld, rel_tol=1e-6)]
            assert len(hit) == 1, f"{lib}: ({tr:g} s, {ld:g} F) is not an index point of {edge} {kind}"
            (j, k), = hit
            out.append((f"{corner} {cell} {out_pin} {edge} {kind} at {tr * 1e9:.4g} ns, {ld * 1e12:.4g} pF",
                        rows[j][k], ref))
    return out


def misses(got: list[tuple[str, float, float]], bar: float = BAR) -> list[str]:
    """Each written value more than `bar` off its reference (or not finite), as one line."""
    bad = []
    for what, w, r in got:
        e = (w - r) / r if math.isfinite(w) and math.isfinite(r) and r > 0 else math.nan
        if not abs(e) <= bar:
            bad.append(f"{what}: written {w * 1e12:.2f} ps, reference {r * 1e12:.2f} ps ({e:+.2%})")
    return bad


def test_the_table_is_the_kits(kit):
    """Each corner's section, VDD and temperature here are those of the kit's shipped Liberty of
    that corner (its nominal voltage and temperature, the section named by its process kind),
    and the thresholds the reference measures with are that file's."""
    models, _, libdir = kit_paths(kit)
    sections = {ln.split()[1] for ln in models.read_text().splitlines() if ln.upper().startswith(".LIB ")}
    for c, (section, vdd, temp, fname) in CORNER_MODELS.items():
        h = read_header(libdir / fname)
        assert section in sections and section == {"typ": "mos_tt", "slow": "mos_ss", "fast": "mos_ff"}[c.split("_")[0]]
        assert math.isclose(h.nom_voltage, vdd) and math.isclose(h.nom_temperature, temp), (c, h.nom_voltage,
                                                                                           h.nom_temperature)
        assert (h.input_threshold_rise, h.output_threshold_fall, h.slew_lower_rise, h.slew_upper_fall,
                h.slew_derate) == (0.5, 0.5, 0.2, 0.8, 1.0), c


def test_every_corner_library_against_its_own_models(kit, runner, corner_libs):
    """sg13g2_buf_1 in the library CI writes at each shipped corner (tests/sim/test_corners.py's
    six): delay and transition, both edges, two index points, within 5% of this file's deck."""
    got = items(kit, runner, corner_libs)
    assert len(got) == 6 * 8
    assert misses(got) == []
    print("\n".join(f"{w}: {v * 1e12:.2f} / {r * 1e12:.2f} ps" for w, v, r in got))


def test_one_value_just_past_the_bar_fails_alone():
    """Unequal made-up values, each side of the bar: one item 5.01% off fails alone (naming it),
    4.99% passes, either sign; a value not finite fails."""
    base = [(f"item {k}", (100 + k) * 1e-12, (100 + k) * 1e-12) for k in range(4)]
    for k in range(4):
        for f, n in ((1.0501, 1), (0.9499, 1), (1.0499, 0), (0.9501, 0), (math.nan, 1)):
            got = [(w, r * f if i == k else v, r) for i, (w, v, r) in enumerate(base)]
            bad = misses(got)
            assert len(bad) == n and all(b.startswith(f"item {k}:") for b in bad), (k, f, bad)


def test_a_garbled_library_fails(kit, corner_libs, tmp_path):
    """A library without sg13g2_buf_1's transition table, or with the cell gone, is an error
    naming what is missing, never a pass."""
    text = corner_libs["fast_1p65V"].read_text()
    for cut, what in (("rise_transition", "no rise_transition"), ("sg13g2_buf_1", "no sg13g2_buf_1")):
        bad = tmp_path / f"{cut}.lib"
        bad.write_text(not_ifstacs(text.replace(cut, "nothing_here")))
        with pytest.raises(AssertionError, match=what):
            arc_tables(bad)


def test_flop_at_fast_1p65V_against_its_own_models(kit, runner, lib_1p65):
    """sg13g2_dfrbp_1 CLK->Q in the fast_1p65V library CI writes (the flop the corner writes):
    delay and transition, both edges, two index points, within 5% of this file's deck."""
    got = items(kit, runner, {"fast_1p65V": lib_1p65[0]}, cell="sg13g2_dfrbp_1")
    print("\n".join(f"{w}: {v * 1e12:.2f} / {r * 1e12:.2f} ps" for w, v, r in got))
    assert len(got) == 8 and misses(got) == []


def case_rows(case: Path = CASE) -> list[tuple[float, float, list[float]]]:
    """(transition s, load F, [rise delay, rise transition, fall delay, fall transition] s) of the
    case README's table; a row that does not read is an error naming its line."""
    out = []
    for n, ln in enumerate(case.read_text().split("\n"), 1):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if not ln.startswith("|") or cells[0] in ("input transition", "") or set(cells[0]) <= set("-"):
            continue
        num = lambda c, unit: float(re.fullmatch(r"([0-9.]+) " + unit, c).group(1))
        try:
            tr = num(cells[0], "ns") * 1e-9
            ld = num(cells[1], "pF") * 1e-12
            vals = [num(c, "ps") * 1e-12 for c in cells[2:6]]
            assert len(cells) >= 6
        except (ValueError, IndexError, AttributeError, AssertionError):
            raise AssertionError(f"{case}:{n}: expected 'N ns | N pF | N ps x4', got {ln!r}") from None
        out.append((tr, ld, vals))
    assert out, f"{case}: no rows"
    return out


def test_case_readme_garbled_is_an_error(tmp_path):
    text = CASE.read_text()
    assert len(case_rows()) == 2
    for bad in (text.replace("72.12 ps", "72.12", 1), text.replace("| 0.3294 ns |", "| fast |", 1),
                text.split("| input transition")[0]):
        f = tmp_path / "README.md"
        f.write_text(bad)
        with pytest.raises(AssertionError, match=r"README.md(:\d+)?: "):
            case_rows(f)


def test_case_corner_models(kit, runner, lib_1p65):
    """tests/fixtures/c-corner-models: the fast_1p65V library CI writes against the case's values
    (bar 5%), and this file's deck reproduces the case's reference within 0.5%."""
    rows = case_rows()
    got = items(kit, runner, {"fast_1p65V": lib_1p65[0]}, points=[(tr, ld) for tr, ld, _ in rows])
    case = [(w, v, ref) for (w, v, _), ref in zip(got, [x for _, _, vals in rows for x in vals])]
    assert misses(case) == []
    assert misses([(w, r, ref) for (w, _, r), (_, _, ref) in zip(got, case)], bar=0.005) == []


def test_planted_typical_models_at_every_corner_fail(kit, runner, build_dir, tmp_path):
    """tests/faults/bench-mos-tt.patch: the copy's bench loads mos_tt whatever the corner; its
    fast_1p65V library of sg13g2_buf_1 (models of its own) fails every value here by more than
    10%."""
    root = patched_copy("bench-mos-tt", tmp_path / "copy")
    b = copy_build(build_dir, tmp_path / "build", models=False)
    CopyRun(root, ["emit", "--lib", "--cells", "sg13g2_buf_1", "--grid", "small", "--corner", "fast_1p65V",
            "--out", str(tmp_path / "lib"), "--build", str(b)]).ok()
    got = items(kit, runner, {"fast_1p65V": tmp_path / "lib" / "ifstac_fast_1p65V.lib"})
    print("\n".join(misses(got)))
    assert len(misses(got)) == len(got) == 8
    assert len(misses(got, bar=0.10)) == 8
