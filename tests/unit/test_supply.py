"""The supply search's pieces that need no ngspice run: the adders as written by their
generator, the bisection on the 5 mV grid, the floor, and its one-line errors."""
import importlib.util
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from ifstac.errors import InputError
from ifstac.supply import FLOORS, GRID, EdgeTiming, Probe, Supply, floor_of

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def _make_rca():
    spec = importlib.util.spec_from_file_location("make_rca", ROOT / "bench" / "make_rca.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("n", [2, 8, 16])
def test_committed_adders_are_the_generators(n):
    assert (CASES / f"rca{n}.v").read_text() == _make_rca().rca(n)


def test_adder_carry_chain_is_one_a21oi_per_full_adder():
    text = _make_rca().rca(8)
    assert text.count("sg13g2_a21oi_1 fa") == 7
    assert text.count("  sg13g2_dfrbp_1 ") == 8 * 3 + 1       # a, b, sum per bit, and the carry out


def _fake_supply(threshold: float, clock: float = 1.0):
    """A Supply whose path 'needs' 1 + (threshold - vdd) * 10 (x clock): met at and above threshold."""
    s = Supply.__new__(Supply)
    s.clock = clock
    s.d = SimpleNamespace(netlist=SimpleNamespace(source="fake.v"))
    calls = []

    def probe(vdd):
        calls.append(round(vdd, 6))
        pe = SimpleNamespace(path=SimpleNamespace(name="p"), launch_edge="rise", end_edge="fall")
        need = clock * (1.0 + (threshold - vdd) * 10)
        return Probe(vdd, None, "fake", [EdgeTiming(pe, need * 0.9, 0.0, need * 0.1)], clock)
    return s, probe, calls


@pytest.mark.parametrize("threshold", [0.6012, 0.7333, 0.55, 1.1999])
def test_bisection_finds_the_lowest_passing_grid_point(threshold):
    s, probe, calls = _fake_supply(threshold)
    res = s.search(probe, 0.5, 1.2, "fake")
    want = math.ceil(threshold / GRID - 1e-9) * GRID
    assert res.vdd_min == pytest.approx(want)
    assert res.at(res.vdd_min).meets and not res.at(res.vdd_min - GRID).meets
    assert len(calls) <= 2 + math.ceil(math.log2((1.2 - 0.5) / GRID))
    assert calls[:2] == [1.2, 0.5]                             # the top and the floor are always run


def test_bisection_refuses_a_clock_not_met_at_the_top():
    s, probe, _ = _fake_supply(1.3)
    with pytest.raises(InputError, match="not met even at 1.200 V") as e:
        s.search(probe, 0.5, 1.2, "fake")
    assert "\n" not in str(e.value)


def test_bisection_stops_when_the_floor_meets():
    s, probe, calls = _fake_supply(0.4)
    res = s.search(probe, 0.5, 1.2, "fake")
    assert res.vdd_min is None and calls == [1.2, 0.5]


def test_floor():
    tt = SimpleNamespace(section="mos_tt", temperature=25.0)
    assert floor_of(tt, None) == FLOORS[("mos_tt", 25.0)]
    assert floor_of(tt, 0.9) == 0.9
    with pytest.raises(InputError, match="below .* the lowest VDD at which the adders' path arcs validate"):
        floor_of(tt, FLOORS[("mos_tt", 25.0)] - 0.05)
    with pytest.raises(InputError, match=r"no validated VDD floor \(FLOORS: where the adders' path arcs pass\) for mos_ss"):
        floor_of(SimpleNamespace(section="mos_ss", temperature=125.0), None)


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "ifstac.cli", *args], capture_output=True, text=True, cwd=ROOT)


def test_cli_bad_input_is_one_line(tmp_path):
    r = _cli("supply", str(CASES / "rca8.v"), "--clock", "5n", "--vdd-min", "0.3", "--build", str(tmp_path))
    assert r.returncode != 0 and "lowest VDD at which the adders' path arcs validate" in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1
    comb = tmp_path / "comb.v"
    comb.write_text("module comb (a, y);\n  input a;\n  output y;\n  sg13g2_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    r = _cli("supply", str(comb), "--clock", "5n", "--build", str(tmp_path))
    assert r.returncode != 0 and "no register-to-register path" in r.stderr
    assert len(r.stderr.strip().splitlines()) == 1
    r = _cli("supply", str(CASES / "rca8.v"), "--clock", "-5n", "--build", str(tmp_path))
    assert r.returncode != 0 and "--clock" in r.stderr and len(r.stderr.strip().splitlines()) == 1
