"""Time of the CSM path calculation against the ngspice path decks (from an empty cache,
one process), per netlist, as a ratio.

    python3 bench/bench_path.py [--corner typ] [--build build]
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

from ifstac.csm.build import build_cells
from ifstac.csm.model import load
from ifstac.kit import Kit
from ifstac.path import clock_edge, csm_arrival, design_paths, open_design, path_edges, spice_deck
from ifstac.sim import Runner

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    kit = Kit()
    corner = kit.corner(a.corner)
    thr = corner.header.thresholds()
    clk = clock_edge(corner.voltage, thr, 60e-12)
    print(f"{'netlist':<10} {'path edges':>10} {'CSM s':>8} {'ngspice s':>10} {'ratio':>7}")
    for net in ("pipe4.v", "reconv.v"):
        d = open_design(kit, CASES / net)
        cells = sorted({i.cell for i in d.netlist.instances})
        runner = Runner(kit, Path(a.build), progress=False)
        models = {m.cell: m for m in (load(p) for p in build_cells(kit, corner, cells, runner, Path(a.build)))}
        paths = design_paths(d)
        edges = [pe for p in paths for pe in path_edges(d, p, models)]
        t = time.perf_counter()
        for pe in edges:
            csm_arrival(pe, d, models, thr, clk, None)
        t_csm = time.perf_counter() - t
        with tempfile.TemporaryDirectory(prefix="ifstac-bench-") as tmp:
            r1 = Runner(kit, Path(tmp), jobs=1, progress=False)
            decks = [spice_deck(kit, corner, d, p, [pe for pe in edges if pe.path is p], clk, None,
                                f"bench_{p.start.name}_{p.end.name}_{k}")[0] for k, p in enumerate(paths)]
            t = time.perf_counter()
            r1.run_all(decks)
            t_sp = time.perf_counter() - t
        print(f"{net:<10} {len(edges):>10} {t_csm:>8.2f} {t_sp:>10.2f} {t_sp / t_csm:>6.1f}x")


if __name__ == "__main__":
    main()
