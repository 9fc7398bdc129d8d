"""Build time of the six sequential cells' CSMs at a corner, with 1 job and with all cores,
each from an empty cache, and the number of ngspice runs.

    python3 bench/bench_build.py [--corner typ] [--cells a,b]
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

from ifstac.csm.build import build_cells
from ifstac.kit import Kit
from ifstac.sim import Runner, cores
from ifstac.validate import CELLS


def timed(kit, corner, cells, jobs):
    with tempfile.TemporaryDirectory(prefix="ifstac-bench-") as d:
        r = Runner(kit, Path(d), jobs=jobs, progress=False)
        t = time.perf_counter()
        build_cells(kit, corner, cells, r, Path(d))
        return time.perf_counter() - t, r.runs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--cells", default=",".join(CELLS))
    a = ap.parse_args()
    kit = Kit()
    corner = kit.corner(a.corner)
    cells = a.cells.split(",")
    n = cores()
    tn, runs = timed(kit, corner, cells, n)
    t1, _ = timed(kit, corner, cells, 1)
    print(f"ifstac build --cells {','.join(cells)} --corner {a.corner}: {runs} ngspice runs")
    print(f"  --jobs 1   {t1:8.1f} s")
    print(f"  --jobs {n:<3d} {tn:8.1f} s")
    print(f"  speed-up   {t1 / tn:8.2f} x on {n} cores")


if __name__ == "__main__":
    main()
