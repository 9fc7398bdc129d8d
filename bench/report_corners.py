"""reports/corners.md: one page, corner by figure, read from the per-corner reports (issue 13),
and pipe4.v timed at every corner in one OpenSTA session (define_corners) on the emitted files.

    python3 bench/report_corners.py [--libs build] [--out reports/corners.md]

Each cell of the table comes from the committed report named in its column; a report that does
not exist shows "not run". The multi-corner run needs `build/lib_<corner>/ifstac_<corner>.lib`
for each of the six shipped corners (`ifstac emit --lib --corner C --grid small --out build/lib_C`).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHIPPED = ["typ", "slow", "fast", "typ_1p50V", "slow_1p35V", "fast_1p65V"]


def _read(path: Path) -> str | None:
    return path.read_text() if path.is_file() else None


def validation(text: str | None) -> str:
    if text is None:
        return "not run"
    m = re.search(r"\*\*Result: (\w+)\.\*\* Worst delay error ([\d.]+%|no edge), worst slew error ([\d.]+%|no edge)",
                  text)
    n = re.search(r"(\d+) cases:", text)
    cell = f"**{m.group(1)}** {m.group(2)} / {m.group(3)} ({n.group(1)} cases)"
    a = re.search(r"Arcs above the bar: (.*)", text)
    return cell + (f"; above: {a.group(1)}" if a else "")


def emit(text: str | None) -> tuple[str, str, str]:
    if text is None:
        return "not run", "not run", "not run"
    w = re.search(r"OpenSTA `read_liberty`: (\d+) warnings", text)
    s = re.search(r"emitted vs shipped: (\d+) delays; error median ([-+\d.]+%) \(\|median\| ([\d.]+%)", text)
    v = re.search(r"\|delay error\| worst ([\d.]+%) median [\d.]+%, \|slew error\| worst ([\d.]+%) median [\d.]+%; "
                  r"bar 5%: ([^.]+?)\.", text)
    return (w.group(1) if w else "?",
            f"{s.group(3)} ({s.group(1)} delays)" if s else "?",
            f"{v.group(1)} / {v.group(2)}: {v.group(3)}" if v else "not run")


def _field(text: str | None, pattern: str, fmt: str) -> str:
    """`fmt` filled with the pattern's groups; "not run" without a report, "?" where it does not match."""
    if text is None:
        return "not run"
    m = re.search(pattern, text)
    return fmt.format(*m.groups()) if m else "?"


def path(text: str | None) -> str:
    return _field(text, r"CSM vs SPICE over (\d+) path edges: median ([-+\d.]+%), worst ([-+\d.]+%), all within "
                        r"10%: (\w+)", "worst {2} ({0} edges, within 10%: {3})")


def checks(text: str | None) -> str:
    return _field(text, r"\*\*(\d+) of (\d+) points within the bar\*\*; \|error\| median ([\d.]+ ps), worst "
                        r"([\d.]+ ps)", "{0}/{1} within max(5%, 2 ps), worst {3}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--libs", default=str(ROOT / "build"), help="folder holding lib_<corner>/ifstac_<corner>.lib")
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    ap.add_argument("--custom", default="tt_0p70V_25C,tt_0p80V_25C,tt_0p90V_25C,tt_1p00V_25C,tt_1p10V_25C",
                    help="custom corners whose validation reports to list")
    ap.add_argument("--out", default=str(ROOT / "reports" / "corners.md"))
    a = ap.parse_args(argv)
    rep = Path(a.reports)
    lines = ["# Corners: every figure at each operating condition", "",
             "Read from the per-corner reports (each names the command that regenerates it). Bars: CSM vs direct "
             "ngspice 5% worst (delay / slew); emitted Liberty vs shipped by `report_dcalc`, median |error| at most "
             "25%; the emitted Liberty vs direct ngspice per arc at the template's index points, 5%; paths, CSM vs "
             "SPICE, 10%; timing checks through the CSM vs the transistor bisection, max(5%, 2 ps).", "",
             "| corner | CSM vs ngspice, worst delay / slew (`validation_C.md`) | OpenSTA warnings | vs shipped, "
             "median (`emit_C.md`) | Liberty vs ngspice per arc, worst delay / slew | paths, CSM vs SPICE "
             "(`path_C.md`) | checks, CSM vs bisection (`checks_C.md`) |",
             "|---|---|---|---|---|---|---|"]
    for c in SHIPPED:
        w, ship, per_arc = emit(_read(rep / f"emit_{c}.md"))
        lines.append(f"| {c} | {validation(_read(rep / f'validation_{c}.md'))} | {w} | {ship} | {per_arc} | "
                     f"{path(_read(rep / f'path_{c}.md'))} | {checks(_read(rep / f'checks_{c}.md'))} |")
    custom = [c for c in a.custom.split(",") if c]
    if custom:
        lines += ["", "Custom corners (sg13g2_dfrbp_1; `ifstac validate --corner tt:V:25C --cells sg13g2_dfrbp_1`):",
                  "", "| corner | CSM vs ngspice, worst delay / slew |", "|---|---|"]
        for c in custom:
            lines.append(f"| {c} | {validation(_read(rep / f'validation_{c}.md'))} |")
    libs = {c: Path(a.libs) / f"lib_{c}" / f"ifstac_{c}.lib" for c in SHIPPED}
    have = {c: p for c, p in libs.items() if p.is_file()}
    lines += ["", "## One OpenSTA session, six corners", ""]
    if len(have) == len(SHIPPED):
        from ifstac.sta.corners import multi_corner
        got, warn = multi_corner(have, ROOT / "tests" / "cases" / "pipe4.v", "pipe4", period=10.0, slew=0.06,
                                 clock="clk", reg2reg=True)
        lines += ["`define_corners` with the six emitted files (`ifstac/sta/corners.tcl`), `tests/cases/pipe4.v` "
                  "at a 10 ns clock with 60 ps clock and input transitions; the worst register-to-register setup path at each corner (launch clock edge at 0). OpenSTA "
                  f"warnings: {len(warn)}.", "", "| corner | data arrival (ns) | slack (ns) |", "|---|---|---|"]
        lines += [f"| {c} | {got[c][0]:.4f} | {got[c][1]:.4f} |" for c in SHIPPED]
    else:
        lines.append("not run: missing " + ", ".join(str(libs[c]) for c in SHIPPED if c not in have))
    lines += ["", f"Generated by `python3 bench/report_corners.py {' '.join(argv or sys.argv[1:])}".rstrip() + "`."]
    out = Path(a.out)
    tmp = out.with_suffix(".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(out)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
