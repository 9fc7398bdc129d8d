"""A point whose delay or slew was not measured (the library's, the CSM's or direct ngspice's)
fails both gates by name, whatever its place among the points: tests/fixtures/c-unmeasured-slew
(copied from the issue's case folder), every row of its table through the Liberty gate
(ifstac.compare.ArcResult, ifstac.emit_cmd.liberty_items) and the CSM gate (ifstac.validate),
each judged by ifstac.leftout.judge as CI judges them."""
import math
import re
from pathlib import Path
from types import SimpleNamespace as NS

import pytest

from ifstac.compare import ArcPoint, ArcResult
from ifstac.emit_cmd import liberty_items
from ifstac.leftout import judge, worst_abs
from ifstac.sta.compare import read_dcalc
from ifstac.validate import Point, arc_items, failures, not_measured, pct, summarise

CASE = Path(__file__).resolve().parent.parent / "fixtures" / "c-unmeasured-slew" / "README.md"
TYP = NS(name="typ", custom=False)
REF = {"delay": 100e-12, "slew": 20e-12}          # the README's direct ngspice values


def rows() -> list[tuple[int, dict, str]]:
    """(line, {(who, what): value s, NaN or None}, 'pass'|'fail') of the README's table; who is
    'model' (the library or the CSM: each gate reads its own) or 'ref' (direct ngspice)."""
    out = []
    lines = CASE.read_text().split("\n")
    k = next(i for i, ln in enumerate(lines) if ln.startswith("| input |"))
    for n in range(k + 2, len(lines)):
        ln = lines[n]
        if not ln.startswith("|"):
            break
        inp, verdict = [c.strip() for c in ln.strip().strip("|").split("|")]
        vals = {}
        for part in re.sub(r"\([^)]*\)", "", inp).split(","):
            m = re.fullmatch(r"\s*(library|CSM|direct ngspice) (delay|slew) (missing|NaN|[0-9.]+ ps)\s*", part)
            if not m:
                raise AssertionError(f"{CASE}:{n + 1}: cannot read {part.strip()!r}")
            who = "ref" if m.group(1) == "direct ngspice" else "model"
            v = m.group(3)
            vals[(who, m.group(2))] = None if v == "missing" else math.nan if v == "NaN" else float(v[:-3]) * 1e-12
        if not verdict.startswith(("fail", "pass")):
            raise AssertionError(f"{CASE}:{n + 1}: expected the verdict to start with fail or pass, got {verdict!r}")
        out.append((n + 1, vals, verdict[:4]))
    return out


def _value(vals, who, what):
    default = REF[what] if who == "ref" else {"delay": 101e-12, "slew": 20e-12}[what]
    return vals.get((who, what), default)


def liberty_verdict(vals, first: bool) -> tuple[str, str]:
    """The Liberty gate on the row's point beside a good one (before or after it): the arc's
    status and the gate's verdict on its item."""
    bad = ArcPoint((0.0966, 0.3294), 0.0234, 0.0966e-9, _value(vals, "ref", "delay"), _value(vals, "ref", "slew"),
                   _value(vals, "model", "delay"), _value(vals, "model", "slew"), "rise")
    good = ArcPoint((0.3294, 0.0966), 0.0234, 0.3294e-9, 100e-12, 20e-12, 100.5e-12, 20.1e-12, "rise")
    r = ArcResult("sg13g2_dfrbp_1", "CLK", "Q", "rise", "rise", [bad, good] if first else [good, bad])
    got = judge([], "liberty", TYP, "schematic", liberty_items([r]))
    return r.status, "pass" if not got else "fail"


def validate_verdict(vals, first: bool) -> tuple[list, str]:
    d, s = _value(vals, "model", "delay"), _value(vals, "model", "slew")
    bad = Point("sg13g2_dfrbp_1", "CLK:Q:rise", "ramp", "w1", "c1f", _value(vals, "ref", "delay"),
                _value(vals, "ref", "slew"), d, s)
    good = Point("sg13g2_dfrbp_1", "CLK:Q:rise", "rc", "w2", "c5f", 100e-12, 20e-12, 100.5e-12, 20.1e-12)
    pts = [bad, good] if first else [good, bad]
    got = judge([], "validate", TYP, "schematic", arc_items(pts))
    return pts, "pass" if not got else "fail"


def test_every_row_read():
    rs = rows()
    assert len(rs) == 7 and [v for *_, v in rs].count("pass") == 1


@pytest.mark.parametrize("first", [True, False])
def test_each_row_through_both_gates(first):
    for line, vals, want in rows():
        status, verdict = liberty_verdict(vals, first)
        assert verdict == want, (line, vals, status)
        if want == "fail":
            undefined = any(v is None or (isinstance(v, float) and math.isnan(v)) for v in vals.values())
            assert status == ("not measured" if undefined else "fail"), (line, status)
        pts, verdict = validate_verdict(vals, first)
        assert verdict == want, (line, vals)
        assert bool(failures(pts)) == (want == "fail"), (line, failures(pts))
        if any(isinstance(v, float) and math.isnan(v) for v in vals.values()):
            assert not_measured(pts) == ["sg13g2_dfrbp_1 CLK:Q:rise"]
            st = summarise(pts)["sg13g2_dfrbp_1 CLK:Q:rise"]
            fam = "ramp"
            worst = max(st[fam]["delay"][2], st[fam]["slew"][2], key=lambda x: math.isnan(x))
            assert pct(worst) == "not measured"


def test_worst_abs_in_both_orders():
    for errs in ([0.01, math.nan], [math.nan, 0.01], [0.01, None], [None, 0.01]):
        assert math.isnan(worst_abs(errs))
    assert worst_abs([0.01, -0.03]) == worst_abs([-0.03, 0.01]) == 0.03
    assert math.isinf(worst_abs([0.01, math.inf])) and math.isnan(worst_abs([]))


def test_a_missing_slew_line_is_none():
    """dcalc.tcl's output with one edge's Slew line removed: that edge reads (delay, None), which
    the Liberty gate calls not measured; the edge beside it keeps both values."""
    text = ("@@ 0.1 0.01 u0 CLK Q\nCLK ^ -> Q ^\nDelay = 0.252576\n\n"
            "CLK ^ -> Q v\nDelay = 0.231875\nSlew = 0.041278\n")
    got = read_dcalc(text, {"u0": "sg13g2_dfrbp_1"}, "x.lib")
    assert got[("sg13g2_dfrbp_1", "CLK", "rise", "Q", "rise", 0.1, 0.01)] == (0.252576, None)
    assert got[("sg13g2_dfrbp_1", "CLK", "rise", "Q", "fall", 0.1, 0.01)] == (0.231875, 0.041278)
    # the same edge from a second arc (a conditional group) without its slew: still not measured
    two = text + "@@ 0.1 0.01 u0 CLK Q\nCLK ^ -> Q v\nDelay = 0.3\n"
    assert read_dcalc(two, {"u0": "sg13g2_dfrbp_1"}, "x.lib")[
        ("sg13g2_dfrbp_1", "CLK", "rise", "Q", "fall", 0.1, 0.01)] == (0.3, None)
