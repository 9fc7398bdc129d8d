"""Convergence of the batch integrator (TR-BDF2, adaptive step) against its local error
tolerance, and against the scipy LSODA integrator at 2 ps (what `calc` used before) and at
0.25 ps (a near-exact reference), on sg13g2_dfrbp_1 CLK->Q rise, CLK->Q_N fall and
sg13g2_nand2_1 B->Y fall over the waveform families (2 per family) and three loads.

    python3 bench/check_batch.py [--build build]

Prints, per tolerance: the worst |error| in delay and slew against each LSODA run, the mean
steps per case and the time per case on one thread.
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import numpy as np

from ifstac.cases import family_waves
from ifstac.csm.direct import Load
from ifstac.csm.model import load, model_path
from ifstac.dcalc import csm
from ifstac.dcalc.batch import ATOL, RTOL, Case, calc_many
from ifstac.measure import arc_timing


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    ff = load(model_path(Path(a.build), "sg13g2_dfrbp_1", "typ"))
    nand = load(model_path(Path(a.build), "sg13g2_nand2_1", "typ"))
    thr = ff.thresholds
    loads = [Load(1e-15), Load(4e-15, 300.0, 12e-15), Load(50e-15)]
    cases = []
    for m, key in ((ff, ("CLK", "Q", "rise")), (ff, ("CLK", "Q_N", "fall")), (nand, ("B", "Y", "fall"))):
        arc = m.arc(*key)
        for k, (_, _, t, v) in enumerate(family_waves(arc.vdd, 2)):
            if arc.pin_edge == "fall":
                v = arc.vdd - v
            cases.append(Case(arc, t, v, loads[k % 3]))
    refs = {}
    for step in (2e-12, 0.25e-12):
        t0 = time.perf_counter()
        out = []
        for c in cases:
            r = csm.simulate(c.arc, c.wave_t, c.wave_v, c.load, t_end=float(c.wave_t[-1]) + 3e-9, max_step=step)
            out.append(arc_timing(r.t, r.v_in, r.nodes[c.arc.output], c.arc.vdd, thr, c.arc.pin_edge == "rise",
                                  c.arc.edge == "rise"))
        refs[step] = out
        print(f"LSODA max step {step * 1e12:g} ps: {(time.perf_counter() - t0) / len(cases):.3f} s per case")
    d = max(abs(x.delay / y.delay - 1) for x, y in zip(refs[2e-12], refs[0.25e-12]))
    s = max(abs(x.slew / y.slew - 1) for x, y in zip(refs[2e-12], refs[0.25e-12]))
    print(f"LSODA 2 ps against 0.25 ps: delay {d:.3%}, slew {s:.3%}  ({len(cases)} cases)")
    print(f"{'rtol':>7} {'atol V':>7} | {'vs LSODA 2 ps':^19} | {'vs LSODA 0.25 ps':^19} | {'steps':>6} {'us/case':>8}")
    print(f"{'':>7} {'':>7} | {'delay':>9} {'slew':>9} | {'delay':>9} {'slew':>9} |")
    for rtol, atol in ((1e-6, 1e-7), (1e-5, 1e-6), (RTOL, ATOL), (3e-4, 3e-5), (1e-3, 1e-4), (3e-3, 3e-4)):
        calc_many(cases, thr, threads=1, rtol=rtol, atol=atol)
        runs = []
        for _ in range(3):
            t0 = time.perf_counter()
            got = calc_many(cases, thr, threads=1, rtol=rtol, atol=atol)
            runs.append((time.perf_counter() - t0) / len(cases))
        cols = []
        for step in (2e-12, 0.25e-12):
            cols.append(max(abs(g.delay / y.delay - 1) for (g, _), y in zip(got, refs[step])))
            cols.append(max(abs(g.slew / y.slew - 1) for (g, _), y in zip(got, refs[step])))
        mark = "  <- default" if (rtol, atol) == (RTOL, ATOL) else ""
        print(f"{rtol:>7.0e} {atol:>7.0e} | {cols[0]:>9.3%} {cols[1]:>9.3%} | {cols[2]:>9.3%} {cols[3]:>9.3%} | "
              f"{np.mean([r.steps for _, r in got]):>6.0f} {np.median(runs) * 1e6:>8.0f}{mark}")


if __name__ == "__main__":
    main()
