"""`ifstac emit`: the command's flow: models, leakage, checks and power, the Liberty and SDF
files, and with --compare the checks against OpenSTA, the shipped file and Yosys."""
from __future__ import annotations

from pathlib import Path

from .errors import InputError
from .fileio import cell_list, write_atomic


EMIT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
              "sg13g2_slgcp_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_mux2_1"]


# Where the check models were compared with the transistor bisection, every check at the kit's
# constraint index points and every cell within max(5%, 2 ps) (`python3 bench/report_checks.py
# --corner C`, reports/checks_C.md; tests/unit/test_leftout.py reads those reports back).
# Elsewhere `emit --checks csm` times that cell's checks by the transistor bisection instead.
CHECK_MODELS_COMPARED = {
    ("typ", "schematic"): {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1",
                           "sg13g2_dllrq_1", "sg13g2_slgcp_1"},
    ("slow", "schematic"): {"sg13g2_dfrbp_1", "sg13g2_dllrq_1"},
    ("fast", "schematic"): {"sg13g2_dfrbp_1", "sg13g2_dllrq_1"},
}


def check_method(cells: list[str], corner, view, method: str) -> dict[str, str]:
    """cell -> 'csm' or 'spice': --checks csm only where CHECK_MODELS_COMPARED holds the cell at
    this corner and view (a custom corner has none)."""
    if method not in ("csm", "spice"):
        raise InputError(f"--checks {method!r}: expected csm or spice")
    done = set() if corner.custom else CHECK_MODELS_COMPARED.get((corner.name, view.name if view else "schematic"),
                                                                  set())
    return {c: "csm" if method == "csm" and c in done else "spice" for c in cells}


def characterise_cells(kit, corner, cells, models, runner, small=False, view=None, method="csm", build=None):
    """Timing-check tables and internal power tables (supply energy) of the cells.  method
    'csm': setup, hold, recovery and removal by bisection on the cells' check models
    (ifstac.dcalc.checks) where check_method says so, min_pulse_width and every other cell's
    checks on ngspice; 'spice': every check by bisection on ngspice runs (ifstac.constraint), the
    reference."""
    from .constraint import characterise
    from .csm.arcs import find_arcs
    from .emit import template_indices
    from .power import internal_power_many, power_points
    from .worst import open_bench
    how = check_method(cells, corner, view, method)
    idx = template_indices(corner)
    tu, cu = corner.header.time_unit, corner.header.capacitance_unit
    cidx = [x * tu for x in idx["constraint"][0]]
    midx = [x * tu for x in idx["mpw"][0]]
    pslews = [x * tu for x in power_points(idx["delay"][0])]
    ploads = [x * cu for x in power_points(idx["delay"][1])]
    if small:
        cidx, midx, pslews, ploads = cidx[:1], midx[:1], pslews[:1], ploads[:1]
    benches = {c: open_bench(kit, corner, c, view) for c in cells}
    by_csm = [c for c in cells if how[c] == "csm"]
    by_spice = [c for c in cells if how[c] == "spice"]
    from .dcalc.checks import characterise as csm_characterise
    from .sim import side_by_side
    jobs = []
    for m in models:
        b = benches[m.cell]
        arcs = {a.name: a for a in find_arcs(b)}
        jobs.append((b, [arcs[f"{a.pin}:{a.output}:{a.edge}"] for a in m.arcs]))
    # the transistor searches, the check models and the power runs are independent: side by side
    by_spice_t, mpw_t, csm_t, pw = side_by_side(
        lambda: characterise([benches[c] for c in by_spice], runner, cidx, midx) if by_spice else {},
        lambda: characterise([benches[c] for c in by_csm], runner, cidx, midx, kinds={"mpw"}) if by_csm else {},
        lambda: csm_characterise([benches[c] for c in by_csm], runner, cidx, build) if by_csm else {},
        lambda: internal_power_many(jobs, runner, pslews, ploads))
    checks = dict(by_spice_t) | mpw_t
    for cell, tabs in csm_t.items():
        checks[cell] = tabs + checks.get(cell, [])
    power = {m.cell: tabs for m, tabs in zip(models, pw)}
    return checks, power



def check_table(mine_path, ship_path, cells, corner, method: str = "spice") -> list[str]:
    """Markdown table of every emitted timing check at the constraint index's second point,
    beside the shipped file's value of the same check (comparison only)."""
    from .liberty.reader import read_liberty
    from .sdf import _interp
    mine, ship = read_liberty(mine_path), read_liberty(ship_path)
    tu = corner.header.time_unit
    out = ["Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), "
           "emitted (bisection " + ("on the check models; pulse widths on ngspice" if method == "csm" else
                                      "on ngspice") + ", 10% pushout) beside the shipped file's:", "",
           "| cell | pin | related | timing_type | edge | emitted | shipped |", "|---|---|---|---|---|---|---|"]
    for c in cells:
        mc, sc = mine.find_group("cell", c), ship.find_group("cell", c)
        for pg in mc.find_groups("pin"):
            for tg in pg.find_groups("timing"):
                tt = tg.get("timing_type")
                if not tt.startswith(("setup", "hold", "recovery", "removal", "min_pulse")):
                    continue
                rel = tg.get("related_pin").strip('"')
                for kind in ("rise_constraint", "fall_constraint"):
                    t = tg.find_group(kind)
                    if t is None:
                        continue
                    two = tt != "min_pulse_width"
                    v = _interp(t, 0.51636, 0.51636 if two else None)
                    sv = "-"
                    spg = sc.find_group("pin", pg.args[0]) if sc else None
                    for st in (spg.find_groups("timing") if spg else []):
                        if st.get("timing_type") == tt and st.get("related_pin").strip('"') == rel \
                                and st.find_group(kind) is not None:
                            sv = f"{_interp(st.find_group(kind), 0.51636, 0.51636 if two else None):.3f}"
                            break
                    out.append(f"| {c} | {pg.args[0]} | {rel} | {tt} | {kind.split('_')[0]} | {v:.3f} | {sv} |")
    return out



def cmd_emit(args) -> int:
    from .cells import load_cell
    from .csm.build import build_cells
    from .csm.model import load
    from .emit import library, write_library
    from .kit import Kit
    from .sim import Runner
    from .views import view_from_args
    from .leakage import leakage_many
    from .pincap import pin_caps_many
    view = view_from_args(args)
    kit = Kit()
    corner = kit.corner(args.corner)
    cells = cell_list(args.cells, EMIT_CELLS)
    if not (args.lib or args.sdf or args.spice):
        raise InputError("emit: say what to write: --lib, --sdf and/or --spice")
    for c in cells:
        load_cell(kit, c, view)       # unknown cells, and in the extracted view Magic + LVS, before any ngspice
    if args.sdf and not args.netlist:
        raise InputError("emit --sdf: needs --netlist V (the structural Verilog the SDF annotates)")
    if args.netlist:
        from .path import netlist_cells
        cells = list(dict.fromkeys(cells + netlist_cells(kit, Path(args.netlist))))
    left = leave_out(kit, corner, view, cells, Path(args.netlist) if args.sdf else None)
    for c, rows in left.items():
        print(f"left out {c} at {corner.name} ({view.name}): " + "; ".join(r.text() for r in rows))
    written = [c for c in cells if c not in left]
    runner = Runner.from_args(kit, args)
    if args.spice:
        from .playback import emit_spice
        for sp in emit_spice(kit, corner, written, runner, Path(args.build), Path(args.out)):
            print(f"wrote {sp} (tables in {sp.with_suffix('')})")
        if not (args.lib or args.sdf):
            return 0
    cells = written
    models = [load(p) for p in build_cells(kit, corner, cells, runner, Path(args.build), view=view)]
    from .sim import side_by_side
    leak, pincaps, (checks, power) = side_by_side(
        lambda: leakage_many(kit, corner, cells, runner, view),
        lambda: pin_caps_many(kit, corner, cells, runner, view),
        lambda: characterise_cells(kit, corner, cells, models, runner, small=args.grid == "small", view=view,
                                   method=args.checks, build=Path(args.build)))
    how = check_method(cells, corner, view, args.checks)
    text = library(kit, corner, models, leak, jobs=args.jobs, checks=checks, power=power, view=view,
                   csm_checks=[c for c in cells if how[c] == "csm"], left=left, pincaps=pincaps)
    out = Path(args.out) / f"ifstac_{corner.name}{view.lib_suffix}.lib"
    write_library(out, text)
    print(f"wrote {out} ({len(cells)} cells, {sum(len(m.arcs) for m in models)} arcs and "
          f"{sum(len(m.state_arcs) for m in models)} more state groups of them, "
          f"{sum(len(v) for v in checks.values())} timing checks, {sum(len(v) for v in power.values())} power tables)")
    if args.sdf:
        from .sdf import write_sdf
        sdf = write_sdf(kit, corner, Path(args.netlist), out, models, Path(args.out))
        print(f"wrote {sdf}")
    if not args.compare:
        return 0
    return compare_flow(args, kit, corner, cells, out, runner, checks, power, models, view, left)


def leave_out(kit, corner, view, cells: list[str], sdf_netlist: Path | None, table=None) -> dict:
    """cell -> its rows of the left-out table (ifstac.leftout; `table`: its rows, default
    UNMET.md's) at this corner and view; an InputError, before any run, where a row leaves out
    every cell, where every cell asked for is left out, or where the SDF's netlist has an
    instance of a left-out cell."""
    from .leftout import left_out, read_table
    rows = left_out(read_table(kit=kit) if table is None else table, corner, view.name)
    if "*" in rows:
        raise InputError(f"emit: no library at {corner.name} ({view.name}): " + "; ".join(r.text() for r in rows["*"]))
    left = {c: rows[c] for c in cells if c in rows}
    if cells and len(left) == len(cells):
        raise InputError(f"emit: every cell asked for is left out at {corner.name} ({view.name}), no library "
                         f"written: " + "; ".join(r.text() for c in cells for r in left[c]))
    if sdf_netlist is not None and left:
        from .path import open_design
        for inst in open_design(kit, sdf_netlist).netlist.instances:
            if inst.cell in left:
                raise InputError(f"emit --sdf: {sdf_netlist}: instance {inst.name} is {inst.cell}, left out at "
                                 f"{corner.name} ({view.name}): {left[inst.cell][0].text()}; no SDF can time it")
    return left


def liberty_items(results) -> list:
    """ifstac.leftout items of the 'liberty' figure: one per compared timing group, its worst
    |error| over delay and slew (NaN where OpenSTA gave no value)."""
    from .leftout import Item
    return [Item(r.cell, f"{r.pin}:{r.output}:{r.edge}", r.worst, f"when {r.when}" if r.when else "default group")
            for r in results]


def left_out_tables(kit, corner, cells: list[str], runner, build: Path, view, jobs=None):
    """The left-out cells' delay and slew tables, as `emit` would write them (no checks, power
    or leakage), in BUILD/leftout/ifstac_<corner>.lib: not a library, the input of their
    comparison with direct ngspice.  Returns (path, models)."""
    from .csm.build import build_cells
    from .csm.model import load
    from .emit import library, write_library
    models = [load(p) for p in build_cells(kit, corner, cells, runner, build, view=view)]
    probe = build / "leftout" / f"ifstac_{corner.name}{view.lib_suffix}.lib"
    write_library(probe, library(kit, corner, models, {}, jobs=jobs, view=view))
    return probe, models


def measure_left_out(kit, corner, left: dict, runner, build: Path, view, jobs=None) -> list:
    """The left-out cells' tables (left_out_tables) compared with direct ngspice as the written
    file is (compare_spice)."""
    from .compare import compare_spice
    probe, models = left_out_tables(kit, corner, list(left), runner, build, view, jobs)
    return compare_spice(kit, corner, probe, list(left), runner, view, models={m.cell: m for m in models})


def compare_flow(args, kit, corner, cells, out, runner, checks, power, models, view, left=None) -> int:
    """--compare: OpenSTA reads the file; every arc against direct ngspice, and the left-out
    cells' tables too (ifstac.leftout.judge: a miss not on the table, or a listed item that
    passes now, fails); the shipped file, Yosys and the timing checks too."""
    from .compare import SHIPPED_BAR, SHIPPED_BAR_EXTRACTED, compare_shipped, compare_spice, spice_summary
    from .leftout import judge, read_table
    from .sta.compare import read_warnings
    warns = read_warnings(out)
    print(f"OpenSTA read_liberty: {len(warns)} warnings" + ("".join("\n  " + w for w in warns[:10])))
    results = compare_spice(kit, corner, out, cells, runner, view, models={m.cell: m for m in models})
    print(spice_summary(results))
    for r in results:
        print(r.line())
    spice_ok = all(r.status == "pass" for r in results)
    gone = []
    if left:
        gone = measure_left_out(kit, corner, left, runner, Path(args.build), view, args.jobs)
        print("Left out, measured the same way (their tables in BUILD/leftout, not written):")
        for r in gone:
            print(r.line())
    problems = judge(read_table(kit=kit), "liberty", corner, view.name, liberty_items(results + gone),
                     written=cells)
    for line in problems:
        print(line)
    spice_ok = spice_ok and not problems
    shipped = compare_shipped(kit, corner, out, cells, sorted({(m.cell, a.pin, a.output) for m in models
                                                               for a in m.arcs}),
                              bar=SHIPPED_BAR_EXTRACTED if view.extracted else SHIPPED_BAR)
    print("\n".join(shipped.lines()))
    from .synth.check import check as yosys_check
    maps = yosys_check(kit, out, Path(__file__).resolve().parent.parent / "tests" / "cases" / "counters.v") \
        if {"sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1"} <= set(cells) else []
    for r in maps:
        print(f"  yosys dfflibmap+abc {r.design}: {sum(r.cells.values())} cells "
              f"({', '.join(f'{k} x{v}' for k, v in sorted(r.cells.items()))}); iverilog RTL vs mapped: "
              f"{r.cycles} cycles, {r.mismatches} mismatches")
    icg = None
    if "sg13g2_slgcp_1" in cells:
        from .synth.check import clockgate
        icg = clockgate(out)
        print(f"  yosys clockgate -liberty: selects {icg[0]}")
    check_lines = check_table(out, corner.liberty, cells, corner, args.checks)
    print("\n".join(check_lines))
    if args.report:
        write_report(Path(args.report), corner, out, cells, models, warns, results, shipped, checks, power, maps,
                     icg, check_lines, args.report, view, method=args.checks, grid=args.grid, left=left, gone=gone,
                     problems=problems)
    return 1 if warns or not spice_ok or not shipped.ok or any(r.mismatches for r in maps) else 0


def _group_rows(results) -> list[str]:
    """One markdown row per compared timing group: its worst signed delay and slew errors."""
    import numpy as np
    out = []
    for r in results:
        # a value not measured (NaN) is shown as such, not passed over by max
        d, s = (next((e for e in es if not np.isfinite(e)), max(es, key=abs)) for es in
                ([p.delay_err for p in r.points], [p.slew_err for p in r.points]))
        out.append(f"| {r.name} | {r.pin} {r.pin_edge} | {len(r.points)} | {d:+.2%} | {s:+.2%} | {r.status} |")
    return out


def write_report(rep, corner, out, cells, models, warns, results, shipped, checks, power, maps, icg, check_lines,
                 cmd_report, view, method: str = "spice", grid: str = "full", left=None, gone=(),
                 problems=()) -> None:
    import numpy as np
    from .compare import BAR, SHIPPED_LOADS, SHIPPED_SLEWS, check_points, spice_summary
    from .plots import plot_histograms
    errs, allv = shipped.errs, shipped.delays
    pairs, loads = check_points(corner)
    fig = plot_histograms(rep.parent / "figures" / f"{rep.stem}.png", errs,
                          f"emitted vs shipped Liberty at {corner.name} (OpenSTA report_dcalc), %", bar=25.0)
    lines = [f"# `ifstac emit` at {corner.name}" + (", extracted view" if view.extracted else ""), "",
             f"`{out.name}`: {len(cells)} cells, {sum(len(m.arcs) for m in models)} CSM arcs; tables from "
             "this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header "
             f"(units, thresholds, derate, nom_*, operating_conditions, template indices) read from "
             f"`{Path(corner.liberty).name}`.", "",
             f"- OpenSTA `read_liberty`: {len(warns)} warnings.",
             f"- {spice_summary(results)}. Points: (rise, fall) input transitions "
             f"{', '.join(f'{r}/{f}' for r, f in pairs)} ns x loads {', '.join(map(str, loads))} pF, all on the "
             f"template's index; bar {BAR:.0%} on delay and on output slew at every point.",
             f"- `report_dcalc` on every arc at input slews {', '.join(map(str, SHIPPED_SLEWS))} ns and loads "
             f"{', '.join(map(str, SHIPPED_LOADS))} pF, emitted vs shipped: {len(allv)} delays; error median "
             f"{np.median(allv):+.1f}% (|median| {shipped.median:.1f}%, bar {shipped.bar:.0%}), 5-95% "
             f"{np.percentile(allv, 5):+.1f}..{np.percentile(allv, 95):+.1f}%, worst "
             f"{allv[np.argmax(np.abs(allv))]:+.1f}%. " + (
                 "Netlists: Magic's extraction of the kit's GDS (devices with layout ad/as/pd/ps, coupling "
                 "capacitors, no resistance), LVS-clean against the schematic." if view.extracted else
                 "The kit netlists carry no wiring parasitics, so the shipped tables are expected to be slower."),
             "",
             f"- Timing checks: {sum(len(v) for v in checks.values())} checks (setup/hold, recovery/removal, "
             "min_pulse_width) by bisection " + ("on the cells' check models where they were compared with the "
                                                 "transistor bisection at this corner (the file's comment names "
                                                 "them; min_pulse_width and the others on ngspice runs)"
                                                 if method == "csm" else "on ngspice runs") +
             " over the kit's constraint indices, criterion in the "
             "file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one "
             "point beside the shipped file's below.",
             f"- internal_power: {sum(len(v) for v in power.values())} tables (one per CSM arc, 3x3 transitions x "
             "loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.", "",
             "Per arc against direct ngspice of the kit netlist (worst signed error over the points):", "",
             "| arc | input edge | points | delay worst | slew worst | result |", "|---|---|---|---|---|---|"]
    lines += _group_rows(results)
    if left:
        lines += ["", "Left out of the file (UNMET.md, 'Left out of the written libraries'); their tables, as "
                  "`emit` would write them, measured the same way:", ""]
        lines += [f"- {r.text()}" for rows in left.values() for r in rows]
        lines += ["", "| arc | input edge | points | delay worst | slew worst | result |", "|---|---|---|---|---|---|"]
        lines += _group_rows(gone)
    if problems:
        lines += ["", "The left-out gate (ifstac.leftout.judge) fails:", ""] + [f"- {x}" for x in problems]
    lines += ["", "Against the shipped file:", "",
              "| arc | n | delay median | delay worst | slew median |", "|---|---|---|---|---|"]
    for a, (d, s) in sorted(errs.items()):
        lines.append(f"| {a} | {len(d)} | {np.median(d):+.1f}% | {max(d, key=abs):+.1f}% | {np.median(s):+.1f}% |")
    if shipped.missing:
        lines += ["", "Arcs the shipped file does not have: " + ", ".join(
            f"{m[0]} {m[1]}->{m[3]} {m[4]}" for m in shipped.missing)]
    if maps:
        lines += ["", "Yosys (`dfflibmap -liberty`, `abc -liberty`) with the emitted file, then Icarus "
                  "Verilog of RTL and mapped netlist side by side (the kit's cell models), random enable, a reset "
                  "in the middle:", ""]
        for r in maps:
            lines.append(f"- `{r.design}` (tests/cases/counters.v): "
                         f"{', '.join(f'{k} x{v}' for k, v in sorted(r.cells.items()))}; {r.cycles} cycles, "
                         f"{r.mismatches} mismatches ({r.changes} output changes).")
    if icg:
        lines += ["", f"Yosys `clockgate -liberty` on a register with an enable selects `{icg[0]}` from the "
                  f"emitted file and inserts it ({', '.join(f'{k} x{v}' for k, v in sorted(icg[1].items()))})."]
    lines += ["", f"![histogram](figures/{fig.name})", ""] + check_lines + [
              "", f"Generated by `ifstac emit --lib --compare --corner {corner.spec}"
              f"{' --view extracted' if view.extracted else ''}{' --grid small' if grid == 'small' else ''}"
              f"{' --checks spice' if method == 'spice' else ''} --report {cmd_report}`."]
    write_atomic(rep, "\n".join(lines) + "\n")
    print(f"report: {rep}")
