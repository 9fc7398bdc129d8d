"""Time of `calc` (the CSM integrator) per waveform against the direct ngspice transient
of the same case (from an empty cache), as a ratio.

    python3 bench/bench_calc.py [--cell sg13g2_dfrbp_1] [--corner typ]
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
from ifstac.dcalc.csm import calc
from ifstac.kit import Kit
from ifstac.sim import Runner
from ifstac.worst import open_bench


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="sg13g2_dfrbp_1")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    kit = Kit()
    corner = kit.corner(a.corner)
    (path,) = build_cells(kit, corner, [a.cell], Runner(kit, Path(a.build), progress=False), Path(a.build))
    model = load(path)
    bench = open_bench(kit, corner, a.cell)
    states, parent = bench.explore()
    arcs = {x.name: x for x in find_arcs(bench, states)}
    am = model.arc("CLK", "Q", "rise") if any(x.pin == "CLK" for x in model.arcs) else model.arcs[0]
    arc = arcs[f"{am.pin}:{am.output}:{am.edge}"]
    waves = family_waves(bench.vdd, 2)
    ld = Load(4e-15, 300.0, 12e-15)
    t_csm, t_spice = [], []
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
            calc(am, model.thresholds, t + t_edge, v, ld)
            t_csm.append(time.perf_counter() - s)
            print(f"  {name:<22} ngspice {t_spice[-1]:6.2f} s   csm {t_csm[-1]:6.3f} s   ratio {t_spice[-1] / t_csm[-1]:6.1f}x")
    print(f"{a.cell} {am.pin}->{am.output} {am.edge}, load {ld.label()}, {len(waves)} waveforms:")
    print(f"  median ngspice {np.median(t_spice):.2f} s, median csm {np.median(t_csm):.3f} s, "
          f"ratio {np.median(t_spice) / np.median(t_csm):.1f}x (ngspice time / csm time)")


if __name__ == "__main__":
    main()
