"""The extracted view (issue 14) on one flop and one combinational cell: Magic extraction,
netgen LVS and its net names, a planted layout fault, the CSM built from the extracted
netlist, and its Liberty against the shipped tables."""
import numpy as np
import pytest

from ifstac.cells import load_cell
from ifstac.cli import main
from ifstac.csm.build import build_cells
from ifstac.csm.model import load
from ifstac.dcalc.csm import calc
from ifstac.csm.direct import Load, ramp
from ifstac.emit import library, write_library
from ifstac.layout import magic
from ifstac.layout.extracted import extract_cell
from ifstac.layout.spice import Element, Extracted
from ifstac.leakage import leakage_many
from ifstac.sta.compare import read_warnings, run_dcalc
from ifstac.views import View

CELLS = ["sg13g2_dfrbp_1", "sg13g2_inv_1"]


@pytest.fixture(scope="module")
def ext(build_dir):
    return View("extracted", build_dir)


@pytest.mark.parametrize("name", CELLS)
def test_extracted_netlist_lvs_clean_in_schematic_names(kit, ext, build_dir, name):
    sch, lay = load_cell(kit, name), load_cell(kit, name, ext)
    assert lay.ports == sch.ports                       # Magic's label order reordered to the kit's
    assert sorted(lay.internal_nets) == sorted(sch.internal_nets)   # every net named by LVS's match
    assert lay.deck_name == name + "_ext" and lay.text.startswith(f".subckt {name}_ext ")
    assert {m.model for m in lay.mos} == {m.model for m in sch.mos}
    # the same transistors by total width per (model, gate net)
    wsum = lambda c: {k: round(sum(m.w for m in c.mos if (m.model, m.g) == k), 12)
                      for k in {(m.model, m.g) for m in c.mos}}
    assert wsum(lay) == wsum(sch)
    caps = [l for l in lay.text.splitlines() if l.startswith("C")]
    assert len(caps) > 5
    path, info = extract_cell(kit, name, build_dir)     # the finished folder is reused
    assert info["cap_total"] > 0.5e-15 and path.parent.name.startswith(name + "-")


def _alter(raw_fn):
    """magic.extract replaced by one whose netlist passes through raw_fn."""
    real = magic.extract

    def fake(kit, cell, folder):
        return raw_fn(real(kit, cell, folder))
    return fake


@pytest.mark.parametrize("change,needle", [
    (lambda t: t.replace("w=0.74u l=0.13u", "w=0.84u l=0.13u", 1), "w=8.4e-7"),
    (lambda t: t.replace("X9 VSS a_741_93# a_843_236#", "X9 VSS CLK a_843_236#", 1), "nets not matched"),
])
def test_lvs_mismatch_stops_with_one_line(monkeypatch, tmp_path, capsys, change, needle):
    monkeypatch.setattr(magic, "extract", _alter(lambda t: (change(t) if change(t) != t else
                                                            pytest.fail("the planted change did not apply"))))
    rc = main(["build", "--cells", "sg13g2_dfrbp_1", "--view", "extracted", "--build", str(tmp_path)])
    err = capsys.readouterr().err
    assert rc == 1
    assert err.count("\n") == 1 and "sg13g2_dfrbp_1: LVS mismatch" in err and needle in err
    assert not (tmp_path / "runs").exists() and not (tmp_path / "models").exists()   # nothing simulated


@pytest.fixture(scope="module")
def models(kit, typ, runner, build_dir, ext):
    e = {load(p).cell: load(p) for p in build_cells(kit, typ, CELLS, runner, build_dir, view=ext)}
    s = {load(p).cell: load(p) for p in build_cells(kit, typ, CELLS, runner, build_dir)}
    return e, s


def test_extracted_models_apart_and_slower(models, build_dir, typ):
    e, s = models
    assert (build_dir / "models" / f"sg13g2_dfrbp_1_{typ.name}_ext.csm.json").is_file()
    assert e["sg13g2_dfrbp_1"].netlist_sha != s["sg13g2_dfrbp_1"].netlist_sha
    # same chain, in the schematic's names
    a = e["sg13g2_dfrbp_1"].arc("CLK", "Q", "rise")
    assert [st.node for st in a.stages] == ["clkneg", "clkpos", "net5", "net1"]
    # the wiring capacitance slows every arc and loads every pin
    for cell in CELLS:
        th = e[cell].thresholds
        for am in e[cell].arcs:
            t, v = ramp(am.vdd, 100e-12, am.pin_edge == "rise", th["slew_lower_rise"], th["slew_upper_rise"],
                        th["slew_derate"])
            de = calc(am, th, t, v, Load(5e-15))[0].delay
            ds = calc(s[cell].arc(am.pin, am.output, am.edge), th, t, v, Load(5e-15))[0].delay
            assert 1.0 < de / ds < 1.5, (cell, am.pin, am.output, am.edge, de, ds)
        for p in {r.pin for r in e[cell].receivers}:
            assert e[cell].pin_cap(p) > s[cell].pin_cap(p)


def test_extracted_liberty_against_shipped(kit, typ, runner, build_dir, ext, models, tmp_path):
    e, _ = models
    leak = leakage_many(kit, typ, CELLS, runner, ext)
    out = tmp_path / f"ifstac_{typ.name}_extracted.lib"
    write_library(out, library(kit, typ, [e[c] for c in CELLS], leak, view=ext))
    assert read_warnings(out) == []
    pins = {"sg13g2_dfrbp_1": (["CLK", "D", "RESET_B"], ["Q", "Q_N"]), "sg13g2_inv_1": (["A"], ["Y"])}
    arcs = [("sg13g2_dfrbp_1", "CLK", "Q"), ("sg13g2_dfrbp_1", "CLK", "Q_N"), ("sg13g2_dfrbp_1", "RESET_B", "Q"),
            ("sg13g2_inv_1", "A", "Y")]
    mine, w1 = run_dcalc(out, pins, arcs, (0.05, 1.0), (0.002, 0.1))
    ship, _ = run_dcalc(typ.liberty, pins, arcs, (0.05, 1.0), (0.002, 0.1))
    assert not w1
    common = sorted(set(mine) & set(ship))
    assert len(common) == len(mine) == 7 * 4         # 7 arc edges x 2 slews x 2 loads
    err = np.array([(mine[k][0] - ship[k][0]) / ship[k][0] for k in common])
    assert np.median(np.abs(err)) <= 0.10
