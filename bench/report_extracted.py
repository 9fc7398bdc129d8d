"""Write reports/extracted_<corner>.md: schematic against extracted netlists (issue 14).

    python3 bench/report_extracted.py [--corner typ] [--jobs 2] [--build build] [--cells A,B]

1. Magic extraction and netgen LVS of every cell of the kit (no simulation): which
   extract, which match their schematic, and why not.
2. For the cells (default: the ten of `ifstac emit`): per arc the delay, output slew and
   switching energy by direct ngspice of both netlists; per cell the worst-state leakage;
   per input pin the capacitance from both views' CSM receivers; each with its layout
   degradation factor (extracted / schematic), after Tables 21-23 of *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology*
   (section 5.7).

Every number comes from the runs this script makes (cached in the build folder).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ifstac.cells import all_cell_names, load_cell  # noqa: E402
from ifstac.csm.build import build_cells  # noqa: E402
from ifstac.csm.model import load  # noqa: E402
from ifstac.emit_cmd import EMIT_CELLS  # noqa: E402
from ifstac.errors import LayoutError  # noqa: E402
from ifstac.fileio import write_atomic  # noqa: E402
from ifstac.kit import Kit  # noqa: E402
from ifstac.layout import lvs, magic  # noqa: E402
from ifstac.layout.degradation import LOAD, SLEW, arc_pairs, factor, geomean  # noqa: E402
from ifstac.layout.extracted import extract_cell  # noqa: E402
from ifstac.sim import Runner  # noqa: E402
from ifstac.views import View  # noqa: E402
from ifstac.leakage import leakage_many  # noqa: E402


def extresist_section(kit, corner, runner, build) -> list[str]:
    """Magic's extresist on two cells (bench/extresist.py), as a table."""
    from extresist import compare
    out = ["", "## Wiring resistance: `extresist` (not used)", "",
           "`python3 bench/extresist.py`: Magic's `extresist` (`ext2sim labels on; ext2sim; extresist tolerance 10; "
           "extresist all; ext2spice extresist on`) splits each net into a resistor network. The resistance "
           "alone is measured against the same netlist with every R at 1 mohm (RC0). `extresist`'s netlist also "
           "replaces the coupling capacitors between nets by capacitors to VSS, which changes the delays more "
           "than the resistance does (RC against the C-only extraction C), so the extracted view keeps the "
           "C-only netlist and its coupling.", "",
           "| cell | arc | C | RC0 | RC | R alone | RC vs C |", "|---|---|---|---|---|---|---|"]
    for cell in ("sg13g2_dfrbp_1", "sg13g2_inv_1"):
        rows = compare(kit, corner, cell, runner, build)
        for arc, (d0, _, _) in rows["C"][2].items():
            d1, d2 = rows["RC"][2][arc][0], rows["RC0"][2][arc][0]
            out.append(f"| {cell} | {arc} | {d0 * 1e12:.1f} ps | {d2 * 1e12:.1f} ps | {d1 * 1e12:.1f} ps | "
                       f"{(d1 / d2 - 1) * 100:+.2f}% | {(d1 / d0 - 1) * 100:+.2f}% |")
        out.append(f"| {cell} | ({rows['RC'][0]} resistors; C netlist {rows['C'][1]} capacitors, RC netlist "
                   f"{rows['RC'][1]}) | | | | | |")
    return out


def f3(x: float) -> str:
    return f"{x:.3f}"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells", default=",".join(EMIT_CELLS))
    ap.add_argument("--out", default=None)
    args = ap.parse_args()
    kit = Kit()
    corner = kit.corner(args.corner)
    build = Path(args.build)
    view = View("extracted", build)
    runner = Runner(kit, build, jobs=args.jobs)
    cells = [c for c in args.cells.split(",") if c]
    t0 = time.perf_counter()

    # 1. every cell of the kit through Magic and netgen
    lvs_rows, bad = [], {}
    for c in all_cell_names(kit):
        try:
            _, info = extract_cell(kit, c, build)
            lvs_rows.append((c, info))
        except LayoutError as e:
            bad[c] = str(e)
    t_lvs = time.perf_counter() - t0

    # 2. the cells simulated in both views
    sim_cells = [c for c in cells if c not in bad]
    pairs = {c: arc_pairs(kit, corner, c, runner, view) for c in sim_cells}
    ls_, le_ = leakage_many(kit, corner, sim_cells, runner), leakage_many(kit, corner, sim_cells, runner, view)
    leak = {c: (ls_[c], le_[c]) for c in sim_cells}
    ms = {load(p).cell: load(p) for p in build_cells(kit, corner, sim_cells, runner, build)}
    me = {load(p).cell: load(p) for p in build_cells(kit, corner, sim_cells, runner, build, view=view)}
    secs = time.perf_counter() - t0

    L = [f"# Schematic against extracted netlists at {corner.name}", "",
         f"Corner {corner.name}: {corner.section}, {corner.voltage:g} V, {corner.temperature:g} C. "
         f"Extracted netlists: Magic {magic.magic_version()} on the kit's `sg13g2_stdcell.gds` with "
         f"`ihp-sg13g2.magicrc` (`extract all; ext2spice lvs; ext2spice cthresh 0`), compared with the kit's "
         f"`sg13g2_stdcell.spice` by netgen {lvs.netgen_version()} with the kit's `ihp-sg13g2_setup.tcl`, ports "
         "put in the schematic's order and every net renamed to the schematic net LVS paired it with "
         "(`ifstac/layout/`). Factor = extracted / schematic (the seed's layout degradation factor).", "",
         "**What the extraction leaves out.** No wiring resistance (every net is one node), no capacitance "
         "to neighbouring cells or to wiring above the cell (the cell is extracted alone), and no well or "
         "substrate network beyond the devices' bulk pins. It adds the coupling and area/fringe capacitances "
         "of the cell's own wiring (C lines, each between two nets or a net and a rail) and the devices' "
         "drawn source/drain areas and perimeters (ad/as/pd/ps) in place of the schematic's estimates; "
         "multi-finger devices come out as one device per finger (netgen merges them for LVS).", ""]
    L += ["## Per cell (Tables 21-23 of Subthreshold CMOS Cell Library by 22 nm FDSOI Technology)", "",
          f"Delay and slew: geometric mean of the factors over the cell's arcs (each arc below); energy: the "
          f"energy of all the cell's arcs together, extracted over schematic; direct ngspice, {SLEW * 1e12:g} ps "
          f"input ramp on the pin, {LOAD * 1e15:g} fF on the output. Leakage: the worst stable state of each view "
          "(`worst`'s .op per state). Wiring C: the sum of the extracted coupling capacitors.", "",
          "| cell | devices sch/ext | wiring C | worst leakage sch | ext | factor | delay factor (arcs) | "
          "slew factor | energy factor |", "|---|---|---|---|---|---|---|---|---|"]
    info = dict(lvs_rows)
    for c in sim_cells:
        ls = max(s.leakage for s in leak[c][0])
        le = max(s.leakage for s in leak[c][1])
        ps = pairs[c]
        L.append(f"| {c} | {len(load_cell(kit, c).mos)}/{info[c]['devices']} | {info[c]['cap_total'] * 1e15:.2f} fF | "
                 f"{ls * 1e12:.1f} pW | {le * 1e12:.1f} pW | {f3(factor(le, ls))} | "
                 f"{f3(geomean(factor(p.ext[0], p.sch[0]) for p in ps))} ({len(ps)}) | "
                 f"{f3(geomean(factor(p.ext[1], p.sch[1]) for p in ps))} | "
                 f"{f3(factor(sum(p.ext[2] for p in ps), sum(p.sch[2] for p in ps)))} |")
    allf = [factor(p.ext[0], p.sch[0]) for c in sim_cells for p in pairs[c]]
    alle = [factor(p.ext[2], p.sch[2]) for c in sim_cells for p in pairs[c] if p.sch[2] > 0]
    alls = [factor(p.ext[1], p.sch[1]) for c in sim_cells for p in pairs[c]]
    neg = [f"{c} {p.arc}" for c in sim_cells for p in pairs[c] if p.sch[2] <= 0]
    if allf:
        L += ["", f"Over all {len(allf)} arcs: delay factor {min(allf):.3f}..{max(allf):.3f} (geometric mean "
              f"{geomean(allf):.3f}); slew factor {min(alls):.3f}..{max(alls):.3f} (geometric mean "
              f"{geomean(alls):.3f}); energy factor, over the {len(alle)} arcs that draw energy from the supply, "
              f"{min(alle):.3f}..{max(alle):.3f} (geometric mean {geomean(alle):.3f}). Worst-state leakage does not "
              "move: the devices are the same, and ad/as/pd/ps barely change the junction leakage. (The seed's "
              "Table 21 saw static power fall after layout; not here.)"]
    if neg:
        L += ["", f"Negative energies ({', '.join(neg)}): on a falling output of a single inverting stage the "
              "supply delivers no charge to the load, and charge coupled in by the input's edge (through the "
              "PMOS gate to its source and well, most likely) flows back into VDD. Their factors are ratios of two small negative "
              "numbers and say little; the per-cell energy factor above sums each cell's arcs."]
    L += ["", "## Per arc", "", "| cell | arc | type | delay sch | ext | factor | slew sch | ext | factor | "
          "energy sch | ext | factor |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in sim_cells:
        for p in pairs[c]:
            L.append(f"| {c} | {p.arc} | {p.timing_type} | {p.sch[0] * 1e12:.1f} ps | {p.ext[0] * 1e12:.1f} ps | "
                     f"{f3(factor(p.ext[0], p.sch[0]))} | {p.sch[1] * 1e12:.1f} ps | {p.ext[1] * 1e12:.1f} ps | "
                     f"{f3(factor(p.ext[1], p.sch[1]))} | {p.sch[2] * 1e15:.2f} fJ | {p.ext[2] * 1e15:.2f} fJ | "
                     f"{f3(factor(p.ext[2], p.sch[2]))} |")
    L += ["", "## Per input pin: capacitance", "",
          "Liberty pin capacitance (mean of rise and fall) from each view's CSM receivers: the current of an "
          "ideal 100 ps ramp at the pin over dV/dt, averaged over the swing (`ifstac build`).", "",
          "| cell | pin | sch | ext | factor |", "|---|---|---|---|---|"]
    for c in sim_cells:
        for pin in sorted({r.pin for r in ms[c].receivers}):
            a, b = ms[c].pin_cap(pin), me[c].pin_cap(pin)
            L.append(f"| {c} | {pin} | {a * 1e15:.3f} fF | {b * 1e15:.3f} fF | {f3(factor(b, a))} |")
    L += extresist_section(kit, corner, runner, build)
    L += ["", "## Magic and LVS over the whole kit", "",
          f"{len(lvs_rows)} of {len(lvs_rows) + len(bad)} cells of `sg13g2_stdcell.spice` extract and match their "
          f"schematic (netgen: \"Circuits match uniquely\", no property error, every net paired); "
          f"{len(bad)} do not" + (":" if bad else "."), ""]
    for c, why in sorted(bad.items()):
        L.append(f"- `{c}`: {why.split(': ', 1)[1] if ': ' in why else why}")
    if bad:
        L.append("")
    L += ["| cell | devices | coupling C | nets |", "|---|---|---|---|"]
    for c, i in lvs_rows:
        L.append(f"| {c} | {i['devices']} | {i['caps']}, {i['cap_total'] * 1e15:.2f} fF | {i['nets']} |")
    L += ["", f"This run: {runner.runs} ngspice runs, {runner.hits} reused from the cache; extraction and LVS of "
          f"the kit {t_lvs:.0f} s, all {secs / 60:.1f} min with --jobs {args.jobs}.", "",
          f"Generated by `python3 bench/report_extracted.py --corner {corner.name} --jobs {args.jobs}`."]
    out = Path(args.out or f"reports/extracted_{corner.name}.md")
    write_atomic(out, "\n".join(L) + "\n")
    print(f"report: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
