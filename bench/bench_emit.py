"""Wall time of a full `ifstac emit --lib` from an empty cache (issue 11: the ten default cells at
typ, full grid, at most 10 minutes on 8 cores), with the number of ngspice runs it started.

    python3 bench/bench_emit.py [--corner typ] [--checks csm|spice] [--cells A,B] [--jobs N]

The build folder is a fresh temporary one (nothing reused); the Liberty is written there too.
Last line: `emit: N cells, CORNER, full grid, checks C, empty cache: M min on J cores, R ngspice runs`.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from ifstac.sim import cores


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--checks", choices=("csm", "spice"), default="csm")
    ap.add_argument("--cells", default=None, help="default: emit's ten cells")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args()
    jobs = a.jobs or cores()
    with tempfile.TemporaryDirectory(prefix="ifstac-bench-emit-") as d:
        cmd = [sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--corner", a.corner, "--checks", a.checks,
               "--build", d, "--out", str(Path(d) / "lib"), "--jobs", str(jobs)] + (["--cells", a.cells] if a.cells else [])
        t = time.perf_counter()
        r = subprocess.run(cmd, capture_output=True, text=True)
        secs = time.perf_counter() - t
        if r.returncode != 0:
            sys.stderr.write(r.stderr[-2000:])
            return 1
        wrote = [l for l in r.stdout.splitlines() if l.startswith("wrote")]
        runs = sum(1 for p in (Path(d) / "runs").iterdir() if p.is_dir())
    n = len(a.cells.split(",")) if a.cells else 10
    print("\n".join(wrote))
    print(f"emit: {n} cells, {a.corner}, full grid, checks {a.checks}, empty cache: {secs / 60:.1f} min on {jobs} "
          f"cores, {runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
