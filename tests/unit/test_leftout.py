"""The left-out table (UNMET.md, ifstac.leftout): its rows as the issue names the misses, its
parser's one-line errors, where a row stands, and the gate `judge` just past the bar on each
side for each of its three terms, one item of several at a time, in both orders."""
import math
import re
from pathlib import Path

import pytest

from ifstac.emit_cmd import CHECK_MODELS_COMPARED, check_method, leave_out
from ifstac.errors import InputError
from ifstac.kit import Corner
from ifstac.leftout import UNMET, Item, judge, left_out, parse_table, read_table

ROOT = Path(__file__).resolve().parent.parent.parent
HEAD = ("# x\n\n## Left out of the written libraries\n\n| cell | arc | corner | view | figure | bar | measured | "
        "command |\n|---|---|---|---|---|---|---|---|\n")


def row(cell="sg13g2_dllrq_1", arc="RESET_B:Q:fall", corner="fast", view="schematic", figure="validate",
        bar="5%", measured="5.02%", command="`ifstac validate --corner fast`"):
    return f"| {cell} | {arc} | {corner} | {view} | {figure} | {bar} | {measured} | {command} |\n"


def corner(name="fast", section="mos_ff", volts=1.32, temp=-40.0, custom=False):
    return Corner(name=name, liberty=Path("x.lib"), section=section, voltage=volts, temperature=temp, custom=custom)


FAST, TYP = corner(), corner("typ", "mos_tt", 1.2, 25.0)


def test_the_table_names_every_miss_the_issue_names(kit):
    got = {(r.cell, r.arc, r.corner, r.view, r.figure): r.measured for r in read_table(UNMET, kit=kit)}
    want = {("sg13g2_dllrq_1", "RESET_B:Q:fall", "fast", "schematic", "validate"): 0.0502,
            ("sg13g2_dllrq_1", "RESET_B:Q:fall", "typ_1p50V", "schematic", "validate"): 0.0524,
            ("sg13g2_sdfbbp_1", "SET_B:Q_N:fall", "fast_1p65V", "schematic", "validate"): 0.0698,
            # re-measured with each arc's cases in every state of its group (issue 46)
            ("sg13g2_slgcp_1", "CLK:GCLK:fall", "fast_1p65V", "schematic", "validate"): 0.0917,
            ("sg13g2_dllrq_1", "RESET_B:Q:fall", "fast_1p65V", "schematic", "validate"): 0.0573,
            ("sg13g2_sdfrbp_2", "CLK:Q_N:fall", "fast_1p65V", "schematic", "validate"): 0.0537,
            ("sg13g2_sdfbbp_1", "SET_B:Q_N:fall", "typ", "schematic", "liberty"): 0.0759,
            ("sg13g2_dfrbp_1", "CLK:Q_N:fall", "tt:<1.00V:25C", "schematic", "validate"): 0.0574,
            ("sg13g2_dfrbp_1", "CLK:Q_N:fall", "tt:0.80V:25C", "schematic", "validate"): 0.0707,
            ("sg13g2_dfrbp_1", "CLK:Q_N:fall", "tt:0.70V:25C", "schematic", "validate"): 0.0662,
            ("sg13g2_dfrbp_1", "RESET_B:Q_N:rise", "tt:0.70V:25C", "schematic", "validate"): 0.0516}
    for k, v in want.items():
        assert got[k] == pytest.approx(v), k
    # the issue's fifth at fast_1p65V, sg13g2_dfrbp_1 CLK:Q:rise (5.00% in the report before), measures
    # 4.994% with today's models: validate said "passes now" and its row went
    assert not any(k[0] == "sg13g2_dfrbp_1" and k[2] == "fast_1p65V" for k in got)
    ext = {k[:2] for k in got if k[3] == "extracted"}
    assert ext == {("sg13g2_dfrbp_1", a) for a in ("CLK:Q_N:rise", "CLK:Q_N:fall", "RESET_B:Q_N:rise")} | \
        {("sg13g2_sdfbbp_1", a) for a in ("CLK:Q_N:rise", "CLK:Q_N:fall", "RESET_B:Q_N:rise", "SET_B:Q_N:fall")}
    assert all(0.064 <= got[k] <= 0.09231 for k in got if k[3] == "extracted")
    assert all(v > 0.05 for v in got.values())


def test_a_bench_command_is_a_measuring_command():
    (r,) = parse_table(HEAD + row(command="`python3 bench/clock_history.py --corner fast`"), "U.md")
    assert r.command == "`python3 bench/clock_history.py --corner fast`" and not r.same_cases(None, 1, 1)


@pytest.mark.parametrize("text, where", [
    ("# x\n", "no section"),
    (HEAD.replace("| figure |", "| kind |"), ":5: expected the columns"),
    (HEAD.replace("|---|---|---|---|---|---|---|---|", "|===|"), ":6: expected the table's"),
    (HEAD + row(measured="5.02"), ":7: column measured: expected a percentage"),
    (HEAD + row(measured="4.99%"), ":7: column measured: 4.99% is within the bar"),
    (HEAD + row(measured="5.00%"), ":7: column measured: 5.00% is within the bar"),
    (HEAD + row(arc="RESET_B->Q fall"), ":7: column arc"),
    (HEAD + row(view="layout"), ":7: column view"),
    (HEAD + row(figure="shipped"), ":7: column figure"),
    (HEAD + row(corner="tt:0.9:25"), ":7: column corner"),
    (HEAD + row(command="ifstac validate"), ":7: column command"),
    (HEAD + row(command="`python3 scripts/x.py`"), ":7: column command"),
    (HEAD + row() + row().replace(" | fast |", " | fast | extra |"), ":8: expected 8 columns"),
    (HEAD + row() + "text after the table\n", ":8: expected a table row"),
])
def test_a_garbled_table_is_one_line_naming_its_line(text, where):
    with pytest.raises(InputError) as e:
        parse_table(text, "U.md")
    assert str(e.value).startswith("U.md") and where in str(e.value) and "\n" not in str(e.value)


def test_an_unknown_corner_or_a_missing_file_fails(kit, tmp_path):
    f = tmp_path / "U.md"
    f.write_text(HEAD + row(corner="nokit"))
    with pytest.raises(InputError, match=r"U.md:7: column corner: the kit has no corner 'nokit'"):
        read_table(f, kit=kit)
    with pytest.raises(InputError, match="cannot read"):
        read_table(tmp_path / "none.md")


def test_where_a_row_stands():
    (r,) = parse_table(HEAD + row())
    assert r.at(FAST, "schematic") and not r.at(FAST, "extracted") and not r.at(TYP, "schematic")
    (x,) = parse_table(HEAD + row(corner="tt:0.90V:25C"))
    c = lambda v, t=25.0, s="mos_tt": corner("c", s, v, t, custom=True)
    assert x.at(c(0.90), "schematic") and not x.at(c(0.905), "schematic") and not x.at(c(0.90, 27.0), "schematic")
    (lt,) = parse_table(HEAD + row(corner="tt:<1.00V:25C"))
    assert lt.at(c(0.95), "schematic") and lt.at(c(0.55), "schematic")
    assert not lt.at(c(1.00), "schematic") and not lt.at(c(1.05), "schematic")
    assert not lt.at(c(0.95, s="mos_ff"), "schematic") and not lt.at(c(0.95, 0.0), "schematic")
    assert not lt.at(TYP, "schematic")                  # a shipped corner is not a custom one
    both = parse_table(HEAD + row(corner="tt:<1.00V:25C", measured="5.74%") + row(corner="tt:0.80V:25C",
                                                                                  measured="7.07%"))
    assert [r.measured for r in left_out(both, c(0.80), "schematic")["sg13g2_dllrq_1"]] == [0.0707]
    assert [r.measured for r in left_out(both, c(0.85), "schematic")["sg13g2_dllrq_1"]] == [0.0574]
    (star,) = parse_table(HEAD + row(cell="*", arc="*"))
    assert star.covers("sg13g2_inv_1", "A:Y:rise")
    assert r.covers("sg13g2_dllrq_1", "RESET_B:Q:fall") and not r.covers("sg13g2_dllrq_1", "D:Q:rise")


def test_own_cases_from_the_rows_command():
    (r,) = parse_table(HEAD + row(command="`ifstac validate --corner fast --per-family 2 --loads 1`"))
    assert r.same_cases(FAST, 2, 1) and not r.same_cases(FAST, 8, 2) and not r.same_cases(TYP, 2, 1)
    (d,) = parse_table(HEAD + row(command="`ifstac validate --corner fast --report x.md`"))
    assert d.same_cases(FAST, 8, 2) and not d.same_cases(FAST, 1, 1)
    # a row measured by an `ifstac calc` case (its corner and validate's defaults in its words) is
    # not validate's own cases: a validate run that passes the arc does not clear it
    (k,) = parse_table(HEAD + row(command="`ifstac calc --cell sg13g2_dllrq_1 --corner fast --wave "
                                          "tests/fixtures/c-x/w.csv`"))
    assert not k.same_cases(FAST, 8, 2) and not k.same_cases(FAST, 1, 1)


SAMPLE = [Item("sg13g2_inv_1", "A:Y:rise", 0.010), Item("sg13g2_inv_1", "A:Y:fall", 0.012),
          Item("sg13g2_dfrbp_1", "CLK:Q:rise", 0.020), Item("sg13g2_dllrq_1", "RESET_B:Q:fall", 0.030)]


def _with(items, k, e):
    return [Item(it.cell, it.arc, e) if i == k else it for i, it in enumerate(items)]


@pytest.mark.parametrize("k", range(len(SAMPLE)))
def test_one_unlisted_miss_just_past_the_bar_fails_alone(k):
    rows = parse_table(HEAD + row(corner="typ"))       # listed at another corner only
    bad = judge(rows, "validate", FAST, "schematic", _with(SAMPLE, k, 0.0501))
    assert len(bad) == 1 and bad[0].startswith(f"miss: {SAMPLE[k].cell} {SAMPLE[k].arc} at fast") and "5.01%" in bad[0]
    assert judge(rows, "validate", FAST, "schematic", _with(SAMPLE, k, 0.0499)) == []
    assert judge(rows, "validate", FAST, "schematic", _with(SAMPLE, k, -0.0501)) != []     # signed errors too
    for e in (math.nan, math.inf):                      # no value is a miss, never a pass
        assert len(judge(rows, "validate", FAST, "schematic", _with(SAMPLE, k, e))) == 1


def test_a_listed_miss_passes_the_gate_only_at_its_own_corner_and_view():
    rows = parse_table(HEAD + row())
    items = _with(SAMPLE, 3, 0.0502)
    assert judge(rows, "validate", FAST, "schematic", items) == []
    assert judge(rows, "validate", FAST, "extracted", items)[0].startswith("miss: sg13g2_dllrq_1")
    assert judge(rows, "validate", TYP, "schematic", items)[0].startswith("miss: sg13g2_dllrq_1")


def test_passes_now_just_past_the_bar_on_the_rows_own_cases_only():
    rows = parse_table(HEAD + row(command="`ifstac validate --corner fast --per-family 8 --loads 2`"))
    own = lambda r: r.same_cases(FAST, 8, 2)
    other = lambda r: r.same_cases(FAST, 1, 1)
    passing = _with(SAMPLE, 3, 0.0499)
    bad = judge(rows, "validate", FAST, "schematic", passing, own_cases=own)
    assert len(bad) == 1 and bad[0].startswith("passes now: remove its row: UNMET.md line 7") and "4.99%" in bad[0]
    assert judge(rows, "validate", FAST, "schematic", _with(SAMPLE, 3, 0.0501), own_cases=own) == []
    assert judge(rows, "validate", FAST, "schematic", passing, own_cases=other) == []    # a subset: not stale
    assert judge(rows, "liberty", FAST, "schematic", passing) == []                     # another figure's row


@pytest.mark.parametrize("errs", [(0.040, 0.0499), (0.0499, 0.040)])
def test_passes_now_reports_the_greatest_of_a_rows_items_in_either_order(errs):
    rows = parse_table(HEAD + row(figure="liberty", command="`ifstac emit --lib --compare --corner fast`"))
    items = [Item("sg13g2_dllrq_1", "RESET_B:Q:fall", e, w) for e, w in zip(errs, ("default group", "when CLK"))]
    (bad,) = judge(rows, "liberty", FAST, "schematic", items)
    assert "measures 4.99%" in bad


@pytest.mark.parametrize("errs", [(0.040, 0.0501), (0.0501, 0.040)])
def test_one_group_still_missing_keeps_the_row_in_either_order(errs):
    rows = parse_table(HEAD + row(figure="liberty", command="`ifstac emit --lib --compare --corner fast`"))
    items = [Item("sg13g2_dllrq_1", "RESET_B:Q:fall", e) for e in errs]
    assert judge(rows, "liberty", FAST, "schematic", items) == []


def test_a_listed_cell_in_a_written_library_fails():
    rows = parse_table(HEAD + row() + row(cell="sg13g2_sdfbbp_1", arc="SET_B:Q_N:fall", corner="typ"))
    written = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]
    assert judge(rows, "validate", FAST, "schematic", [], written=written) == []
    bad = judge(rows, "validate", FAST, "schematic", [], written=written + ["sg13g2_dllrq_1"])
    assert len(bad) == 1 and bad[0].startswith("listed but written: sg13g2_dllrq_1 is in the library written at fast")
    assert judge(rows, "validate", TYP, "schematic", [], written=written + ["sg13g2_dllrq_1"]) == []
    star = parse_table(HEAD + row(cell="*", arc="*"))
    assert len(judge(star, "liberty", FAST, "schematic", [], written=written)) == 2


def test_emit_leaves_out_listed_cells_and_refuses_what_it_cannot_write(kit, tmp_path):
    from ifstac.views import SCHEMATIC
    fast = kit.corner("fast")
    rows = parse_table(HEAD + row())
    left = leave_out(kit, fast, SCHEMATIC, ["sg13g2_dllrq_1", "sg13g2_dfrbp_1"], None, table=rows)
    assert list(left) == ["sg13g2_dllrq_1"] and left["sg13g2_dllrq_1"][0].measured == pytest.approx(0.0502)
    assert leave_out(kit, kit.corner("typ"), SCHEMATIC, ["sg13g2_dllrq_1"], None, table=rows) == {}
    with pytest.raises(InputError, match=r"every cell asked for is left out at fast \(schematic\)"):
        leave_out(kit, fast, SCHEMATIC, ["sg13g2_dllrq_1"], None, table=rows)
    with pytest.raises(InputError, match=r"no library at fast \(schematic\)"):
        leave_out(kit, fast, SCHEMATIC, ["sg13g2_inv_1"], None, table=parse_table(HEAD + row(cell="*", arc="*")))
    v = tmp_path / "latch.v"
    v.write_text("module top (clk, d, r, q);\n  input clk, d, r;\n  output q;\n"
                 "  sg13g2_dllrq_1 u1 (.GATE_N(clk), .D(d), .RESET_B(r), .Q(q));\nendmodule\n")
    with pytest.raises(InputError, match=r"latch.v: instance u1 is sg13g2_dllrq_1, left out at fast"):
        leave_out(kit, fast, SCHEMATIC, ["sg13g2_dllrq_1", "sg13g2_inv_1"], v, table=rows)


def test_checks_through_the_csm_only_where_compared():
    from ifstac.views import View
    six = sorted(CHECK_MODELS_COMPARED[("typ", "schematic")])
    assert set(check_method(six, TYP, View(), "csm").values()) == {"csm"}
    got = check_method(six, FAST, View(), "csm")
    assert {c for c, m in got.items() if m == "csm"} == {"sg13g2_dfrbp_1", "sg13g2_dllrq_1"}
    assert set(check_method(six, corner("fast_1p65V"), View(), "csm").values()) == {"spice"}
    assert set(check_method(six, TYP, View("extracted"), "csm").values()) == {"spice"}
    assert set(check_method(six, corner("typ", "mos_tt", 1.2, 25.0, custom=True), View(), "csm").values()) == {"spice"}
    assert set(check_method(six, TYP, View(), "spice").values()) == {"spice"}
    with pytest.raises(InputError):
        check_method(six, TYP, View(), "fast")


@pytest.mark.parametrize("key", sorted(CHECK_MODELS_COMPARED))
def test_compared_cells_are_those_the_check_reports_pass(key):
    """Each corner's set is the cells whose every check point in reports/checks_<corner>.md
    passes (the report of `python3 bench/report_checks.py --corner C`)."""
    text = (ROOT / "reports" / f"checks_{key[0]}.md").read_text()
    cells, cur = {}, None
    for line in text.split("\n"):
        m = re.match(r"^## (sg13g2_\w+)\s*$", line)
        if m:
            cur = m.group(1)
            cells[cur] = []
        elif cur and line.startswith("| ") and not line.startswith("| check"):
            cols = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cols) == 16:                         # a check point's row
                cells[cur].append(cols[11])
    assert cells and all(v for v in cells.values())
    assert all(set(v) <= {"pass", "fail"} for v in cells.values())
    assert {c for c, v in cells.items() if set(v) == {"pass"}} == CHECK_MODELS_COMPARED[key]


def test_the_real_table_at_fast_and_fast_1p65V(kit):
    """What `ifstac emit --lib --corner fast --cells sg13g2_dllrq_1,sg13g2_dfrbp_1` leaves out, and
    at fast_1p65V, from UNMET.md itself (no run: the table alone decides)."""
    from ifstac.views import SCHEMATIC
    left = leave_out(kit, kit.corner("fast"), SCHEMATIC, ["sg13g2_dllrq_1", "sg13g2_dfrbp_1"], None)
    assert list(left) == ["sg13g2_dllrq_1"]
    assert [(r.arc, r.measured) for r in left["sg13g2_dllrq_1"]] == [("RESET_B:Q:fall", pytest.approx(0.0502))]
    ten = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
           "sg13g2_slgcp_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_mux2_1"]
    left = leave_out(kit, kit.corner("fast_1p65V"), SCHEMATIC, ten, None)
    # four of the five the issue names (sg13g2_dfrbp_1 passes now), and two combinational cells
    # their own validation added (sg13g2_mux2_1's S->X passes there since the walk of issue 46)
    assert set(left) == {"sg13g2_sdfbbp_1", "sg13g2_slgcp_1", "sg13g2_dllrq_1", "sg13g2_sdfrbp_2",
                         "sg13g2_inv_1", "sg13g2_nand2_1"}
    assert list(leave_out(kit, kit.corner("fast_1p65V"), SCHEMATIC, ["sg13g2_dllrq_1", "sg13g2_dfrbp_1"],
                          None)) == ["sg13g2_dllrq_1"]
    with pytest.raises(InputError, match="every cell asked for is left out at fast_1p65V"):
        leave_out(kit, kit.corner("fast_1p65V"), SCHEMATIC, ["sg13g2_dllrq_1", "sg13g2_sdfbbp_1"], None)


def _pt(arc, d, s, csm=True):
    from ifstac.validate import Point
    return Point("sg13g2_inv_1", arc, "ramp", "w", "c1f", 100e-12, 20e-12,
                 100e-12 * (1 + d) if csm else None, 20e-12 * (1 + s) if csm else None)


@pytest.mark.parametrize("order", [1, -1])
def test_validate_items_are_each_arcs_greatest_error_in_either_order(order):
    """ifstac.validate.arc_items: per arc the greatest |error| over its cases and over delay and
    slew (a case with no model edge: inf, a miss), whatever the order of the cases."""
    from ifstac.validate import arc_items
    pts = [_pt("A:Y:rise", 0.01, -0.0499), _pt("A:Y:rise", -0.03, 0.02), _pt("A:Y:fall", 0.002, 0.001),
           _pt("A:Y:fall", -0.0501, 0.0)][::order]
    got = {it.arc: it.error for it in arc_items(pts)}
    assert got == {"A:Y:rise": pytest.approx(0.0499), "A:Y:fall": pytest.approx(0.0501)}
    assert math.isinf({it.arc: it.error for it in arc_items(pts + [_pt("A:Y:rise", 0, 0, csm=False)])}["A:Y:rise"])
