"""`ifstac supply`: the command's flow (options in, lines or JSON out); the search is in supply.py,
the checks against ngspice, the degradation and the report in supply_report.py."""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .errors import InputError
from .units import parse_spice


def supply_run(kit, base, netlist: Path, runner, build: Path, clock: float, clock_slew: float, lo: float,
               hi: float, against=(), degradation: bool = False, view=None, jobs=None, say=print) -> dict:
    """The search on one design and clock, and what is asked beside it; the result as a dict
    (SI units), as `--json` prints it."""
    from .path import open_design
    from .supply import GRID, Supply
    from .supply_report import degradation as degr, summary, validate_at
    d = open_design(kit, Path(netlist))
    s = Supply(kit, base, d, runner, Path(build), clock, clock_slew, view, threads=jobs)
    say(f"{netlist} at {base.section} {base.temperature:g} C, clock {clock * 1e9:g} ns (ramp {clock_slew * 1e12:g} ps): "
        f"VDD from {hi:.3f} V down to {lo:.3f} V in {GRID * 1e3:g} mV steps")
    res = s.search(s.csm_probe, lo, hi, "CSM", log=lambda p: say(p.line("CSM")))
    out = {"netlist": str(netlist), "clock": clock, "clock_slew": clock_slew, "section": base.section,
           "temperature": base.temperature, "floor": lo, "top": hi}
    if res.vdd_min is None:
        say(f"the clock is still met at {lo:.3f} V, the lowest VDD at which the models validate: VDD_min lies "
            f"below it and is not searched")
        out["vdd_min_csm"] = None
        out["floor_slack"] = res.probes[-1].slack
        return out
    out.update(summary(s, res, against, say))
    if "spice" in against:
        out["validation"] = validate_at(s, res, say)
    if degradation:
        out["degradation"] = degr(s, res, say)
    return out


def cmd_supply(args) -> int:
    from .kit import Kit
    from .sim import Runner
    from .supply import GRID, floor_of
    from .views import view_from_args
    view = view_from_args(args)
    kit = Kit()
    base = kit.corner(args.corner)
    clock = parse_spice(args.clock, "--clock")
    if not 0 < clock < 1e-5:
        raise InputError(f"--clock {args.clock}: expected a period between 0 and 10 us, e.g. 5n")
    slew = parse_spice(args.clock_slew, "--clock-slew")
    against = [a for a in args.against.split(",") if a and a != "none"]
    if any(a != "spice" for a in against):
        raise InputError(f"--against {args.against!r}: expected spice (or none)")
    if args.report and "spice" not in against:
        against.append("spice")
    lo = floor_of(base, parse_spice(args.vdd_min, "--vdd-min") if args.vdd_min else None)
    hi = parse_spice(args.vdd_max, "--vdd-max") if args.vdd_max else base.voltage
    if hi - lo < GRID:
        raise InputError(f"--vdd-max {hi:g} V must be above the floor {lo:g} V")
    if not Path(args.netlist).is_file():
        raise InputError(f"{args.netlist}: no such netlist")
    runner = Runner.from_args(kit, args)
    say = (lambda *a: print(*a, file=sys.stderr)) if args.json else print
    out = supply_run(kit, base, Path(args.netlist), runner, Path(args.build), clock, slew, lo, hi, against,
                     bool(args.degradation or args.report), view, args.jobs, say)
    if args.report:
        from .fileio import write_atomic
        from .supply_report import report_md
        cmd = "ifstac " + " ".join(sys.argv[1:]) if sys.argv and sys.argv[0].endswith("ifstac") else None
        write_atomic(Path(args.report), report_md([(args.netlist, clock, out)], base, command=cmd))
        say(f"report: {args.report}")
    if args.json:
        print(json.dumps(out, indent=1, default=float))
    return 0 if out.get("validation", {}).get("pass", True) else 1
