"""`ifstac build` on sg13g2_dfrbp_1 at typ: physical checks of the model it writes."""
import numpy as np
import pytest

from ifstac.csm.build import build_cells
from ifstac.csm.model import load, save
from ifstac.sim import Runner

STEADY_BOUND = 10e-9      # A: the output stage's current at its two steady states (leakage is ~0.1 nA)


@pytest.fixture(scope="module")
def dff_model(kit, typ, runner, build_dir):
    (path,) = build_cells(kit, typ, ["sg13g2_dfrbp_1"], runner, build_dir)
    return load(path)


def test_arcs(dff_model):
    names = sorted(f"{a.pin}:{a.output}:{a.edge}" for a in dff_model.arcs)
    assert names == ["CLK:Q:fall", "CLK:Q:rise", "CLK:Q_N:fall", "CLK:Q_N:rise", "RESET_B:Q:fall",
                     "RESET_B:Q_N:rise"]
    a = dff_model.arc("CLK", "Q", "rise")
    assert a.timing_type == "rising_edge" and a.vint == "net1"
    # the chain goes through the clock inverters found from the netlist
    assert [s.node for s in a.stages] == ["clkneg", "clkpos", "net5", "net1"]
    assert dff_model.arc("RESET_B", "Q", "fall").timing_type == "clear"


def test_output_stage_steady_states(dff_model):
    for a in dff_model.arcs:
        t, vdd = a.out_table, a.vdd
        # an inverter: input low -> output high is a steady state, and the reverse
        assert abs(t(0.0, vdd)) < STEADY_BOUND
        assert abs(t(vdd, 0.0)) < STEADY_BOUND
        # and it drives hundreds of microamps when it switches
        assert t(0.0, 0.0) > 100e-6 and t(vdd, vdd) < -100e-6


def test_output_stage_monotone(dff_model):
    for a in dff_model.arcs:
        t = a.out_table
        ax = t.axes[0]
        inside = (ax >= 0) & (ax <= a.vdd + 1e-9)
        v = t.values[np.ix_(inside, inside)]
        # more input: less current into the output; more output voltage: less current into it
        assert np.all(np.diff(v, axis=0) <= 1e-9)
        assert np.all(np.diff(v, axis=1) <= 1e-9)


def test_capacitances(dff_model):
    for r in dff_model.receivers:
        assert min(r.c) > 0, (r.pin, r.edge)
        assert 0.5e-15 < r.cap < 10e-15, (r.pin, r.cap)
    for a in dff_model.arcs:
        for s in a.stages:
            assert all(c >= 0 for c in s.cap) and all(c >= 0 for c in s.miller.values())
            assert max(s.cap) < 50e-15
        assert 0 < a.out_miller < 10e-15
    # the clock pin is larger than D, as its two inverters are larger than D's
    assert dff_model.pin_cap("CLK") > dff_model.pin_cap("D")


def test_model_file_round_trip(dff_model, tmp_path):
    p = tmp_path / "m.csm.json"
    save(dff_model, p)
    m2 = load(p)
    a, b = dff_model.arc("CLK", "Q", "rise"), m2.arc("CLK", "Q", "rise")
    assert np.array_equal(a.out_table.values, b.out_table.values)
    assert a.stages[2].table(0.1, 1.1, 0.6) == pytest.approx(b.stages[2].table(0.1, 1.1, 0.6), rel=1e-9)


def test_rebuild_runs_nothing(kit, typ, build_dir, dff_model):
    r = Runner(kit, build_dir, progress=False)
    build_cells(kit, typ, ["sg13g2_dfrbp_1"], r, build_dir)
    assert r.runs == 0


def test_failed_deck_stops_the_build(build_dir, tmp_path, dff_model):
    """A copy whose model builder takes sg13g2_dfrbp_1's tables from a netlist naming a transistor
    model the kit lacks (tests/faults/unknown-model.patch): `build` exits 1 with one line naming
    a deck, and writes no model file."""
    from conftest import copy_build, patched_copy, run_copy
    root = patched_copy("unknown-model", tmp_path / "copy")
    b = copy_build(build_dir, tmp_path / "build", models=False)
    r = run_copy(root, ["build", "--cells", "sg13g2_dfrbp_1", "--build", str(b), "--jobs", "2"])
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stderr.count("\n") == 1 and "deck.sp" in r.stderr
    assert not (b / "models").exists() or not list((b / "models").glob("*.json"))