"""The emitted Liberty checked by value against direct ngspice, arc by arc, and planted
Liberty faults caught on their own arc (ifstac.compare, ifstac.lib_faults)."""
import subprocess
import sys

import numpy as np
import pytest

from ifstac.compare import BAR, check_points, compare_shipped, compare_spice
from ifstac.csm.arcs import find_arcs
from ifstac.lib_faults import plant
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
        assert {p.sta_from for p in r.points} == {r.pin_edge}      # timed from the edge that causes it


def test_shipped_comparison_over_every_arc(kit, typ, emitted):
    cells = [g.args[0] for g in read_liberty(emitted).find_groups("cell")]
    res = compare_shipped(kit, typ, emitted, cells)
    assert not res.warnings
    arcs = {f"{c} {a.pin}->{a.output} {a.edge}" for c in cells for a in find_arcs(open_bench(kit, typ, c))}
    got = set(res.errs) | {f"{m[0]} {m[1]}->{m[3]} {m[4]}" for m in res.missing}
    assert got == arcs
    # 3 slews x 3 loads per input edge: a non_unate arc (mux2 S->X) is timed from both input edges
    lib = read_liberty(emitted)
    edges = {}
    for cell in lib.find_groups("cell"):
        for pin in cell.find_groups("pin"):
            for t in pin.find_groups("timing"):
                if t.get("timing_type", "combinational") != "combinational":
                    continue
                n = 2 if t.get("timing_sense") == "non_unate" else 1
                for e in ("rise", "fall"):
                    edges[f"{cell.args[0]} {t.get('related_pin')}->{pin.args[0]} {e}"] = n
    assert any(n == 2 for n in edges.values())                  # the sample holds a non_unate arc
    for k, (d, _) in res.errs.items():
        assert len(d) == 9 * edges.get(k, 1), k
    assert res.median <= 25.0


@pytest.mark.parametrize("fault", ["rise-fall-swap", "unit-x1000", "wrong-sense"])
def test_liberty_fault_caught_on_its_arc(kit, typ, emitted, runner, tmp_path, build_dir, fault):
    pairs, loads = check_points(typ)
    text, planted = plant(fault, emitted.read_text(), CELLS, sorted({x for p in pairs for x in p}), loads)
    assert text != emitted.read_text()
    lib = tmp_path / f"ifstac_typ_fault-{fault}.lib"
    lib.write_text(text)
    _check(compare_spice(kit, typ, lib, CELLS, runner, models=_models(build_dir, typ)), planted.arcs)


def test_length_2x_by_the_command(kit, typ, build_dir, runner, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--compare", "--fault", "length-2x",
                        "--grid", "small", "--checks", "spice", "--cells", ",".join(CELLS), "--out", str(tmp_path),
                        "--build", str(build_dir)], capture_output=True, text=True, timeout=3000)
    assert r.returncode == 1, r.stderr
    assert "caught on sg13g2_inv_1 A->Y fall" in r.stdout
    lib = tmp_path / "ifstac_typ_fault-length-2x.lib"
    assert lib.is_file() and not (tmp_path / "ifstac_typ.lib").exists()
    _check(compare_spice(kit, typ, lib, CELLS, runner, models=_models(build_dir, typ)),
           [("sg13g2_inv_1", "A", "Y", "fall")])


def test_unknown_fault_is_one_line(build_dir, tmp_path):
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--fault", "nope", "--cells",
                        "sg13g2_inv_1", "--out", str(tmp_path), "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 1 and r.stderr.count("\n") == 1 and "--fault 'nope'" in r.stderr
