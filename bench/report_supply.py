"""reports/supply_typ.md: `ifstac supply --against spice --degradation` on the two adders at two clocks.

    python3 bench/report_supply.py [--clocks 5n,25n] [--designs tests/cases/rca8.v,tests/cases/rca16.v]
                                   [--jobs N] [--build build]

25 ns is the requirement of *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology* (40 MHz).  Models are built at every probed VDD and
shared between runs that probe the same VDD (the grid is absolute: 5 mV steps).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ifstac.kit import Kit
from ifstac.sim import Runner
from ifstac.supply import floor_of
from ifstac.supply_cmd import supply_run
from ifstac.supply_report import report_md
from ifstac.units import parse_spice


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--clocks", default="5n,25n")
    ap.add_argument("--designs", default="tests/cases/rca8.v,tests/cases/rca16.v")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="reports/supply_typ.md")
    ap.add_argument("--timeout", type=float, default=1800.0, help="seconds per ngspice run (the 16-bit path "
                    "deck at a slow VDD is long)")
    a = ap.parse_args()
    kit = Kit()
    base = kit.corner("typ")
    runner = Runner(kit, Path(a.build), jobs=a.jobs, timeout=a.timeout)
    runs = []
    t0 = time.time()
    for net in a.designs.split(","):
        for ck in a.clocks.split(","):
            clock = parse_spice(ck, "--clocks")
            t = time.time()
            out = supply_run(kit, base, Path(net), runner, Path(a.build), clock, 60e-12, floor_of(base, None),
                             base.voltage, ["spice"], True, None, a.jobs)
            out["seconds"] = time.time() - t
            runs.append((net, clock, out))
    notes = ["", "Times per run (from a cache holding the models of earlier runs): "
             + "; ".join(f"{n} at {c * 1e9:g} ns {o['seconds'] / 60:.1f} min" for n, c, o in runs)
             + f"; {(time.time() - t0) / 60:.1f} min in all, {runner.runs} ngspice runs.",
             "", "The floor (the lowest VDD probed) is measured in `reports/supply_floor_typ.md`."]
    cmd = f"python3 bench/report_supply.py --clocks {a.clocks} --designs {a.designs}"
    Path(a.out).write_text(report_md(runs, base, command=cmd, notes=notes))
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
