"""Pure parts of the timing checks, Liberty/SDF conditions and table lookup (no simulator)."""
import numpy as np
import pytest

from ifstac.constraint import _pulse, candidate_checks, table_check
from ifstac.emit import when_terms
from ifstac.liberty.reader import parse_liberty
from ifstac.sdf import _interp
from ifstac.worst import open_bench


@pytest.fixture(scope="module")
def checks(kit, typ):
    out = {}
    for c in ("sg13g2_dfrbp_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1", "sg13g2_sdfrbp_2"):
        out[c] = candidate_checks(open_bench(kit, typ, c))
    return out


def test_flop_has_the_liberty_check_set(checks):
    got = {(k[0], k[1], k[2], v[0].timing_type) for k, v in checks["sg13g2_dfrbp_1"].items()}
    assert got == {("setup", "D", "rise", "setup_rising"), ("setup", "D", "fall", "setup_rising"),
                   ("hold", "D", "rise", "hold_rising"), ("hold", "D", "fall", "hold_rising"),
                   ("recovery", "RESET_B", "rise", "recovery_rising"), ("removal", "RESET_B", "rise", "removal_rising"),
                   ("mpw", "CLK", "rise", "min_pulse_width"), ("mpw", "CLK", "fall", "min_pulse_width"),
                   ("mpw", "RESET_B", "fall", "min_pulse_width")}


def test_flop_setup_state_switches_q(checks, kit, typ):
    # a setup check judged by pushout must start where the capture switches Q: D rising, Q low
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    for c in checks["sg13g2_dfrbp_1"][("setup", "D", "rise")]:
        assert b.vec(c.state)["CLK"] == 0 and b.vec(c.state)["D"] == 0
        assert c.output == "Q" and b.expected_outputs(c.state)["Q"] == 0
        assert c.when == {"RESET_B": 1}


def test_table_when_does_not_depend_on_the_worst_state(checks):
    # whichever candidate is worst (it moves with the corner), the table's `when` is the same: the
    # literals every candidate shares (sdfrbp_2's SCE setup: D != SCD either way, RESET_B high)
    for cell, ks in checks.items():
        for key, cands in ks.items():
            whens = {tuple(sorted(table_check(w, cands).when.items())) for w in cands}
            assert len(whens) == 1, (cell, key)
            common = dict(next(iter(whens)))
            assert all(all(c.when.get(k) == v for k, v in common.items()) for c in cands)
    sce = checks["sg13g2_sdfrbp_2"][("setup", "SCE", "rise")]
    assert len({tuple(sorted(c.when.items())) for c in sce}) > 1            # the states differ ...
    assert table_check(sce[0], sce).when == {"RESET_B": 1}                  # ... their table's condition does not


def test_latch_checks_are_against_the_closing_gate_edge(checks):
    ks = checks["sg13g2_dllrq_1"]
    assert ks[("setup", "D", "rise")][0].related == "GATE_N"
    assert ks[("setup", "D", "rise")][0].timing_type == "setup_rising"      # GATE_N rising closes the latch
    assert ("mpw", "GATE_N", "fall") in ks and ("mpw", "GATE_N", "rise") not in ks


def test_scan_and_clock_gate_conditions(checks):
    s = checks["sg13g2_sdfbbp_1"]
    assert s[("setup", "SCD", "rise")][0].when.get("SCE") == 1           # scan data matters only when SCE=1
    assert s[("setup", "D", "rise")][0].when.get("SCE") == 0
    assert {k[1] for k in s if k[0] == "recovery"} == {"RESET_B", "SET_B"}
    g = checks["sg13g2_slgcp_1"]
    assert g[("setup", "GATE", "rise")][0].related == "CLK"
    assert g[("setup", "GATE", "rise")][0].output == "GCLK"


def test_when_and_sdf_cond_agree():
    w, s = when_terms({"SCE": 1, "RESET_B": 1, "SET_B": 0})
    assert w == "RESET_B&SCE&!SET_B"
    assert s == "RESET_B == 1'b1 && SCE == 1'b1 && SET_B == 1'b0"
    # the same condition, read back term by term
    terms_w = {t.lstrip("!"): int(not t.startswith("!")) for t in w.split("&")}
    terms_s = {t.split(" == ")[0]: int(t[-1]) for t in s.split(" && ")}
    assert terms_w == terms_s


def test_pulse_is_cut_to_a_triangle_when_narrow():
    wide = _pulse(0.0, 1e-9, 0.2e-9, True)
    assert [v for _, v in wide] == [0.0, 1.0, 1.0, 0.0]
    tri = _pulse(0.0, 0.1e-9, 0.2e-9, True)
    assert len(tri) == 3 and tri[1][1] == pytest.approx(0.75) and tri[1][0] == pytest.approx(0.15e-9)
    low = _pulse(0.0, 1e-9, 0.2e-9, False)
    assert [v for _, v in low] == [1.0, 0.0, 0.0, 1.0]


def test_liberty_table_lookup():
    g = parse_liberty('''t () { rise_constraint (x) { index_1 ("1, 3"); index_2 ("10, 20");
        values ("0, 10", "20, 30"); } }''', "t.lib")
    tab = g.find_group("rise_constraint")
    assert _interp(tab, 2.0, 15.0) == pytest.approx(15.0)
    assert _interp(tab, 1.0, 20.0) == pytest.approx(10.0)
    g = parse_liberty('t () { rise_constraint (m) { index_1 ("1, 3"); values ("4, 8"); } }', "t.lib")
    assert _interp(g.find_group("rise_constraint"), 2.5, None) == pytest.approx(7.0)


def test_clear_and_preset_from_one_pin_are_two_iopaths():
    """sg13g2_dllrq_1's RESET_B clears Q on its fall and releases it on its rise: two IOPATH
    sources, each with its own edge, never one line that mixes them."""
    from types import SimpleNamespace as NS
    from ifstac.sdf import _sources
    clr = NS(pin="RESET_B", output="Q", edge="fall", pin_edge="fall", timing_type="clear")
    pre = NS(pin="RESET_B", output="Q", edge="rise", pin_edge="rise", timing_type="preset")
    for arcs in ([clr, pre], [pre, clr]):
        got = dict(_sources("RESET_B", arcs))
        assert set(got) == {"(negedge RESET_B)", "(posedge RESET_B)"}
        assert got["(negedge RESET_B)"] == [clr] and got["(posedge RESET_B)"] == [pre]
    ck = [NS(pin="CLK", output="Q", edge=e, pin_edge="rise", timing_type="rising_edge") for e in ("rise", "fall")]
    assert _sources("CLK", ck) == [("(posedge CLK)", ck)]
    comb = [NS(pin="A", output="Y", edge=e, pin_edge="fall", timing_type="combinational") for e in ("rise", "fall")]
    assert _sources("A", comb) == [("A", comb)]
