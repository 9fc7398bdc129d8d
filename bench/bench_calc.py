"""Cost of the CSM integrator per waveform, in batch, against the direct ngspice transient of
the same case (from an empty cache, one run at a time, `.options num_threads=1` as the
Runner writes), as a ratio.  Also the scipy LSODA integrator (ifstac.dcalc.csm.calc) on the
same cases, and the batch answers' agreement with it.

    python3 bench/bench_calc.py [--cell sg13g2_dfrbp_1] [--corner typ] [--threads N] [--repeat 5]

The batch time is the median over --repeat runs of the whole batch (compiled code loaded
from numba's cache; the first run, which may compile, is not counted), divided by the cases.
The last line is the summary:
    calc: N cases, X us per case in batch; direct ngspice Y s per case; ratio R x
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

import numpy as np

from ifstac.cases import family_waves
from ifstac.csm.arcs import find_arcs
from ifstac.csm.build import build_cells
from ifstac.csm.direct import Load, direct_deck
from ifstac.csm.model import load
from ifstac.dcalc.batch import Case, calc_many
from ifstac.dcalc.csm import calc
from ifstac.kit import Kit
from ifstac.sim import Runner, cores
from ifstac.worst import open_bench


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="sg13g2_dfrbp_1")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    ap.add_argument("--threads", type=int, default=None, help="batch threads (default: this process's cores)")
    ap.add_argument("--per-family", type=int, default=2, help="waveforms per family (default 2: 8 cases)")
    ap.add_argument("--repeat", type=int, default=5)
    a = ap.parse_args()
    threads = a.threads or cores()
    kit = Kit()
    corner = kit.corner(a.corner)
    (path,) = build_cells(kit, corner, [a.cell], Runner(kit, Path(a.build), progress=False), Path(a.build))
    model = load(path)
    bench = open_bench(kit, corner, a.cell)
    states, parent = bench.explore()
    arcs = {x.name: x for x in find_arcs(bench, states)}
    am = model.arc("CLK", "Q", "rise") if any(x.pin == "CLK" for x in model.arcs) else model.arcs[0]
    arc = arcs[f"{am.pin}:{am.output}:{am.edge}"]
    waves = family_waves(bench.vdd, a.per_family)
    ld = Load(4e-15, 300.0, 12e-15)
    cases, t_spice, t_lsoda, ref = [], [], [], []
    with tempfile.TemporaryDirectory(prefix="ifstac-bench-") as d:
        r = Runner(kit, Path(d), jobs=1, progress=False)
        for fam, name, t, v in waves:
            if am.pin_edge == "fall":
                v = bench.vdd - v
            deck, t_edge = direct_deck(bench, parent, arc, t, v, {am.output: ld}, f"bench_{name}", [], step=2e-12)
            s = time.perf_counter()
            r.run(deck)
            t_spice.append(time.perf_counter() - s)
            s = time.perf_counter()
            ref.append(calc(am, model.thresholds, t + t_edge, v, ld)[0])
            t_lsoda.append(time.perf_counter() - s)
            cases.append(Case(am, t + t_edge, v, ld))
            print(f"  {name:<22} ngspice {t_spice[-1]:6.2f} s   LSODA {t_lsoda[-1]:6.3f} s")
    calc_many(cases, model.thresholds, threads=threads)          # load (or compile) the kernel
    runs = []
    for _ in range(a.repeat):
        s = time.perf_counter()
        got = calc_many(cases, model.thresholds, threads=threads)
        runs.append((time.perf_counter() - s) / len(cases))
    de = max(abs(g.delay / x.delay - 1) for (g, _), x in zip(got, ref))
    se = max(abs(g.slew / x.slew - 1) for (g, _), x in zip(got, ref))
    batch = float(np.median(runs))
    sp = float(np.median(t_spice))
    print(f"{a.cell} {am.pin}->{am.output} {am.edge}, load {ld.label()}, {len(cases)} waveforms; batch on "
          f"{threads} threads of {cores()} cores; median of {a.repeat} batch runs")
    print(f"  LSODA {np.median(t_lsoda):.3f} s per case; batch vs LSODA: delay within {de:.3%}, slew within {se:.3%}")
    print(f"calc: {len(cases)} cases, {batch * 1e6:.0f} us per case in batch; direct ngspice {sp:.2f} s per case; "
          f"ratio {sp / batch:.0f} x")


if __name__ == "__main__":
    main()
