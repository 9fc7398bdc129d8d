"""Wall time of `ifstac worst` on one cell with 1 job and with all cores, from an empty cache.

    python3 bench/bench_worst.py [--cell sg13g2_dfrbp_1] [--corner typ]
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

from ifstac.kit import Kit
from ifstac.sim import Runner, cores
from ifstac.worst import run_worst


def timed(kit, corner, cell, jobs):
    with tempfile.TemporaryDirectory(prefix="ifstac-bench-") as d:
        r = Runner(kit, Path(d), jobs=jobs, progress=False)
        t = time.perf_counter()
        rep = run_worst(kit, corner, cell, r)
        return time.perf_counter() - t, r.runs, len(rep.transitions)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="sg13g2_dfrbp_1")
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args()
    kit = Kit()
    corner = kit.corner(a.corner)
    n = cores()
    t1, runs, pairs = timed(kit, corner, a.cell, 1)
    tn, _, _ = timed(kit, corner, a.cell, n)
    print(f"ifstac worst --cell {a.cell} --corner {a.corner}: {pairs} transitions, {runs} ngspice runs")
    print(f"  --jobs 1   {t1:8.1f} s  ({t1 / runs:.2f} s a run)")
    print(f"  --jobs {n:<3d} {tn:8.1f} s")
    print(f"  speed-up   {t1 / tn:8.2f} x on {n} cores")


if __name__ == "__main__":
    main()
