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
    return ap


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


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        sys.stderr.write("ifstac: error: --jobs must be 1 or more\n")
        return 2
    try:
        return {"worst": cmd_worst}[args.cmd](args)
    except IfstacError as e:
        sys.stderr.write(f"ifstac: error: {e}\n")
        return 1
    except KeyboardInterrupt:
        sys.stderr.write("ifstac: interrupted; finished runs are kept in the build folder\n")
        return 130


if __name__ == "__main__":
    sys.exit(main())
