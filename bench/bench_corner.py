"""The cost of one corner from an empty cache (issue 13): models of the six sequential cells,
their validation, and the small-grid Liberty of the ten emit cells with its checks against ngspice.

    python3 bench/bench_corner.py --corner fast [--jobs N] [--keep DIR]

Each step is the command a user runs, in a fresh build folder shared by the steps (so the emit
reuses the models the validation built). Last line:
`corner C: build B min, validate V min, emit E min, total T min on J cores, R ngspice runs`.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from ifstac.sim import cores

SIX = "sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,sg13g2_slgcp_1"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--keep", default=None, help="build folder to use and keep (default: a temporary one)")
    a = ap.parse_args()
    jobs = str(a.jobs or cores())
    with tempfile.TemporaryDirectory(prefix="ifstac-bench-corner-") as tmp:
        d = Path(a.keep or tmp)
        steps = {"build": ["build", "--cells", SIX],
                 "validate": ["validate", "--report", str(d / "validation.md")],
                 "emit": ["emit", "--lib", "--compare", "--grid", "small", "--checks", "spice", "--out", str(d / "lib"),
                          "--report", str(d / "emit.md")]}
        mins = {}
        for name, args in steps.items():
            cmd = [sys.executable, "-m", "ifstac.cli", *args, "--corner", a.corner, "--build", str(d), "--jobs", jobs]
            t = time.perf_counter()
            r = subprocess.run(cmd, capture_output=True, text=True)
            mins[name] = (time.perf_counter() - t) / 60
            # validate and emit --compare exit 1 when a figure misses its bar: the cost still counts
            if r.returncode not in (0, 1) or (r.returncode == 1 and name == "build"):
                sys.stderr.write(r.stderr[-2000:])
                return 1
            print(f"{name}: {mins[name]:.1f} min (exit {r.returncode})")
        runs = sum(1 for p in (d / "runs").iterdir() if p.is_dir())
    print(f"corner {a.corner}: build {mins['build']:.1f} min, validate {mins['validate']:.1f} min, emit "
          f"{mins['emit']:.1f} min, total {sum(mins.values()):.1f} min on {jobs} cores, {runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
