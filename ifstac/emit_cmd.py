"""`ifstac emit`: the command's flow: models, leakage, checks and power, the Liberty and SDF
files, and with --compare the checks against OpenSTA, the shipped file and Yosys."""
from __future__ import annotations

from pathlib import Path

from .errors import InputError
from .fileio import cell_list, write_atomic


EMIT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
              "sg13g2_slgcp_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_mux2_1"]


def characterise_cells(kit, corner, cells, models, runner, small=False, view=None, method="csm", build=None):
    """Timing-check tables and internal power tables (supply energy) of the cells.  method
    'csm': setup, hold, recovery and removal by bisection on the cells' check models
    (ifstac.dcalc.checks), min_pulse_width on ngspice; 'spice': every check by bisection on
    ngspice runs (ifstac.constraint), the reference."""
    from .constraint import characterise
    from .csm.arcs import find_arcs
    from .emit import template_indices
    from .power import internal_power_many, power_points
    from .worst import open_bench
    idx = template_indices(corner)
    tu, cu = corner.header.time_unit, corner.header.capacitance_unit
    cidx = [x * tu for x in idx["constraint"][0]]
    midx = [x * tu for x in idx["mpw"][0]]
    pslews = [x * tu for x in power_points(idx["delay"][0])]
    ploads = [x * cu for x in power_points(idx["delay"][1])]
    if small:
        cidx, midx, pslews, ploads = cidx[:1], midx[:1], pslews[:1], ploads[:1]
    benches = {c: open_bench(kit, corner, c, view) for c in cells}
    if method == "csm":
        from .dcalc.checks import characterise as csm_characterise
        checks = characterise([benches[c] for c in cells], runner, cidx, midx, kinds={"mpw"})
        for cell, tabs in csm_characterise([benches[c] for c in cells], runner, cidx, build).items():
            checks.setdefault(cell, [])
            checks[cell] = tabs + checks[cell]
    elif method == "spice":
        checks = characterise([benches[c] for c in cells], runner, cidx, midx)
    else:
        raise InputError(f"--checks {method!r}: expected csm or spice")
    jobs = []
    for m in models:
        b = benches[m.cell]
        arcs = {a.name: a for a in find_arcs(b)}
        jobs.append((b, [arcs[f"{a.pin}:{a.output}:{a.edge}"] for a in m.arcs]))
    power = {m.cell: tabs for m, tabs in zip(models, internal_power_many(jobs, runner, pslews, ploads))}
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
    from .lib_faults import check_fault, l2x_netlists, plant
    from .sim import Runner
    from .views import view_from_args
    from .leakage import leakage_many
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
    check_fault(args.fault, cells)
    runner = Runner.from_args(kit, args)
    if args.spice:
        from .playback import emit_spice
        for sp in emit_spice(kit, corner, cells, runner, Path(args.build), Path(args.out)):
            print(f"wrote {sp} (tables in {sp.with_suffix('')})")
        if not (args.lib or args.sdf):
            return 0
    netlists, planted = l2x_netlists(kit) if args.fault == "length-2x" else (None, None)
    models = [load(p) for p in build_cells(kit, corner, cells, runner, Path(args.build), netlists=netlists, view=view)]
    leak = leakage_many(kit, corner, cells, runner, view)
    checks, power = characterise_cells(kit, corner, cells, models, runner, small=args.grid == "small", view=view,
                                       method=args.checks, build=Path(args.build))
    text = library(kit, corner, models, leak, jobs=args.jobs, checks=checks, power=power, view=view,
                   checks_method=args.checks)
    if args.fault and planted is None:
        from .compare import check_points
        pairs, loads = check_points(corner)
        text, planted = plant(args.fault, text, cells, sorted({x for p in pairs for x in p}), loads)
    out = Path(args.out) / (f"ifstac_{corner.name}{view.lib_suffix}" + (f"_fault-{args.fault}" if args.fault else "") + ".lib")
    write_library(out, text)
    print(f"wrote {out} ({len(cells)} cells, {sum(len(m.arcs) for m in models)} arcs and "
          f"{sum(len(m.state_arcs) for m in models)} more state groups of them, "
          f"{sum(len(v) for v in checks.values())} timing checks, {sum(len(v) for v in power.values())} power tables)")
    if planted:
        print(f"planted fault {planted.fault}: {planted.what}")
    if args.sdf:
        from .sdf import write_sdf
        sdf = write_sdf(kit, corner, Path(args.netlist), out, models, Path(args.out))
        print(f"wrote {sdf}")
    if not args.compare:
        return 0
    return compare_flow(args, kit, corner, cells, out, runner, planted, checks, power, models, view)


def compare_flow(args, kit, corner, cells, out, runner, planted, checks, power, models, view) -> int:
    """--compare: OpenSTA reads the file; every arc against direct ngspice; with a planted fault,
    whether it was caught; else the shipped file, Yosys and the timing checks too."""
    from .compare import SHIPPED_BAR, SHIPPED_BAR_EXTRACTED, compare_shipped, compare_spice, spice_summary
    from .sta.compare import read_warnings
    warns = read_warnings(out)
    print(f"OpenSTA read_liberty: {len(warns)} warnings" + ("".join("\n  " + w for w in warns[:10])))
    results = compare_spice(kit, corner, out, cells, runner, view, models={m.cell: m for m in models})
    print(spice_summary(results))
    for r in results:
        print(r.line())
    spice_ok = all(r.status == "pass" for r in results)
    if planted:
        from .lib_faults import verdict
        print("\n".join(verdict(planted, results)))
        return 0 if spice_ok and not warns else 1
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
                     icg, check_lines, args.report, view, method=args.checks, grid=args.grid)
    return 1 if warns or not spice_ok or not shipped.ok or any(r.mismatches for r in maps) else 0


def write_report(rep, corner, out, cells, models, warns, results, shipped, checks, power, maps, icg, check_lines,
                 cmd_report, view, method: str = "spice", grid: str = "full") -> None:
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
             "min_pulse_width) by bisection " + ("on the cells' check models (min_pulse_width on ngspice runs)"
                                                 if method == "csm" else "on ngspice runs") +
             " over the kit's constraint indices, criterion in the "
             "file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one "
             "point beside the shipped file's below.",
             f"- internal_power: {sum(len(v) for v in power.values())} tables (one per CSM arc, 3x3 transitions x "
             "loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.", "",
             "Per arc against direct ngspice of the kit netlist (worst signed error over the points):", "",
             "| arc | input edge | points | delay worst | slew worst | result |", "|---|---|---|---|---|---|"]
    for r in results:
        d = max((p.delay_err for p in r.points), key=abs)
        s = max((p.slew_err for p in r.points), key=abs)
        lines.append(f"| {r.name} | {r.pin} {r.pin_edge} | {len(r.points)} | {d:+.2%} | {s:+.2%} | {r.status} |")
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
