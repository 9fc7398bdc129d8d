"""`ifstac emit --lib` as the README leads with it, default grid and checks (no `--grid small`),
at typ on the combinational cells the typ library writes and one flip-flop: it exits 0, and
every point of every timing, check and power table of those cells is measured (the template's
full index, every value finite).  The internal-power point at which the default command once
stopped (sg13g2_nand2_1 B falling, Y rising, at the power template's middle transition and
smallest load) is compared with a run of its own integrated to a fixed 40 ns."""
import math
import subprocess
import sys

import numpy as np
import pytest

from ifstac.liberty.reader import read_liberty
from ifstac.sta.compare import read_warnings

DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1", "sg13g2_dfrbp_1"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint",
          "rise_power", "fall_power")


@pytest.fixture(scope="session")
def default_lib(build_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("default_lib")
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--cells", ",".join(DEFAULT_CELLS),
                        "--out", str(out), "--build", str(build_dir)], capture_output=True, text=True, timeout=3000)
    assert r.returncode == 0, r.stderr
    return out / "ifstac_typ.lib"


def _shape(tab, templates):
    """(rows, columns) the table must have: its own index or its template's."""
    t = templates[tab.args[0]]
    i1 = (tab.get_attr("index_1") or t.get_attr("index_1")).floats()
    i2 = tab.get_attr("index_2") or t.get_attr("index_2")
    return (len(i1), len(i2.floats())) if i2 is not None else (1, len(i1))


def test_every_table_point_is_measured(default_lib, typ):
    from ifstac.emit import template_indices
    lib = read_liberty(default_lib)
    templates = {g.args[0]: g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")}
    idx = template_indices(typ)
    full = {"ifstac_delay": (len(idx["delay"][0]), len(idx["delay"][1])),
            "ifstac_constraint": (len(idx["constraint"][0]), len(idx["constraint"][1])),
            "ifstac_mpw": (1, len(idx["mpw"][0])), "ifstac_power": (3, 3)}
    for name, dims in full.items():
        t = templates[name]
        i1, i2 = t.get_attr("index_1").floats(), t.get_attr("index_2")
        assert ((len(i1), len(i2.floats())) if i2 is not None else (1, len(i1))) == dims, name
    seen = {c: set() for c in DEFAULT_CELLS}
    for c in DEFAULT_CELLS:
        cell = lib.find_group("cell", c)
        assert cell is not None, f"{c} not written"
        for g in cell.walk():
            if g.kind not in TABLES:
                continue
            rows = g.get_attr("values").rows()
            n1, n2 = _shape(g, templates)
            assert full[g.args[0]] == (n1, n2), (c, g.kind, g.line)
            assert len(rows) == n1 and all(len(r) == n2 for r in rows), (c, g.kind, g.line)
            assert all(math.isfinite(x) for r in rows for x in r), (c, g.kind, g.line)
            seen[c].add(g.kind)
    for c in DEFAULT_CELLS:
        assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"} <= seen[c]
    ff = lib.find_group("cell", "sg13g2_dfrbp_1")
    kinds = {(p.args[0], t.get("timing_type")) for p in ff.find_groups("pin") for t in p.find_groups("timing")}
    assert {("D", "setup_rising"), ("D", "hold_rising"), ("RESET_B", "recovery_rising"),
            ("RESET_B", "removal_rising"), ("CLK", "min_pulse_width"), ("RESET_B", "min_pulse_width")} <= kinds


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
