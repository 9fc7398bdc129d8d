"""Releasing an asynchronous input that switches an output is an arc: sg13g2_dllrq_1 with the
latch open (GATE_N = 0) and D = 1, RESET_B rising makes Q rise.  The cell's typ tables hold
it (a `preset` group on Q, positive_unate, cell_rise and rise_transition), OpenSTA times it
(report_dcalc RESET_B rise -> Q rise), and its values agree with the direct ngspice table of
tests/fixtures/c-dllrq-reset-release (copied from the issue's case folder) within the bar."""
import re
from pathlib import Path

from ifstac.compare import BAR
from ifstac.liberty.reader import read_liberty
from ifstac.sta.compare import run_dcalc

CASE = Path(__file__).resolve().parent.parent / "fixtures" / "c-dllrq-reset-release" / "README.md"
CELL = "sg13g2_dllrq_1"


def reference() -> list[tuple[float, float, float, float]]:
    """(RESET_B transition ns, load pF, Q rise delay s, Q rise slew s) of the README's table."""
    out = []
    for n, ln in enumerate(CASE.read_text().split("\n"), 1):
        m = re.fullmatch(r"\| ([0-9.]+) ns \| ([0-9.]+) pF \| ([0-9.]+) ps \| ([0-9.]+) ps \|", ln.strip())
        if m:
            out.append((float(m.group(1)), float(m.group(2)), float(m.group(3)) * 1e-12, float(m.group(4)) * 1e-12))
        elif ln.startswith("| 0.") or ln.startswith("| 1."):
            raise AssertionError(f"{CASE}:{n}: cannot read {ln!r}")
    assert len(out) == 3, f"{CASE}: expected three rows, found {len(out)}"
    return out


def test_release_arc_in_the_typ_tables(typ_groups, typ):
    """In the file that holds the cell's typ timing groups: the written library, or while the
    left-out table keeps sg13g2_dllrq_1 out at typ (a held RESET_B, issue 54), the left-out tables."""
    emitted = typ_groups(CELL)
    lib = read_liberty(emitted)
    cell = lib.find_group("cell", CELL)
    assert cell is not None, f"{CELL} is not in {emitted}"
    q = next(p for p in cell.find_groups("pin") if p.args[0] == "Q")
    groups = [t for t in q.find_groups("timing") if t.get("related_pin").strip('"') == "RESET_B"]
    kinds = {t.get("timing_type"): t for t in groups if not t.get("when")}
    assert set(kinds) == {"clear", "preset"}, kinds.keys()
    pre, clr = kinds["preset"], kinds["clear"]
    assert pre.get("timing_sense") == "positive_unate" and clr.get("timing_sense") == "positive_unate"
    assert pre.find_group("cell_rise") is not None and pre.find_group("rise_transition") is not None
    assert pre.find_group("cell_fall") is None and clr.find_group("cell_rise") is None
    tu = typ.header.time_unit
    ins, outs = ["D", "GATE_N", "RESET_B"], ["Q"]
    refs = reference()
    got, warn = run_dcalc(emitted, {CELL: (ins, outs)}, [(CELL, "RESET_B", "Q")],
                          sorted({r[0] for r in refs}), sorted({r[1] for r in refs}))
    assert not warn
    for s, ld, d_ref, s_ref in refs:
        k = (CELL, "RESET_B", "rise", "Q", "rise", s, ld)
        assert k in got, f"OpenSTA prints no RESET_B rise -> Q rise at {s} ns, {ld} pF"
        d, sl = (x * tu for x in got[k])
        for what, x, ref in (("delay", d, d_ref), ("slew", sl, s_ref)):
            assert abs(x - ref) <= BAR * ref, (s, ld, what, x, ref)
        # the clear arc is still there, from the other edge
        assert (CELL, "RESET_B", "fall", "Q", "fall", s, ld) in got
