"""Wall clock of one `ifstac calc` from the command line (a new Python process: imports, model
load, integration, printing) against the direct ngspice transient it replaces (the same
case's deck, from an empty cache, `.options num_threads=1`), run alternately so that both
see the same machine load.  Medians over --repeat runs of each.

    python3 bench/bench_cli_calc.py [--build build] [--repeat 10]

The case: sg13g2_dfrbp_1 CLK->Q under tests/cases/clk_rc_tail.csv into pi:4f,300,12f.
(`hyperfine` was not installed here; this script times with time.perf_counter.)
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from ifstac.csm.arcs import find_arcs
from ifstac.csm.direct import Load, direct_deck
from ifstac.kit import Kit
from ifstac.sim import Runner
from ifstac.waveform import read_wave
from ifstac.worst import open_bench

ROOT = Path(__file__).resolve().parent.parent
WAVE = ROOT / "tests" / "cases" / "clk_rc_tail.csv"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    ap.add_argument("--repeat", type=int, default=10)
    a = ap.parse_args()
    cmd = [sys.executable, "-m", "ifstac.cli", "calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q", "--wave",
           str(WAVE), "--load", "pi:4f,300,12f", "--build", a.build]
    subprocess.run(cmd, check=True, capture_output=True, cwd=ROOT)      # the model and its binary copy exist
    kit = Kit()
    bench = open_bench(kit, kit.corner("typ"), "sg13g2_dfrbp_1")
    states, parent = bench.explore()
    arc = next(x for x in find_arcs(bench, states) if x.name == "CLK:Q:rise")
    t, v, _ = read_wave(WAVE)
    deck, _ = direct_deck(bench, parent, arc, t, v, {"Q": Load(4e-15, 300.0, 12e-15)}, "bench_cli_rc_tail", [])
    t_cli, t_sp = [], []
    for _ in range(a.repeat):
        s = time.perf_counter()
        subprocess.run(cmd, check=True, capture_output=True, cwd=ROOT)
        t_cli.append(time.perf_counter() - s)
        with tempfile.TemporaryDirectory(prefix="ifstac-bench-") as d:
            r = Runner(kit, Path(d), jobs=1, progress=False)
            s = time.perf_counter()
            r.run(deck)
            t_sp.append(time.perf_counter() - s)
    c, sp = float(np.median(t_cli)), float(np.median(t_sp))
    print(f"ifstac calc: median {c:.2f} s (min {min(t_cli):.2f}, max {max(t_cli):.2f}) over {a.repeat} runs")
    print(f"direct ngspice: median {sp:.2f} s (min {min(t_sp):.2f}, max {max(t_sp):.2f})")
    print(f"cli calc: {c:.2f} s; direct ngspice {sp:.2f} s; ngspice / calc {sp / c:.1f} x")


if __name__ == "__main__":
    main()
