"""`ifstac emit --lib` as the README leads with it, default grid and checks (no `--grid small`),
at typ on the combinational cells the typ library writes and one flip-flop: it exits 0, and
every point of every timing, check and power table of those cells is measured (the template's
full index, every value finite).  The internal-power points at which the default command once
stopped are compared with runs of their own with a fixed long tail."""
import math
import re

import numpy as np
import pytest

from conftest import DEFAULT_CELLS, early_result, not_ifstacs
from ifstac.liberty.reader import read_liberty
from ifstac.power import power_points
from ifstac.sta.compare import read_warnings

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint",
          "rise_power", "fall_power")


@pytest.fixture(scope="session")
def default_lib(early):
    """`ifstac emit --lib --cells DEFAULT_CELLS` with every other option at its default (started
    at the first test: conftest.EARLY)."""
    _, out = early_result(early, "default_lib")
    return out / "ifstac_typ.lib"


def unmeasured(lib_path, corner, cells) -> list[str]:
    """What is not measured in full in the library: a table whose index is not its template's
    full index (the kit's template for delay, constraint and pulse width; 3 x 3 for power), a
    row missing or short, a value not finite, a cell or table kind or check missing."""
    from ifstac.emit import template_indices
    lib = read_liberty(lib_path)
    templates = {g.args[0]: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}
    idx = template_indices(corner)
    full = {"ifstac_delay": [idx["delay"][0], idx["delay"][1]], "ifstac_constraint": list(idx["constraint"]),
            "ifstac_mpw": [idx["mpw"][0]], "ifstac_power": None}
    bad = []
    for name, want in full.items():
        t = templates.get(name)
        if t is None:
            bad.append(f"template {name} missing")
            continue
        got = [t.get_attr(k).floats() for k in ("index_1", "index_2") if t.get_attr(k) is not None]
        if want is None:
            want = [power_points(x) for x in idx["delay"]]
        if [len(x) for x in got] != [len(x) for x in want] or not np.allclose(sum(got, []), sum(want, []),
                                                                               rtol=1e-6):
            bad.append(f"template {name}: index {got}, the kit's full index {want}")
    for c in cells:
        cell = lib.find_group("cell", c)
        if cell is None:
            bad.append(f"{c} not written")
            continue
        kinds = set()
        for g in cell.walk():
            if g.kind not in TABLES:
                continue
            kinds.add(g.kind)
            t = templates.get(g.args[0] if g.args else "")
            if t is None:
                bad.append(f"{c} {g.kind} line {g.line}: template {g.args} not in the library")
                continue
            axes = []
            for k in ("index_1", "index_2"):
                own, tk = g.get_attr(k), t.get_attr(k)
                if own is not None and (tk is None or own.floats() != tk.floats()):
                    bad.append(f"{c} {g.kind} line {g.line}: own {k} is not its template's")
                if tk is not None:
                    axes.append(len(tk.floats()))
            shape = (axes[0], axes[1]) if len(axes) == 2 else (1, axes[0])
            rows = g.get_attr("values").rows()
            if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
                bad.append(f"{c} {g.kind} line {g.line}: rows of {[len(r) for r in rows]} values, expected "
                           f"{shape[0]} rows of {shape[1]}")
            if not all(math.isfinite(x) for r in rows for x in r):
                bad.append(f"{c} {g.kind} line {g.line}: a value not finite")
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
            if k not in kinds:
                bad.append(f"{c}: no {k}")
    ff = lib.find_group("cell", "sg13g2_dfrbp_1")
    if ff is not None and "sg13g2_dfrbp_1" in cells:
        have = {(p.args[0], t.get("timing_type")) for p in ff.find_groups("pin") for t in p.find_groups("timing")}
        for need in (("D", "setup_rising"), ("D", "hold_rising"), ("RESET_B", "recovery_rising"),
                     ("RESET_B", "removal_rising"), ("CLK", "min_pulse_width"), ("RESET_B", "min_pulse_width")):
            if need not in have:
                bad.append(f"sg13g2_dfrbp_1: no {need[1]} on {need[0]}")
    return bad


def test_every_table_point_is_measured(default_lib, typ):
    assert unmeasured(default_lib, typ, DEFAULT_CELLS) == []


def _garble(text: str, kind: str) -> str:
    """The library with one thing not measured: the first power table's last row cut, a delay
    value 'nan', dfrbp_1's recovery check named as another, or the power template cut to one
    point."""
    if kind == "row":
        a = text.index("rise_power (ifstac_power)")
        v = text.index("values (", a)
        e = text.index(");", v)
        rows = re.findall(r'"[^"]*"', text[v:e])
        return text[:v] + "values ( " + ", ".join(rows[:-1]) + " " + text[e:]
    if kind == "nan":
        v = text.index("values (", text.index("cell_rise (ifstac_delay)"))
        q = text.index('"', v) + 1
        return text[:q] + "nan" + text[text.index(",", q):]
    if kind == "check":
        return text.replace("timing_type : recovery_rising", "timing_type : recovery_falling")
    if kind == "template":
        i = text.index("index_1", text.index("power_lut_template (ifstac_power)"))
        return text[:i] + 'index_1 ("0.0186"' + text[text.index(");", i):]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["row", "nan", "check", "template"])
def test_a_garbled_library_is_not_measured_in_full(default_lib, typ, tmp_path, kind):
    bad = tmp_path / "garbled.lib"
    text = _garble(default_lib.read_text(), kind)
    bad.write_text(not_ifstacs(text))
    assert unmeasured(bad, typ, DEFAULT_CELLS) != []


def test_opensta_reads_the_default_library_without_warnings(default_lib):
    assert read_warnings(default_lib) == []


# The points at which the default command once stopped: sg13g2_nand2_1 B falling (A high), where
# the stack node charges in weak inversion after Y has risen, a supply current falling like 1/t
# (the power template's middle transition, smallest load); sg13g2_buf_1 A rising into the largest
# load, where the last 1% of the output's swing still draws C*0.01*VDD^2 = 4.3 fJ.
ONCE_STOPPED = [("sg13g2_nand2_1", "B:Y:rise", "B", "Y", 1, 0, 40e-9, "A&!B&Y"),
                ("sg13g2_buf_1", "A:X:rise", "A", "X", 1, 2, 80e-9, "A&X")]


@pytest.mark.parametrize("cell,arc_name,pin,out,si,ci,tail,after_when", ONCE_STOPPED, ids=lambda x: str(x))
def test_a_point_that_once_stopped_it_against_a_long_run(default_lib, kit, typ, runner, cell, arc_name, pin, out,
                                                         si, ci, tail, after_when):
    """The written rise_power there against a run of its own with a fixed long tail, integrated to
    its end less the leakage of the state it leaves (its .op) and C*VDD^2: within 5% (the
    nand2_1 tail after the window, about 0.035 fJ each doubling of the time, is in the
    reference and not in the table)."""
    from ifstac.csm.arcs import find_arcs
    from ifstac.emit import template_indices
    from ifstac.measure import integrate
    from ifstac.power import leakage_after, power_deck, power_points, state_snapshots
    from ifstac.sim import read_wrdata
    from ifstac.worst import open_bench
    b = open_bench(kit, typ, cell)
    parent = b.explore()[1]
    arc = {a.name: a for a in find_arcs(b)}[arc_name]
    idx = template_indices(typ)
    tu, cu = typ.header.time_unit, typ.header.capacitance_unit
    s, c = power_points(idx["delay"][0])[si] * tu, power_points(idx["delay"][1])[ci] * cu
    (v0,), = state_snapshots([(b, [arc])], runner)
    (after,), = leakage_after([(b, [arc])], runner)
    assert after.when == after_when
    deck, t_edge, _ = power_deck(b, parent, arc, v0, s, c, tail)
    w = read_wrdata(runner.run(deck).wave)
    t, i = w["time"], w["i(vdut)"]
    ref = integrate(t, -b.vdd * (i + after.current), t_edge, t[-1]) - c * b.vdd ** 2
    lib = read_liberty(default_lib)
    opin = lib.find_group("cell", cell).find_group("pin", out)
    ip = next(g for g in opin.find_groups("internal_power") if g.get("related_pin").strip('"') == pin
              and g.get("when") is None)
    # the library's energy unit is capacitive_load_unit x voltage_unit^2 (pF x V: pJ)
    got = np.array(ip.find_group("rise_power").get_attr("values").rows())[si, ci] * cu
    print(cell, arc_name, "written", got, "reference", ref)
    assert ref > 0 and abs(got - ref) <= 0.05 * ref, (got, ref)


def test_every_check_and_leakage_entry_of_the_default_library_by_value(default_lib, kit, typ, runner):
    """The full-grid tables (setup, hold, recovery and removal from sg13g2_dfrbp_1's check model,
    min_pulse_width by bisection) and every leakage entry, judged as the small library's are
    (ifstac.check_values; tests/sim/test_check_values.py plants the faults): every entry at every
    index point bracketed, every leakage entry against its state's own `.op`."""
    from ifstac.check_values import bracket, check_entries, leakage_check, leakage_entries
    entries = check_entries(default_lib)
    assert len({(e.cell, e.pin, e.timing_type, e.pin_edge) for e in entries}) == 9
    assert len(entries) == 6 * 16 + 3 * 4
    res = bracket(kit, typ, entries, runner)
    assert not [r.line() for r in res if not r.ok]
    leaks = leakage_check(kit, typ, leakage_entries(default_lib), runner)
    assert len(leaks) == sum(len(read_liberty(default_lib).find_group("cell", c).find_groups("leakage_power")) + 1
                             for c in DEFAULT_CELLS)
    assert not [r.line() for r in leaks if not r.ok]
