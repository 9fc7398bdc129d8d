"""The `ifstac` command: parse, call, print.  Everything it does is importable."""
from __future__ import annotations

import argparse
import csv
import io
import json
import os
import sys
from pathlib import Path

from .errors import IfstacError, InputError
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
                                   "the output stage I(Vint, Vout) with Miller and output capacitances. One model "
                                   "file per cell and corner in BUILD/models.")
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

    v = sub.add_parser("validate", help="CSM against direct ngspice on unseen waveforms; planted faults",
                       description="Run every arc of the cells on waveform families the CSM never saw (slow "
                                   "tails, RC lines, plateaus, ramps) and several loads, as direct transistor-level "
                                   "ngspice and through the CSM; report the error per arc and family. Exits 1 if "
                                   "any point is off by more than 5% in delay or slew.")
    v.add_argument("--cells", default=None, help="comma-separated cells (default: the six sequential cells)")
    v.add_argument("--fault", help="build a deliberately wrong model: wrong-q-state, miller-x1000, pulldown-l2x")
    v.add_argument("--per-family", type=int, default=8, help="waveforms per family (default 8)")
    v.add_argument("--loads", type=int, default=2, help="loads per waveform (default 2)")
    v.add_argument("--report", metavar="MD", help="write the markdown report here (and figures beside it)")
    v.add_argument("--csv", metavar="FILE", help="write every case: arc, family, wave, load, SPICE and CSM values")
    _common(v)

    e = sub.add_parser("emit", help="Liberty and SDF from the CSMs and ngspice checks (checked by OpenSTA, Yosys)",
                       description="Write Liberty OUT/ifstac_<corner>.lib from the cells' CSMs: header from the "
                                   "kit's shipped file of the corner, delay tables from the models, timing checks by "
                                   "bisection on ngspice runs (10% CLK->Q pushout), internal power from the supply "
                                   "energy; with --sdf, OUT/<design>.sdf for --netlist. "
                                   "With --compare, OpenSTA reads it (no warning allowed) and report_dcalc times "
                                   "every arc with it and with the shipped file.")
    e.add_argument("--lib", action="store_true", help="write the Liberty file")
    e.add_argument("--sdf", action="store_true", help="write SDF 3.0 for --netlist (the Liberty is written too)")
    e.add_argument("--netlist", metavar="V", help="structural Verilog netlist of these cells, for --sdf")
    e.add_argument("--grid", choices=("full", "small"), default="full",
                   help="timing-check and power tables over the kit's whole template indices (full, default) or "
                        "at their first point only (small: for tests)")
    e.add_argument("--cells", default=None, help="comma-separated cells (default: the six sequential cells and "
                                                 "sg13g2_inv_1, sg13g2_nand2_1, sg13g2_mux2_1)")
    e.add_argument("--out", default="build/lib", help="output folder (default build/lib)")
    e.add_argument("--compare", action="store_true", help="OpenSTA report_dcalc against the shipped Liberty")
    e.add_argument("--report", metavar="MD", help="with --compare: write a markdown report (and its figure)")
    _common(e)

    pa = sub.add_parser("path", help="flop-to-flop paths of a netlist: CSM against ngspice and OpenSTA",
                        description="Time every flop-to-flop path of a structural Verilog netlist of kit cells, "
                                    "both launch edges, from the launch clock's threshold crossing to the capture "
                                    "pin's: by the cells' CSMs (waveforms propagated stage by stage), and with "
                                    "--against by one transistor-level ngspice deck per path and by OpenSTA "
                                    "report_checks with the emitted Liberty.")
    pa.add_argument("netlist", help="structural Verilog (.v)")
    pa.add_argument("--against", default="spice,sta", help="comma list of spice, sta, or none (default spice,sta)")
    g2 = pa.add_mutually_exclusive_group()
    g2.add_argument("--clock-slew", default="60p", help="clock ramp's Liberty transition (default 60p)")
    g2.add_argument("--wave", metavar="CSV", help="the clock's rising edge as a waveform: time (s), voltage (V)")
    pa.add_argument("--period", default="2n", help="clock period for the setup slack (default 2n)")
    pa.add_argument("--wire", metavar="LOAD", help="a wire load on every path net: c:C or pi:C1,R,C2 "
                                                   "(OpenSTA gets its total C)")
    pa.add_argument("--lib", help="Liberty for OpenSTA and the setup times (default BUILD/lib/ifstac_<corner>.lib, "
                                  "written by `ifstac emit --lib`)")
    pa.add_argument("--sdf", help="SDF for OpenSTA (e.g. from `ifstac emit --sdf --netlist`)")
    pa.add_argument("--json", action="store_true", help="print the paths as JSON (SI units)")
    _common(pa)
    return ap


def _cell_list(text: str | None, default: list[str]) -> list[str]:
    """A comma-separated --cells value, blanks dropped; `default` when absent."""
    if text is None:
        return default
    cells = [c.strip() for c in text.split(",") if c.strip()]
    if not cells:
        raise InputError("--cells: expected one or more cell names")
    return cells


def _write_atomic(path: Path, text: str) -> None:
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def worst_csv(rep) -> str:
    buf = io.StringIO()
    wr = csv.writer(buf)
    ins = list(rep.states[0].inputs) if rep.states else []
    outs = list(rep.states[0].outputs) if rep.states else []
    wr.writerow([f"before_{p}" for p in ins + outs] + [f"after_{p}" for p in ins + outs] +
                ["pin", "edge", "cause", "delay_s", "slew_s", "energy_J", "notes"])
    for t in rep.transitions:
        head = [t.before[p] for p in ins + outs] + [t.after[p] for p in ins + outs]
        rows = t.switches or [None]
        for s in rows:
            wr.writerow(head + ([s.pin, s.edge, "+".join(s.cause), f"{s.delay:.6e}", f"{s.slew:.6e}"] if s else
                                ["", "", "", "", ""]) + [f"{t.energy:.6e}", "; ".join(t.notes)])
    return buf.getvalue()


def _vec(d: dict, pins: list[str]) -> str:
    return " ".join(f"{p}={d[p]}" for p in pins)


def worst_text(rep, show_all: bool = False) -> str:
    th = rep.thresholds
    lines = [f"{rep.cell} at {rep.corner}: {rep.vdd:g} V, {rep.temperature:g} C; delay at in {th['input_threshold_rise']:.0%}"
             f"/out {th['output_threshold_rise']:.0%}, slew {th['slew_lower_rise']:.0%}-{th['slew_upper_rise']:.0%}"
             f" (derate {th['slew_derate']:g}); each output loaded by sg13g2_inv_1 + {eng(rep.load, 'F')}", ""]
    lines.append(f"Static power: {len(rep.states)} stable states (inputs x stored state), cell supply only")
    wmax = max((len(s.when) for s in rep.states), default=4)
    lines.append(f"  {'when':<{wmax}}  {'leakage':>10}  {'I(VDD)':>10}")
    for s in rep.states:
        mark = "  <- worst" if s.worst else ""
        note = ("  NOT STABLE: " + "; ".join(s.notes)) if s.notes else ""
        lines.append(f"  {s.when:<{wmax}}  {eng(s.leakage, 'W'):>10}  {eng(s.current, 'A'):>10}{mark}{note}")
    pins = list(rep.states[0].inputs) + list(rep.states[0].outputs) if rep.states else []
    sw = [t for t in rep.transitions if t.switches]
    noted = [t for t in rep.transitions if t.notes]
    lines += ["", f"Transitions: {len(rep.transitions)} (state, next input) pairs; {len(sw)} switch an output; "
              f"{len(noted)} with notes"]
    for label, t in (("worst delay", rep.worst_delay()), ("worst energy", rep.worst_energy())):
        if t is None:
            continue
        lines.append(f"  {label}: {_vec(t.before, pins)}  ->  {_vec(t.after, pins)}")
        for s in t.switches:
            lines.append(f"      {s.pin} {s.edge} after {'+'.join(s.cause)}: delay {eng(s.delay, 's')}, "
                         f"slew {eng(s.slew, 's')}")
        lines.append(f"      energy {eng(t.energy, 'J')}")
    lines += ["", f"  {'before':<{len(_vec(rep.transitions[0].before, pins))}}  ->  after / switching outputs / energy"]
    for t in rep.transitions:
        if not (t.switches or t.notes or show_all):
            continue
        sws = ", ".join(f"{s.pin} {s.edge} {eng(s.delay, 's')} (slew {eng(s.slew, 's')}) by {'+'.join(s.cause)}"
                        for s in t.switches) or "no output switches"
        lines.append(f"  {_vec(t.before, pins)}  ->  {_vec(t.after, pins)}: {sws}; {eng(t.energy, 'J')}")
        for n in t.notes:
            lines.append(f"      NOTE: {n}")
    return "\n".join(lines) + "\n"


def cmd_worst(args) -> int:
    from .kit import Kit
    from .sim import Runner
    from .worst import run_worst
    load = parse_spice(args.load, "--load")
    if not 0 <= load < 1e-9:
        raise InputError(f"--load {args.load}: expected a capacitance between 0 and 1n")
    kit = Kit()
    corner = kit.corner(args.corner)
    runner = Runner(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout)
    rep = run_worst(kit, corner, args.cell, runner, cload=load)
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
    kit = Kit()
    corner = kit.corner(args.corner)
    cells = _cell_list(args.cells, [])
    from .cells import load_cell
    for c in cells:
        load_cell(kit, c)           # unknown cells fail before anything runs
    runner = Runner(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout)
    paths = build_cells(kit, corner, cells, runner, Path(args.build), force=args.force)
    for p in paths:
        m = load(p)
        print(f"{m.cell} at {corner.name}: {p}")
        for a in m.arcs:
            chain = " -> ".join([a.pin] + [s.node for s in a.stages] + [a.output])
            tabs = ", ".join(f"I({','.join(s.inputs + [s.node])}) {'x'.join(str(len(x)) for x in s.table.axes)}"
                             for s in a.stages)
            print(f"  {a.pin}:{a.output}:{a.edge:<4} {a.timing_type:<13} {chain}; tables {tabs}; "
                  f"output I({','.join(a.out_table.names)}) {'x'.join(str(len(x)) for x in a.out_table.axes)}, "
                  f"Cm {eng(a.out_miller, 'F')}")
        pins = sorted({r.pin for r in m.receivers})
        print("  receivers: " + ", ".join(f"{p} {eng(m.pin_cap(p), 'F')}" for p in pins))
    print(f"ngspice runs: {runner.runs} (cached: {runner.hits})")
    return 0


def cmd_show(args) -> int:
    from .csm.model import load, model_path
    from .kit import Kit
    kit = Kit()
    corner = kit.corner(args.corner)
    path = model_path(Path(args.build), args.cell, corner.name)
    m = load(path)
    print(f"{m.cell} at {m.corner['name']} ({m.corner['section']}, {m.corner['voltage']:g} V, "
          f"{m.corner['temperature']:g} C); {path}")
    print(f"netlist sha256 {m.netlist_sha[:16]}...; key {m.key}")
    for a in m.arcs:
        print(f"arc {a.pin}:{a.output}:{a.edge} ({a.timing_type}, {a.pin} {a.pin_edge}s) in state "
              + " ".join(f"{k}={v}" for k, v in a.state.items()))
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
    from .csm.build import build_cells
    from .csm.direct import parse_load, ramp
    from .csm.model import load, model_path
    from .dcalc.csm import calc
    from .kit import Kit
    from .sim import Runner
    from .waveform import check_wave, read_wave, write_wave
    ld = parse_load(args.load)
    parts = args.arc.split(":")
    if len(parts) != 2:
        raise InputError(f"--arc {args.arc!r}: expected PIN:OUTPUT, e.g. CLK:Q")
    kit = Kit()
    corner = kit.corner(args.corner)
    path = model_path(Path(args.build), args.cell, corner.name)
    if not path.is_file():
        build_cells(kit, corner, [args.cell], Runner(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout),
                    Path(args.build))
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
        series = {arc.pin: res.v_in, **{k: res.nodes[k] for k in [arc.vint, arc.output]}}
        write_wave(Path(args.out), res.t, series)
    if args.plot:
        from .plots import plot_waves
        plot_waves(Path(args.plot), res.t, {arc.pin: res.v_in, arc.vint + " (internal)": res.nodes[arc.vint],
                                            arc.output: res.nodes[arc.output]},
                   f"{m.cell} {arc.pin}->{arc.output} {edge}, load {ld.label()}: delay {eng(tm.delay, 's')}, "
                   f"slew {eng(tm.slew, 's')}")
    if args.json:
        print(json.dumps({"delay": tm.delay, "slew": tm.slew, "cell": m.cell, "arc": f"{arc.pin}:{arc.output}",
                          "edge": edge, "corner": corner.name, "load": ld.label(), "units": "s"}))
    else:
        print(f"{m.cell} {arc.pin}->{arc.output} ({edge}) at {corner.name}, load {ld.label()}: "
              f"delay {eng(tm.delay, 's')}, slew {eng(tm.slew, 's')}")
    return 0


def cmd_validate(args) -> int:
    import time
    from .kit import Kit
    from .sim import Runner
    from .validate import CELLS, FAULT_CELL, FAULTS, _stats, failures, pct, report_md, summarise, validate
    if args.fault and args.fault not in FAULTS:
        raise InputError(f"--fault {args.fault!r}: expected one of {', '.join(FAULTS)}")
    if args.per_family < 1 or args.loads < 1:
        raise InputError("--per-family and --loads must be 1 or more")
    kit = Kit()
    corner = kit.corner(args.corner)
    cells = _cell_list(args.cells, [FAULT_CELL[args.fault]] if args.fault else CELLS)
    runner = Runner(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout)
    t0 = time.perf_counter()
    pts = validate(kit, corner, cells, runner, Path(args.build), fault=args.fault, per_family=args.per_family,
                   loads_per_wave=args.loads, jobs=args.jobs)
    secs = time.perf_counter() - t0
    stats = summarise(pts)
    title = f"validation at {corner.name}" + (f", planted fault {args.fault}" if args.fault else "")
    print(f"{title}: {len(pts)} cases")
    import numpy as np
    print(f"  {'arc':<34} {'n':>4} {'delay med':>9} {'p95':>8} {'worst':>8} {'slew med':>9} {'p95':>8} {'worst':>8}")
    for arc in stats:
        allp = [p for p in pts if f"{p.cell} {p.arc}" == arc]
        d = _stats([p.delay_err for p in allp])
        s = _stats([p.slew_err for p in allp])
        print(f"  {arc:<34} {len(allp):>4} {pct(d[0]):>9} {pct(d[1]):>8} {pct(d[2]):>8} "
              f"{pct(s[0]):>9} {pct(s[1]):>8} {pct(s[2]):>8}")
    figures = []
    if args.report:
        from .plots import plot_histograms
        rep = Path(args.report)
        figdir = rep.parent / "figures"
        for cell in cells:
            errs = {p.arc: ([], []) for p in pts if p.cell == cell}
            for p in pts:
                if p.cell == cell:
                    errs[p.arc][0].append(100 * p.delay_err if np.isfinite(p.delay_err) else 100.0)
                    errs[p.arc][1].append(100 * p.slew_err if np.isfinite(p.slew_err) else 100.0)
            f = plot_histograms(figdir / f"{rep.stem}_{cell}.png", errs, f"{cell} at {corner.name}: CSM vs ngspice, %")
            figures.append(str(f.relative_to(rep.parent)))
        _write_atomic(rep, report_md(pts, corner, cells, secs, runner.runs, figures, args.per_family, args.loads,
                                          runner.hits))
        print(f"report: {rep}")
    if args.csv:
        rows = ["cell,arc,family,wave,load,spice_delay,spice_slew,csm_delay,csm_slew,delay_err,slew_err"]
        for p in pts:
            rows.append(f"{p.cell},{p.arc},{p.family},{p.wave},{p.load},{p.spice_delay:.6e},{p.spice_slew:.6e},"
                        f"{'' if p.csm_delay is None else f'{p.csm_delay:.6e}'},"
                        f"{'' if p.csm_slew is None else f'{p.csm_slew:.6e}'},{p.delay_err:.5f},{p.slew_err:.5f}")
        _write_atomic(Path(args.csv), "\n".join(rows) + "\n")
    fails = failures(pts)
    if fails:
        print("FAIL: above the 5% bar: " + ", ".join(f"{k} ({pct(v)})" for k, v in fails.items()))
        return 1
    print("PASS: every case within 5% in delay and slew")
    return 0


EMIT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
              "sg13g2_slgcp_1", "sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_mux2_1"]


def characterise_cells(kit, corner, cells, models, runner, small=False):
    """Timing-check tables (bisection) and internal power tables (supply energy) of the cells."""
    from .constraint import characterise
    from .csm.arcs import find_arcs
    from .emit import template_indices
    from .power import internal_power, power_points
    from .worst import open_bench
    idx = template_indices(corner)
    tu, cu = corner.header.time_unit, corner.header.capacitance_unit
    cidx = [x * tu for x in idx["constraint"][0]]
    midx = [x * tu for x in idx["mpw"][0]]
    pslews = [x * tu for x in power_points(idx["delay"][0])]
    ploads = [x * cu for x in power_points(idx["delay"][1])]
    if small:
        cidx, midx, pslews, ploads = cidx[:1], midx[:1], pslews[:1], ploads[:1]
    benches = {c: open_bench(kit, corner, c) for c in cells}
    checks = characterise([benches[c] for c in cells], runner, cidx, midx)
    power = {}
    for m in models:
        b = benches[m.cell]
        arcs = {a.name: a for a in find_arcs(b)}
        power[m.cell] = internal_power(b, runner, [arcs[f"{a.pin}:{a.output}:{a.edge}"] for a in m.arcs],
                                       pslews, ploads)
    return checks, power


def cmd_path(args) -> int:
    from .csm.build import build_cells
    from .csm.direct import parse_load
    from .csm.model import load
    from .kit import Kit
    from .path import (clock_edge, csm_arrival, design_paths, open_design, path_edges, spice_arrivals,
                       spice_deck, sta_arrivals)
    from .sim import Runner
    kit = Kit()
    corner = kit.corner(args.corner)
    against = [a for a in args.against.split(",") if a and a != "none"]
    bad = [a for a in against if a not in ("spice", "sta")]
    if bad:
        raise InputError(f"--against {args.against!r}: expected a comma list of spice, sta (or none)")
    d = open_design(kit, Path(args.netlist))
    paths = design_paths(d)
    if not paths:
        raise InputError(f"{args.netlist}: no flop-to-flop path")
    runner = Runner(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout)
    cells = sorted({i.cell for i in d.netlist.instances})
    models = {m.cell: m for m in (load(p) for p in build_cells(kit, corner, cells, runner, Path(args.build)))}
    thr = corner.header.thresholds()
    vdd = corner.voltage
    if args.wave:
        from .waveform import check_wave, read_wave
        t, v, rows = read_wave(Path(args.wave))
        check_wave(args.wave, t, v, rows, vdd, thr["input_threshold_rise"], True)
        clk = clock_edge(vdd, thr, None, (t, v))
        clk_slew = _wave_slew(clk, vdd, thr)
    else:
        clk_slew = parse_spice(args.clock_slew, "--clock-slew")
        clk = clock_edge(vdd, thr, clk_slew)
    wire = parse_load(args.wire) if args.wire else None
    period = parse_spice(args.period, "--period")
    edges = [pe for p in paths for pe in path_edges(d, p, models)]
    live = [pe for pe in edges if not pe.blocked]
    for pe in live:
        pe.csm = csm_arrival(pe, d, models, thr, clk, wire)
    lib = Path(args.lib) if args.lib else Path(args.build) / "lib" / f"ifstac_{corner.name}.lib"
    if "spice" in against:
        decks, meta = [], []
        for p in paths:
            mine = [pe for pe in live if pe.path is p]
            groups = {}
            for pe in mine:
                key = tuple(sorted((h.inst, k, v) for h in pe.hops for k, v in h.side.items()))
                groups.setdefault(key, []).append(pe)
            for k, grp in enumerate(groups.values()):
                name = f"path_{d.netlist.name}_{corner.name}_{p.start.name}-{p.end.name}-{p.end_pin}_" \
                       f"{'-'.join(h.inst for h in grp[0].hops[1:]) or 'direct'}_{k}"
                dk, info = spice_deck(kit, corner, d, p, grp, clk, wire, name)
                decks.append(dk)
                meta.append((grp, info))
        for (grp, info), res in zip(meta, runner.run_all(decks, desc="path decks")):
            spice_arrivals(res, info, grp, thr, vdd)
    if "sta" in against or lib.is_file():
        if not lib.is_file():
            raise InputError(f"{lib}: no Liberty for OpenSTA and the setup times; run `ifstac emit --lib` first "
                             f"or give --lib")
        from .liberty.reader import read_liberty
        from .path import setup_time
        lg = read_liberty(lib)
        for pe in live:
            pe.setup = setup_time(lg, pe, thr, vdd, clk_slew, corner.header.time_unit)
        if "sta" in against:
            warns = sta_arrivals(lib, d, live, clk_slew, period, Path(args.sdf) if args.sdf else None,
                                 corner.header.time_unit, wire)
            if warns:
                raise IfstacError(f"OpenSTA warned on {args.netlist}: {warns[0]}")
    rows = []
    for pe in edges:
        r = {"startpoint": f"{pe.path.start.name}/{pe.path.clock_pin}", "endpoint": f"{pe.path.end.name}/{pe.path.end_pin}",
             "through": [h.inst for h in pe.hops[1:]], "launch_edge": pe.launch_edge,
             "end_edge": pe.end_edge, "csm": pe.csm, "spice": pe.spice, "sta": pe.sta, "setup": pe.setup,
             "slack_csm": None if pe.csm is None or pe.setup is None else period - pe.setup - pe.csm}
        if pe.blocked:
            r["blocked"] = pe.blocked
        rows.append(r)
    if args.json:
        print(json.dumps(rows, indent=1))
    else:
        print(f"{args.netlist} at {corner.name}: {len(paths)} paths, clock "
              f"{'from ' + args.wave if args.wave else 'ramp ' + eng(clk_slew, 's')}, period {eng(period, 's')}")
        print(f"{'path':<38} {'edge':<9} {'CSM':>9} {'SPICE':>9} {'STA':>9} {'CSM err':>8} {'STA err':>8} {'slack':>9}")
        for r, pe in zip(rows, edges):
            nm = pe.path.name
            if pe.blocked:
                print(f"{nm:<38} {pe.launch_edge[0]}->{pe.end_edge[0]:<6} blocked: {pe.blocked}")
                continue
            f = lambda x: "-" if x is None else f"{x * 1e12:.1f}p"
            e = lambda x: "-" if x is None or pe.spice is None else f"{100 * (x - pe.spice) / pe.spice:+.1f}%"
            print(f"{nm:<38} {pe.launch_edge[0]}->{pe.end_edge[0]:<6} {f(pe.csm):>9} {f(pe.spice):>9} "
                  f"{f(pe.sta):>9} {e(pe.csm):>8} {e(pe.sta):>8} {f(r['slack_csm']):>9}")
    return 0


def _wave_slew(clk, vdd, thr):
    from .measure import transition_time
    s = transition_time(clk[0], clk[1], vdd, thr["slew_lower_rise"], thr["slew_upper_rise"], +1, thr["slew_derate"])
    if s is None:
        raise InputError("--wave: the clock edge does not pass both slew thresholds")
    return s


def check_table(mine_path, ship_path, cells, corner) -> list[str]:
    """Markdown table of every emitted timing check at the constraint index's second point,
    beside the shipped file's value of the same check (comparison only)."""
    from .liberty.reader import read_liberty
    from .sdf import _interp
    mine, ship = read_liberty(mine_path), read_liberty(ship_path)
    tu = corner.header.time_unit
    out = ["Timing checks (ns) at 0.516 ns constrained and related transitions (pulse widths at 0.516 ns), "
           "emitted (bisection on ngspice, 10% pushout) beside the shipped file's:", "",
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
    import numpy as np
    from .cells import load_cell
    from .csm.build import build_cells
    from .csm.model import load
    from .emit import library, write_library
    from .kit import Kit
    from .sim import Runner
    from .worst import run_worst
    kit = Kit()
    corner = kit.corner(args.corner)
    cells = _cell_list(args.cells, EMIT_CELLS)
    for c in cells:
        load_cell(kit, c)
    if not (args.lib or args.sdf):
        raise InputError("emit: say what to write: --lib and/or --sdf")
    if args.sdf and not args.netlist:
        raise InputError("emit --sdf: needs --netlist V (the structural Verilog the SDF annotates)")
    if args.netlist:
        from .path import netlist_cells
        cells = list(dict.fromkeys(cells + netlist_cells(kit, Path(args.netlist))))
    runner = Runner(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout)
    models = [load(p) for p in build_cells(kit, corner, cells, runner, Path(args.build))]
    leak = {c: run_worst(kit, corner, c, runner, leakage_only=True) for c in cells}
    checks, power = characterise_cells(kit, corner, cells, models, runner, small=args.grid == "small")
    out = Path(args.out) / f"ifstac_{corner.name}.lib"
    write_library(out, library(kit, corner, models, leak, jobs=args.jobs, checks=checks, power=power))
    print(f"wrote {out} ({len(cells)} cells, {sum(len(m.arcs) for m in models)} arcs, "
          f"{sum(len(v) for v in checks.values())} timing checks, {sum(len(v) for v in power.values())} power tables)")
    if args.sdf:
        from .sdf import write_sdf
        sdf = write_sdf(kit, corner, Path(args.netlist), out, models, Path(args.out))
        print(f"wrote {sdf}")
    if not args.compare:
        return 0
    from .sta.compare import read_warnings, run_dcalc
    warns = read_warnings(out)
    print(f"OpenSTA read_liberty: {len(warns)} warnings" + ("".join("\n  " + w for w in warns[:10])))
    from .logic import read_cell_logic
    pins = {}
    for c in cells:
        lg = read_cell_logic(kit.cell_verilog, kit.udp_verilog, c)
        pins[c] = (lg.inputs, lg.outputs)
    arcs = sorted({(m.cell, a.pin, a.output) for m in models for a in m.arcs})
    slews, loads = (0.05, 0.3, 1.0), (0.002, 0.02, 0.1)
    mine, w1 = run_dcalc(out, pins, arcs, slews, loads)
    ship, w2 = run_dcalc(corner.liberty, pins, arcs, slews, loads)
    errs = {}
    for k, (d, s) in mine.items():
        if k in ship:
            ref_d, ref_s = ship[k]
            errs.setdefault(f"{k[0]} {k[1]}->{k[3]} {k[4]}", ([], []))
            errs[f"{k[0]} {k[1]}->{k[3]} {k[4]}"][0].append(100 * (d - ref_d) / ref_d)
            errs[f"{k[0]} {k[1]}->{k[3]} {k[4]}"][1].append(100 * (s - ref_s) / ref_s)
    missing = sorted({k[:5] for k in mine} - {k[:5] for k in ship})
    allv = np.array([v for a in errs.values() for v in a[0]])
    print(f"report_dcalc, emitted vs shipped: {len(allv)} delays over {len(errs)} arc edges; delay error median "
          f"{np.median(allv):+.1f}%, |median| {np.median(np.abs(allv)):.1f}%, spread (5-95%) "
          f"{np.percentile(allv, 5):+.1f}..{np.percentile(allv, 95):+.1f}%, worst {allv[np.argmax(np.abs(allv))]:+.1f}%")
    for a, (d, s) in sorted(errs.items()):
        print(f"  {a:<40} delay median {np.median(d):+6.1f}% worst {max(d, key=abs):+6.1f}%   "
              f"slew median {np.median(s):+6.1f}%")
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
    check_lines = check_table(out, corner.liberty, cells, corner)
    print("\n".join(check_lines))
    if missing:
        print("  arcs the shipped file does not have: " + ", ".join(f"{m[0]} {m[1]}->{m[3]} {m[4]}" for m in missing))
    if args.report:
        from .plots import plot_histograms
        rep = Path(args.report)
        fig = plot_histograms(rep.parent / "figures" / f"{rep.stem}.png", errs,
                              f"emitted vs shipped Liberty at {corner.name} (OpenSTA report_dcalc), %", bar=25.0)
        lines = [f"# `ifstac emit` at {corner.name}", "",
                 f"`{out.name}`: {len(cells)} cells, {sum(len(m.arcs) for m in models)} CSM arcs; tables from "
                 "this project's CSMs (integrated over the kit template's 7 input transitions x 7 loads), header "
                 f"(units, thresholds, derate, nom_*, operating_conditions, template indices) read from "
                 f"`{Path(corner.liberty).name}`.", "",
                 f"- OpenSTA `read_liberty`: {len(warns)} warnings.",
                 f"- `report_dcalc` on every arc at input slews {', '.join(map(str, slews))} ns and loads "
                 f"{', '.join(map(str, loads))} pF, emitted vs shipped: {len(allv)} delays; error median "
                 f"{np.median(allv):+.1f}% (|median| {np.median(np.abs(allv)):.1f}%, bar 25%), 5-95% "
                 f"{np.percentile(allv, 5):+.1f}..{np.percentile(allv, 95):+.1f}%, worst "
                 f"{allv[np.argmax(np.abs(allv))]:+.1f}%. The kit netlists carry no wiring parasitics, so the "
                 "shipped tables are expected to be slower.", "",
                 f"- Timing checks: {sum(len(v) for v in checks.values())} checks (setup/hold, recovery/removal, "
                 "min_pulse_width) by bisection on ngspice runs over the kit's constraint indices, criterion in the "
                 "file's comment (10% CLK->Q pushout; 10% VDD glitch where the wanted output holds); values at one "
                 "point beside the shipped file's below.",
                 f"- internal_power: {sum(len(v) for v in power.values())} tables (one per CSM arc, 3x3 transitions x "
                 "loads) from the measured supply energy less leakage, less C*VDD^2 on a rising output.", "",
                 "| arc | n | delay median | delay worst | slew median |", "|---|---|---|---|---|"]
        for a, (d, s) in sorted(errs.items()):
            lines.append(f"| {a} | {len(d)} | {np.median(d):+.1f}% | {max(d, key=abs):+.1f}% | {np.median(s):+.1f}% |")
        if missing:
            lines += ["", "Arcs the shipped file does not have: " + ", ".join(
                f"{m[0]} {m[1]}->{m[3]} {m[4]}" for m in missing)]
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
                  "", f"Generated by `ifstac emit --lib --compare --corner {corner.name} --report {args.report}`."]
        _write_atomic(rep, "\n".join(lines) + "\n")
        print(f"report: {rep}")
    return 1 if warns or any(r.mismatches for r in maps) else 0


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        sys.stderr.write("ifstac: error: --jobs must be 1 or more\n")
        return 2
    try:
        return {"worst": cmd_worst, "build": cmd_build, "show": cmd_show, "calc": cmd_calc,
                "validate": cmd_validate, "emit": cmd_emit, "path": cmd_path}[args.cmd](args)
    except IfstacError as e:
        sys.stderr.write(f"ifstac: error: {e}\n")
        return 1
    except KeyboardInterrupt:
        sys.stderr.write("ifstac: interrupted; finished runs are kept in the build folder\n")
        return 130


if __name__ == "__main__":
    sys.exit(main())
