"""The `ifstac` command: parse, call, print.  Everything it does is importable."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .errors import IfstacError, InputError
from .fileio import cell_list as _cell_list, write_atomic as _write_atomic
from .units import eng, parse_spice


class _Parser(argparse.ArgumentParser):
    def error(self, message):          # one clear line, non-zero exit
        sys.stderr.write(f"{self.prog}: error: {message}\n")
        sys.exit(2)


def _common(p):
    p.add_argument("--corner", default="typ", help="typ, slow, fast, typ_1p50V, slow_1p35V, fast_1p65V (default typ)")
    p.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: all cores)")
    p.add_argument("--build", default="build", help="build folder for decks, runs and results (default ./build)")
    p.add_argument("--timeout", type=float, default=300.0, help="seconds allowed per ngspice run (default 300)")
    p.add_argument("--executor", choices=("local", "dask"), default="local",
                   help="where ngspice runs: a local process pool (default) or dask.distributed workers")
    p.add_argument("--view", choices=("schematic", "extracted"), default="schematic",
                   help="cell netlists: the kit's schematic netlist (default) or Magic's extraction of the kit's "
                        "GDS, LVS-checked by netgen (models and Liberty named apart: *_ext.csm.json, "
                        "ifstac_<corner>_extracted.lib)")
    p.add_argument("--scheduler", metavar="ADDRESS", help="with --executor dask: the scheduler, e.g. "
                                                          "tcp://10.0.0.5:8786 (default: a LocalCluster of --jobs workers)")


def parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="ifstac", description="Current-source delay models for IHP SG13G2 sequential cells, from ngspice.")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    w = sub.add_parser("worst", help="every (previous state, next input) pair: worst delay and energy, leakage map",
                       description="Simulate every (previous state, next input vector) pair of a sequential cell "
                                   "in a bench of driving inverters and inverter+capacitor loads; report the worst "
                                   "transition for delay and for energy, and leakage per stable state.")
    w.add_argument("--cell", required=True, help="kit cell name, e.g. sg13g2_dfrbp_1")
    w.add_argument("--load", default="5f", help="capacitor after each output's load inverter (default 5f)")
    w.add_argument("--json", action="store_true", help="print the whole result as JSON (SI units)")
    w.add_argument("--csv", metavar="FILE", help="write one row per transition and switching output")
    w.add_argument("--all", action="store_true", help="list every transition in the table, not only switching ones")
    _common(w)

    b = sub.add_parser("build", help="two-stage current-source models of every arc of the cells",
                       description="Characterise each cell with ngspice into a CSM per arc: receiver C(V) per "
                                   "input, the stage chain from the related pin to the output driver's input, and "
                                   "the output stage I(Vint, Vout) with Miller and output capacitances; an arc whose "
                                   "states differ by more than 2% in a direct screen gets one CSM per group of "
                                   "states. One model file per cell and corner in BUILD/models.")
    b.add_argument("--cells", required=True, help="comma-separated kit cell names")
    b.add_argument("--force", action="store_true", help="rebuild the model files even if nothing changed")
    _common(b)

    sh = sub.add_parser("show", help="what a cell's model holds; --plot writes its tables as PNG")
    sh.add_argument("--cell", required=True)
    sh.add_argument("--plot", metavar="DIR", help="write one PNG per arc and one of the receivers into DIR")
    _common(sh)

    c = sub.add_parser("calc", help="integrate a cell's CSM against a waveform and an RC load",
                       description="Delay and output slew of one arc under a tabulated input waveform (or a ramp) "
                                   "and an RC load, from the cell's CSM (built first if missing).")
    c.add_argument("--cell", required=True)
    c.add_argument("--arc", required=True, help="PIN:OUTPUT, e.g. CLK:Q")
    c.add_argument("--edge", choices=("rise", "fall"), help="output edge where the arc has both (default rise)")
    g = c.add_mutually_exclusive_group(required=True)
    g.add_argument("--wave", metavar="CSV", help="input waveform: time (s), voltage (V) per line")
    g.add_argument("--slew", help="a linear ramp of this Liberty transition instead, e.g. 80p")
    c.add_argument("--load", default="c:5f", help="c:C or pi:C1,R,C2 with SPICE suffixes (default c:5f)")
    c.add_argument("--drive", metavar="R", help="the waveform is a source behind R ohms (e.g. 2k): the pin is "
                                                 "then charged through the cell's receiver C(V)")
    c.add_argument("--json", action="store_true", help='print {"delay": s, "slew": s, ...}')
    c.add_argument("--out", metavar="CSV", help="write the output (and internal node) waveform")
    c.add_argument("--plot", metavar="PNG", help="plot input, internal node and output")
    _common(c)

    v = sub.add_parser("validate", help="CSM against direct ngspice on unseen waveforms",
                       description="Run every arc of the cells on waveform families the CSM never saw (slow "
                                   "tails, RC lines, plateaus, ramps) and several loads, as direct transistor-level "
                                   "ngspice and through the CSM; where the direct run enters the arc's state by the "
                                   "related pin's own edge, once more from the state settled (the pin and the cell "
                                   "stood still), against the same CSM answer; report the error per arc, family "
                                   "and history. Exits 1 if "
                                   "any point is off by more than 5% in delay or slew (an arc on UNMET.md's "
                                   "left-out table is named with its row), or if a row of that table at this "
                                   "corner, run on its own command's cases, now passes ('passes now: remove its "
                                   "row').")
    v.add_argument("--cells", default=None, help="comma-separated cells (default: the six sequential cells)")
    v.add_argument("--playback", action="store_true", help="check the models played back in ngspice (the "
                                                           "subcircuits of `emit --spice`) instead of `calc`")
    v.add_argument("--per-family", type=int, default=8, help="waveforms per family (default 8)")
    v.add_argument("--loads", type=int, default=2, help="loads per waveform (default 2)")
    v.add_argument("--report", metavar="MD", help="write the markdown report here (and figures beside it)")
    v.add_argument("--csv", metavar="FILE", help="write every case: arc, family, wave, load, SPICE and CSM values")
    _common(v)

    e = sub.add_parser("emit", help="Liberty and SDF from the CSMs and ngspice checks (checked by OpenSTA, Yosys)",
                       description="With --spice, write each cell's CSM as ngspice subcircuits (one per arc, the "
                                   "kit cell's port order, XSPICE table sources) in OUT/<cell>_<corner>.csm.sp. "
                                   "Write Liberty OUT/ifstac_<corner>.lib from the cells' CSMs: header from the "
                                   "kit's shipped file of the corner, delay tables from the models, timing checks by "
                                   "bisection (10% CLK->Q pushout), internal power from the supply "
                                   "energy over a measured window less the leakage (.op) of the state the event "
                                   "leaves the cell in; input pin capacitance the greatest charge over every "
                                   "state the pin switches from (its range: least, greatest); every table the "
                                   "greatest over the states its arc "
                                   "or check exists in (a non-unate arc's from both input edges), with `when` "
                                   "groups where delay or power states differ (a combinational one unate); "
                                   "with --sdf, OUT/<design>.sdf for --netlist (COND IOPATHs for the `when` groups). "
                                   "With --compare, OpenSTA reads it (no warning allowed); report_dcalc with it "
                                   "is checked per arc against direct ngspice of the kit netlist (on the template's "
                                   "index points, rise and fall input transitions apart; bar 5% on delay and slew at "
                                   "every point) and against the shipped file over every arc (median |delay error| "
                                   "at most 25%); the left-out cells' tables are measured the same way and a row "
                                   "of the table that passes now fails it. A cell with a row in UNMET.md's table "
                                   "'Left out of the written libraries' at this corner and view is not written "
                                   "(nor its subcircuits; an SDF netlist using it is refused): the header's "
                                   "comment and one stdout line per cell name it, its arc and error. Setup, hold, "
                                   "recovery and removal come from check models only where those were compared "
                                   "with the transistor bisection at the corner (emit_cmd.CHECK_MODELS_COMPARED), "
                                   "else from the bisection.")
    e.add_argument("--lib", action="store_true", help="write the Liberty file")
    e.add_argument("--spice", action="store_true", help="write each cell's CSM as ngspice subcircuits, "
                                                        "OUT/<cell>_<corner>.csm.sp and its table folder")
    e.add_argument("--sdf", action="store_true", help="write SDF 3.0 for --netlist (the Liberty is written too)")
    e.add_argument("--netlist", metavar="V", help="structural Verilog netlist of these cells, for --sdf")
    e.add_argument("--grid", choices=("full", "small"), default="full",
                   help="timing-check and power tables over the kit's whole template indices (full, default) or "
                        "at their first point only (small: for tests)")
    e.add_argument("--checks", choices=("csm", "spice"), default="csm",
                   help="setup/hold/recovery/removal by bisection on the cells' check models where those were "
                        "compared at the corner (csm, default; min_pulse_width and the other cells stay on "
                        "ngspice) or on ngspice runs (spice: the reference)")
    e.add_argument("--cells", default=None, help="comma-separated cells (default: the six sequential cells and "
                                                 "sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_mux2_1)")
    e.add_argument("--out", default="build/lib", help="output folder (default build/lib)")
    e.add_argument("--compare", action="store_true",
                   help="OpenSTA report_dcalc per arc against direct ngspice (bar 5%%) and against the shipped "
                        "Liberty (median bar 25%%); then Yosys")
    e.add_argument("--report", metavar="MD", help="with --compare: write a markdown report (and its figure)")
    _common(e)

    pa = sub.add_parser("path", help="flop-to-flop paths of a netlist: CSM against ngspice and OpenSTA",
                        description="Time every flop-to-flop path of a structural Verilog netlist of kit cells, "
                                    "both launch edges, from the launch clock's threshold crossing to the capture "
                                    "pin's: by the cells' CSMs (waveforms propagated stage by stage), and with "
                                    "--against by one transistor-level ngspice deck per path and by OpenSTA "
                                    "report_checks with the emitted Liberty. Exits 1 naming each path edge "
                                    "whose CSM arrival (or OpenSTA's, under a ramp clock) is more than 10% off "
                                    "its ngspice deck's.")
    pa.add_argument("netlist", help="structural Verilog (.v)")
    pa.add_argument("--against", default="spice,sta", help="comma list of spice, sta, or none (default spice,sta)")
    g2 = pa.add_mutually_exclusive_group()
    g2.add_argument("--clock-slew", default="60p", help="clock ramp's Liberty transition (default 60p)")
    g2.add_argument("--wave", metavar="CSV", help="the clock's rising edge as a waveform: time (s), voltage (V)")
    pa.add_argument("--period", default="2n", help="clock period for the setup slack (default 2n)")
    pa.add_argument("--wire", metavar="LOAD", help="a wire load on every net a cell drives: c:C or pi:C1,R,C2 "
                                                   "(receivers at the far end); written as SPEF for OpenSTA")
    pa.add_argument("--spef", metavar="FILE", help="where --wire's SPEF goes (default BUILD/path/<module>.spef); "
                                                   "OpenSTA reads it with read_spef")
    pa.add_argument("--lib", help="Liberty for OpenSTA and the setup times (default BUILD/lib/ifstac_<corner>.lib, "
                                  "written by `ifstac emit --lib`)")
    pa.add_argument("--sdf", help="SDF for OpenSTA (e.g. from `ifstac emit --sdf --netlist`)")
    pa.add_argument("--worst", type=int, metavar="K",
                    help="time only the K worst setup and the K worst hold register-to-register paths that OpenSTA "
                         "names with --lib (one per endpoint), not every path; a netlist of more than 1000 paths "
                         "needs it")
    pa.add_argument("--json", action="store_true", help="print the paths as JSON (SI units)")
    _common(pa)

    su = sub.add_parser("supply", help="the lowest VDD at which a design's critical path meets a clock (CSM, "
                                       "checked against ngspice)",
                        description="Bisect VDD (5 mV grid) down from the corner's VDD until the critical "
                                    "register-to-register path of NETLIST, timed by its cells' CSMs built at each "
                                    "probed VDD, plus the capture flop's setup (transistor bisection), just meets "
                                    "--clock (Subthreshold CMOS Cell Library by 22 nm FDSOI Technology, section 4.4). Prints VDD_min, the path there and "
                                    "the seed's gate-sum estimate; with --against spice, the path as one ngspice "
                                    "deck at VDD_min, the bisection on ngspice alone, and the path's arcs "
                                    "validated at VDD_min. --corner gives the model section, temperature and top "
                                    "VDD.")
    su.add_argument("netlist", help="structural Verilog (.v) of kit cells with sg13g2 flops, e.g. tests/cases/rca8.v")
    su.add_argument("--clock", required=True, help="clock period to meet, e.g. 5n")
    su.add_argument("--clock-slew", default="60p", help="the clock ramp's Liberty transition at both flops "
                                                         "(default 60p)")
    su.add_argument("--against", default="none", help="spice: check against direct ngspice (default none)")
    su.add_argument("--vdd-min", help="lowest VDD to probe (default: the lowest at which the adders' path arcs "
                                      "pass validation, 0.55 V at tt 25 C, not a library floor; lower is "
                                      "refused)")
    su.add_argument("--vdd-max", help="highest VDD, which must meet the clock (default: the corner's)")
    su.add_argument("--degradation", action="store_true", help="also the per-arc delay and leakage factors at "
                                                               "VDD_min over the top VDD, each beside ngspice")
    su.add_argument("--report", metavar="MD", help="write a markdown report (implies --against spice and "
                                                   "--degradation)")
    su.add_argument("--json", action="store_true", help="print the result as JSON (SI units); progress on stderr")
    _common(su)
    return ap


def cmd_worst(args) -> int:
    from .kit import Kit
    from .sim import Runner
    from .worst import run_worst
    from .views import view_from_args
    from .worst_report import worst_csv, worst_text
    load = parse_spice(args.load, "--load")
    if not 0 <= load < 1e-9:
        raise InputError(f"--load {args.load}: expected a capacitance between 0 and 1n")
    kit = Kit()
    corner = kit.corner(args.corner)
    runner = Runner.from_args(kit, args)
    rep = run_worst(kit, corner, args.cell, runner, cload=load, view=view_from_args(args))
    if args.csv:
        _write_atomic(Path(args.csv), worst_csv(rep))
    if args.json:
        sys.stdout.write(json.dumps(rep.to_dict(), indent=1) + "\n")
    else:
        sys.stdout.write(worst_text(rep, args.all))
    return 0


def cmd_build(args) -> int:
    from .csm.build import build_cells
    from .csm.model import load
    from .kit import Kit
    from .sim import Runner
    from .views import view_from_args
    view = view_from_args(args)
    kit = Kit()
    corner = kit.corner(args.corner)
    cells = _cell_list(args.cells, [])
    from .cells import load_cell
    for c in cells:
        load_cell(kit, c, view)     # unknown cells (and extraction + LVS) fail before anything runs
    runner = Runner.from_args(kit, args)
    paths = build_cells(kit, corner, cells, runner, Path(args.build), force=args.force, view=view)
    for p in paths:
        m = load(p)
        print(f"{m.cell} at {corner.name}: {p}")
        for a in m.arcs + m.state_arcs:
            chain = " -> ".join([a.pin] + [s.node for s in a.stages] + [a.output])
            tabs = ", ".join(f"I({','.join(s.inputs + [s.node])}) {'x'.join(str(len(x)) for x in s.table.axes)}"
                             for s in a.stages)
            print(f"  {a.pin}:{a.output}:{a.edge:<4} {a.timing_type:<13} from {a.pin} {a.pin_edge:<4} {chain}; tables {tabs}; "
                  f"output I({','.join(a.out_table.names)}) {'x'.join(str(len(x)) for x in a.out_table.axes)}, "
                  f"Cm {eng(a.out_miller, 'F')}" + (f"; when {a.when}" if a.when else "")
                  + (f"; {len(a.states)} states" if len(a.states) > 1 else ""))
        pins = sorted({r.pin for r in m.receivers})
        print("  receivers: " + ", ".join(f"{p} {eng(m.pin_cap(p), 'F')}" for p in pins))
    print(f"ngspice runs: {runner.runs} (cached: {runner.hits})")
    return 0


def cmd_show(args) -> int:
    from .csm.model import load, model_path
    from .kit import Kit
    from .views import view_from_args
    kit = Kit()
    corner = kit.corner(args.corner)
    path = model_path(Path(args.build), args.cell, corner.name, view_from_args(args))
    m = load(path)
    print(f"{m.cell} at {m.corner['name']} ({m.corner['section']}, {m.corner['voltage']:g} V, "
          f"{m.corner['temperature']:g} C); {path}")
    print(f"netlist sha256 {m.netlist_sha[:16]}...; key {m.key}")
    for a in m.arcs + m.state_arcs:
        print(f"arc {a.pin}:{a.output}:{a.edge} ({a.timing_type}, {a.pin} {a.pin_edge}s) in state "
              + " ".join(f"{k}={v}" for k, v in a.state.items())
              + (f", standing for {len(a.states)} states" if len(a.states) > 1 else "")
              + (f" (when {a.when})" if a.when else ""))
        for s in a.stages:
            ax = s.table.axes[0]
            print(f"  stage {s.node:<10} I({', '.join(s.inputs + [s.node])}) grid "
                  f"{'x'.join(str(len(x)) for x in s.table.axes)} over {ax[0]:.3f}..{ax[-1]:.3f} V; "
                  f"C(V) {', '.join(f'{c * 1e15:.2f}' for c in s.cap)} fF; Miller "
                  + ", ".join(f"{k} {v * 1e15:.2f} fF" for k, v in s.miller.items())
                  + f"; fit residual {a.fit_rms.get(s.node, float('nan')):.1%}")
        print(f"  output     I({', '.join(a.out_table.names)}) grid {'x'.join(str(len(x)) for x in a.out_table.axes)}; "
              f"C(V) {', '.join(f'{c * 1e15:.2f}' for c in a.out_cap)} fF; Miller(V) {', '.join(f'{c * 1e15:.2f}' for c in a.out_miller_v)} fF; "
              f"fit residual {a.fit_rms.get(a.output, float('nan')):.1%}")
        print(f"  from {len(a.decks)} decks, e.g. {a.decks[0]}")
    for r in m.receivers:
        print(f"receiver {r.pin} {r.edge} in {r.state}: C {min(r.c) * 1e15:.2f}..{max(r.c) * 1e15:.2f} fF, "
              f"pin capacitance {r.cap * 1e15:.3f} fF")
    if args.plot:
        from .plots import plot_arc, plot_receivers
        out = Path(args.plot)
        for a in m.arcs:
            print(plot_arc(a, out / f"{m.cell}_{a.pin}-{a.output}-{a.edge}.png"))
        print(plot_receivers(m, out / f"{m.cell}_receivers.png"))
    return 0


def cmd_calc(args) -> int:
    from .csm.direct import parse_load, ramp
    from .csm.model import load
    from .dcalc.batch import calc
    from .kit import Kit
    from .waveform import check_wave, read_wave, wave_table, write_wave
    ld = parse_load(args.load)
    parts = args.arc.split(":")
    if len(parts) != 2:
        raise InputError(f"--arc {args.arc!r}: expected PIN:OUTPUT, e.g. CLK:Q")
    from .views import view_from_args
    view = view_from_args(args)
    kit = Kit()
    corner = kit.corner(args.corner)
    corner_name = corner.name
    # a model file already there is used only when its key is today's (netlist, corner, thresholds,
    # build settings): build_cells reuses a current file and rebuilds a stale one, as validate does
    from .csm.build import build_cells
    from .sim import Runner
    (path,) = build_cells(kit, corner, [args.cell], Runner.from_args(kit, args), Path(args.build),
                          view=view)
    m = load(path)
    edges = [a.edge for a in m.arcs if (a.pin, a.output) == tuple(parts)]
    if not edges:
        raise InputError(f"--arc {args.arc}: {m.cell} has no such arc (it has "
                         f"{', '.join(sorted({a.pin + ':' + a.output for a in m.arcs}))})")
    edge = args.edge or ("rise" if "rise" in edges else edges[0])
    if edge not in edges:
        raise InputError(f"--edge {edge}: {args.arc} of {m.cell} only has {', '.join(edges)}")
    arc = m.arc(parts[0], parts[1], edge)
    th = m.thresholds
    rising = arc.pin_edge == "rise"
    if args.wave:
        t, v, rows = read_wave(Path(args.wave))
        thr = th["input_threshold_rise"] if rising else th["input_threshold_fall"]
        check_wave(args.wave, t, v, rows, arc.vdd, thr, rising)
    else:
        from .units import parse_spice
        s = parse_spice(args.slew, "--slew")
        if not 1e-13 <= s <= 1e-7:
            raise InputError(f"--slew {args.slew}: expected a transition between 0.1p and 100n")
        t, v = ramp(arc.vdd, s, rising, th["slew_lower_rise"], th["slew_upper_rise"], th["slew_derate"])
    drive = None
    if args.drive:
        from .units import parse_spice
        r = parse_spice(args.drive, "--drive")
        if not 0 < r < 1e7:
            raise InputError(f"--drive {args.drive}: expected a resistance above 0 and below 10meg")
        drive = (r, m.receiver(arc.pin, arc.pin_edge, arc.state))
    tm, res = calc(arc, th, t, v, ld, drive=drive)
    if args.out:
        series = {arc.pin: res.v_in, **{k: res.nodes[k] for k in [arc.vint, arc.output] if k in res.nodes}}
        write_wave(Path(args.out), res.t, series)
    if args.plot:
        from .plots import plot_waves
        inner = {arc.vint + " (internal)": res.nodes[arc.vint]} if arc.vint in res.nodes else {}
        plot_waves(Path(args.plot), res.t, {arc.pin: res.v_in, **inner, arc.output: res.nodes[arc.output]},
                   f"{m.cell} {arc.pin}->{arc.output} {edge}, load {ld.label()}: delay {eng(tm.delay, 's')}, "
                   f"slew {eng(tm.slew, 's')}")
    vo = res.nodes[arc.output]
    if args.json:
        print(json.dumps({"delay": tm.delay, "slew": tm.slew, "cell": m.cell, "arc": f"{arc.pin}:{arc.output}",
                          "edge": edge, "corner": corner_name, "load": ld.label(), "units": "s",
                          "waveform": {"node": arc.output, "units": ["s", "V"],
                                       "t": [float(f"{x:.6e}") for x in res.t],
                                       "v": [float(f"{x:.6f}") for x in vo]}}))
    else:
        print(f"{m.cell} {arc.pin}->{arc.output} ({edge}) at {corner_name}, load {ld.label()}: "
              f"delay {eng(tm.delay, 's')}, slew {eng(tm.slew, 's')}")
        print(wave_table(res.t, vo, arc.output, arc.vdd))
    return 0


def _validate(args) -> int:
    from .validate_cmd import cmd_validate
    return cmd_validate(args)


def _emit(args) -> int:
    from .emit_cmd import cmd_emit
    return cmd_emit(args)


def _path(args) -> int:
    from .path_cmd import cmd_path
    return cmd_path(args)


def _supply(args) -> int:
    from .supply_cmd import cmd_supply
    return cmd_supply(args)


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        sys.stderr.write("ifstac: error: --jobs must be 1 or more\n")
        return 2
    try:
        return {"worst": cmd_worst, "build": cmd_build, "show": cmd_show, "calc": cmd_calc,
                "validate": _validate, "emit": _emit, "path": _path, "supply": _supply}[args.cmd](args)
    except IfstacError as e:
        sys.stderr.write(f"ifstac: error: {e}\n")
        return 1
    except KeyboardInterrupt:
        sys.stderr.write("ifstac: interrupted; finished runs are kept in the build folder\n")
        return 130


if __name__ == "__main__":
    sys.exit(main())
