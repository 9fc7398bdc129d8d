"""Time of the CSM path calculation (every path edge of a netlist, stage by stage in batches of
the CSM integrator) against the path's ngspice decks (from an empty cache, one run at a time),
per netlist, as a ratio.  Also the scipy LSODA integrator on the same path edges (the stage
loop `ifstac path` ran before the batch integrator), and the agreement of the arrivals.

    python3 bench/bench_path.py [--corner typ] [--build build] [--threads N] [--repeat 5]

The CSM time is the median of --repeat runs (the kernel loaded once before).  The last line:
    path: E path edges, X ms CSM; ngspice Y s; ratio R x
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

import numpy as np

from ifstac.csm.build import build_cells
from ifstac.csm.direct import Load
from ifstac.csm.model import load
from ifstac.kit import Kit
from ifstac.measure import crossings
from ifstac.path import clock_edge, csm_arrivals, design_paths, open_design, path_edges, spice_deck
from ifstac.sim import Runner, cores

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def lsoda_arrival(pe, d, models, thr, clk, wire):
    """The stage loop of ifstac.path before the batch integrator (scipy LSODA, 2 ps steps)."""
    from ifstac.dcalc.csm import simulate
    t, v = clk
    ld = wire or Load(0.0)
    for h in pe.hops:
        arc = models[h.cell].arc(h.pin, h.out, h.edge)
        recv = [models[i.cell].receiver(port, h.edge) for i, port in d.netlist.loads(h.net_out)]
        span = float(t[-1] - t[0]) + 3e-9
        while True:
            res = simulate(arc, t, v, ld, t_end=float(t[0]) + span, receivers=recv)
            vo = res.nodes["far"] if ld.is_pi else res.nodes[h.out]
            if abs(vo[-1] - (arc.vdd if h.edge == "rise" else 0.0)) < 0.02 * arc.vdd or span > 50e-9:
                break
            span *= 4
        t, v = res.t, vo
    lvl = (thr["input_threshold_rise"] if pe.end_edge == "rise" else thr["input_threshold_fall"]) * arc.vdd
    return [x for x, s in crossings(t, v, lvl) if s == (1 if pe.end_edge == "rise" else -1)][-1]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    ap.add_argument("--threads", type=int, default=None, help="batch threads (default: this process's cores)")
    ap.add_argument("--repeat", type=int, default=5)
    a = ap.parse_args()
    threads = a.threads or cores()
    kit = Kit()
    corner = kit.corner(a.corner)
    thr = corner.header.thresholds()
    clk = clock_edge(corner.voltage, thr, 60e-12)
    print(f"{'netlist':<10} {'path edges':>10} {'CSM ms':>8} {'LSODA s':>8} {'ngspice s':>10} {'ratio':>7} "
          f"{'vs LSODA':>9}")
    tot_e, tot_c, tot_s = 0, 0.0, 0.0
    for net in ("pipe4.v", "reconv.v"):
        d = open_design(kit, CASES / net)
        cells = sorted({i.cell for i in d.netlist.instances})
        runner = Runner(kit, Path(a.build), progress=False)
        models = {m.cell: m for m in (load(p) for p in build_cells(kit, corner, cells, runner, Path(a.build)))}
        paths = design_paths(d)
        edges = [pe for p in paths for pe in path_edges(d, p, models) if not pe.blocked]
        csm_arrivals(edges, d, models, thr, clk, None, threads=threads)
        runs = []
        for _ in range(a.repeat):
            t = time.perf_counter()
            got = csm_arrivals(edges, d, models, thr, clk, None, threads=threads)
            runs.append(time.perf_counter() - t)
        t_csm = float(np.median(runs))
        t = time.perf_counter()
        ref = [lsoda_arrival(pe, d, models, thr, clk, None) for pe in edges]
        t_ls = time.perf_counter() - t
        err = max(abs(x - y) / y for x, y in zip(got, ref))
        with tempfile.TemporaryDirectory(prefix="ifstac-bench-") as tmp:
            r1 = Runner(kit, Path(tmp), jobs=1, progress=False)
            decks = [spice_deck(kit, corner, d, p, [pe for pe in edges if pe.path is p], clk, None,
                                f"bench_{p.start.name}_{p.end.name}_{k}")[0] for k, p in enumerate(paths)]
            t = time.perf_counter()
            r1.run_all(decks)
            t_sp = time.perf_counter() - t
        print(f"{net:<10} {len(edges):>10} {t_csm * 1e3:>8.1f} {t_ls:>8.2f} {t_sp:>10.2f} {t_sp / t_csm:>6.0f}x "
              f"{err:>9.3%}")
        tot_e, tot_c, tot_s = tot_e + len(edges), tot_c + t_csm, tot_s + t_sp
    print(f"batch on {threads} threads of {cores()} cores; CSM median of {a.repeat} runs; ngspice one deck at a time")
    print(f"path: {tot_e} path edges, {tot_c * 1e3:.1f} ms CSM; ngspice {tot_s:.2f} s; ratio {tot_s / tot_c:.0f} x")


if __name__ == "__main__":
    main()
