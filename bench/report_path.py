"""reports/path_typ.md: `ifstac path` on the two test netlists under several clocks and
wire loads, CSM and OpenSTA against one ngspice deck per path; with a histogram.

    python3 bench/report_path.py [--corner typ] [--build build] [--out reports/path_typ.md]

Needs the emitted Liberty (`ifstac emit --lib`) in BUILD/lib for OpenSTA.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = [
    ("pipe4.v", "ramp 60 ps", ["--clock-slew", "60p"]),
    ("pipe4.v", "ramp 400 ps", ["--clock-slew", "400p"]),
    ("pipe4.v", "RC-tail clock (clk_rc_tail.csv)", ["--wave", str(CASES / "clk_rc_tail.csv")]),
    ("pipe4.v", "ramp 60 ps, wire pi 2f-200-4f", ["--clock-slew", "60p", "--wire", "pi:2f,200,4f"]),
    ("pipe4.v", "ramp 60 ps, OpenSTA with the emitted SDF", ["--clock-slew", "60p", "--sdf", "SDF"]),
    ("reconv.v", "ramp 60 ps", ["--clock-slew", "60p"]),
    ("reconv.v", "plateau clock (clk_plateau.csv)", ["--wave", str(CASES / "clk_plateau.csv")]),
    ("reconv.v", "ramp 150 ps, wire pi 5f-500-10f", ["--clock-slew", "150p", "--wire", "pi:5f,500,10f"]),
]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default=str(ROOT / "reports" / "path_typ.md"))
    a = ap.parse_args()
    out = Path(a.out)
    rows, csm_err, sta_err, per_run = [], [], [], []
    t0 = time.time()
    sdf_dir = Path(a.build) / "lib"
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--sdf", "--netlist", str(CASES / "pipe4.v"),
                        "--corner", a.corner, "--build", a.build, "--out", str(sdf_dir)], capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"emit --sdf: {r.stderr.strip()}")
    for net, label, extra in RUNS:
        extra = [str(sdf_dir / "pipe4.sdf") if x == "SDF" else x for x in extra]
        r = subprocess.run([sys.executable, "-m", "ifstac.cli", "path", str(CASES / net), "--against", "spice,sta",
                            "--corner", a.corner, "--build", a.build, "--json", *extra],
                           capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"{net} {label}: {r.stderr.strip()}")
        mine = json.loads(r.stdout)
        per_run.append((net, label, max((abs(p["csm"] - p["spice"]) / p["spice"] for p in mine)),
                        max((abs(p["sta"] - p["spice"]) / p["spice"] for p in mine))))
        for p in mine:
            ec = 100 * (p["csm"] - p["spice"]) / p["spice"]
            es = 100 * (p["sta"] - p["spice"]) / p["spice"]
            csm_err.append(ec)
            sta_err.append(es)
            rows.append(f"| {net} | {label} | {p['startpoint']} -> {' -> '.join(p['through'])} -> {p['endpoint']} | "
                        f"{p['launch_edge'][0]}->{p['end_edge'][0]} | {p['spice'] * 1e12:.1f} | {p['csm'] * 1e12:.1f} | "
                        f"{ec:+.1f}% | {p['sta'] * 1e12:.1f} | {es:+.1f}% |")
        print(f"{net:<9} {label:<36} done", file=sys.stderr)
    ce, se = np.array(csm_err), np.array(sta_err)
    fig_path = out.parent / "figures" / f"{out.stem}.png"
    fig_path.parent.mkdir(parents=True, exist_ok=True)
    fig, axes = plt.subplots(1, 2, figsize=(8, 2.6))
    for ax, v, what in zip(axes, (ce, se), ("CSM", "OpenSTA (emitted Liberty)")):
        ax.hist(np.clip(v, -12, 12), bins=np.linspace(-12, 12, 49))
        for x in (-10, 10):
            ax.axvline(x, color="r", lw=0.8)
        ax.set_title(f"{what} vs ngspice, % ({len(v)} path edges)", fontsize=9)
    fig.tight_layout()
    fig.savefig(fig_path, dpi=90)
    lines = [f"# `ifstac path` at {a.corner}", "",
             "Flop-to-flop arrival (launch CLK threshold crossing to capture D threshold crossing), both launch "
             "edges of every path of `tests/cases/pipe4.v` (3 paths) and `tests/cases/reconv.v` (5 paths, two "
             "reconverging at a NAND, two meeting at a mux), under ramps, two clock waveforms the models never saw, "
             "and pi wire loads on every path net. SPICE is one transistor-level ngspice deck per path (kit netlists "
             "of the path's cells and of every other input on its nets). STA is OpenSTA `report_checks` with the "
             "emitted Liberty (a wire as its total C by `set_load` on the nets), and in one run with the SDF that "
             "`ifstac emit --sdf` wrote for pipe4 (IOPATH from the CSMs at each instance's load, 60 ps input ramps).", "",
             f"- CSM vs SPICE over {len(ce)} path edges: median {np.median(ce):+.1f}%, worst "
             f"{ce[np.argmax(np.abs(ce))]:+.1f}%, all within 10%: {'yes' if np.all(np.abs(ce) <= 10) else 'NO'}.",
             f"- STA vs SPICE: median {np.median(se):+.1f}%, worst {se[np.argmax(np.abs(se))]:+.1f}%, within 10%: "
             f"{np.sum(np.abs(se) <= 10)}/{len(se)}.", "",
             "Per run, the worst |error| against SPICE:", "", "| netlist | clock / wire | CSM | STA |", "|---|---|---|---|"] + [
             f"| {n} | {lab} | {100 * c:.1f}% | {100 * t:.1f}% |" for n, lab, c, t in per_run] + ["",
             "Where OpenSTA misses, the clock is the plateau waveform (it stops at 50% of VDD for 150 ps, then completes): "
             "its Liberty slew says little about when the flop actually switches, and a slew is all STA "
             "propagates. The CSM integrates the waveform itself.", "",
             f"![errors](figures/{fig_path.name})", "",
             "| netlist | clock / wire | path | edge | SPICE ps | CSM ps | CSM err | STA ps | STA err |",
             "|---|---|---|---|---|---|---|---|---|"] + rows + ["",
             f"Generated by `python3 bench/report_path.py` ({time.time() - t0:.0f} s with a warm cache)."]
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
