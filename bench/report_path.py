"""reports/path_typ.md: `ifstac path` on the two test netlists under several clocks and
wire loads, CSM and OpenSTA against one ngspice deck per path; with a histogram.

    python3 bench/report_path.py [--corner typ] [--build build] [--out reports/path_typ.md]
                                 [--grid full|small] [--cells A,B] [--jobs N]

Runs `ifstac emit --lib --sdf` for OpenSTA first (--grid and --cells are passed to it:
the delay tables, the only ones the STA arrivals use, are the same on both grids).
The wire runs' STA reads the SPEF that `ifstac path --wire` writes; for them the
report also times the same SPEF with OpenSTA's arnoldi delay calculator and the
former lumped model (the wire's total C by set_load on every net).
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
    ("pipe4.v", "ramp 60 ps, wire pi 5f-500-10f", ["--clock-slew", "60p", "--wire", "pi:5f,500,10f"]),
    ("pipe4.v", "ramp 60 ps, OpenSTA with the emitted SDF", ["--clock-slew", "60p", "--sdf", "SDF"]),
    ("reconv.v", "ramp 60 ps", ["--clock-slew", "60p"]),
    ("reconv.v", "ramp 150 ps", ["--clock-slew", "150p"]),
    ("reconv.v", "plateau clock (clk_plateau.csv)", ["--wave", str(CASES / "clk_plateau.csv")]),
    ("reconv.v", "ramp 150 ps, wire pi 5f-500-10f", ["--clock-slew", "150p", "--wire", "pi:5f,500,10f"]),
]


def _wire_variants(a, net, label, extra, mine, base):
    """The wire run's edges timed again by OpenSTA: the same SPEF with arnoldi, and the former
    lumped set_load of the wire's total C; rows of (netlist, label, path dict, dmp, arnoldi, lumped,
    the same edge without the wire or None)."""
    sys.path.insert(0, str(ROOT))
    from ifstac.csm.direct import parse_load
    from ifstac.csm.model import load, model_path
    from ifstac.kit import Kit
    from ifstac.path import design_paths, open_design, path_edges, sta_arrivals
    from ifstac.units import parse_spice
    kit = Kit()
    corner = kit.corner(a.corner)
    tu = corner.header.time_unit
    wire = parse_load(extra[extra.index("--wire") + 1])
    slew = parse_spice(extra[extra.index("--clock-slew") + 1])
    d = open_design(kit, CASES / net)
    models = {c: load(model_path(Path(a.build), c, corner.name)) for c in {i.cell for i in d.netlist.instances}}
    edges = [pe for p in design_paths(d) for pe in path_edges(d, p, models) if not pe.blocked]
    spef = Path(a.build) / "path" / f"{d.netlist.name}.spef"
    lib = Path(a.build) / "lib" / f"ifstac_{corner.name}.lib"
    got = {}
    for mode, kw in (("dmp", dict(spef=spef)), ("arnoldi", dict(spef=spef, dcalc="arnoldi")),
                     ("lumped", dict(lumped=wire.total))):
        for pe in edges:
            pe.sta = None
        warns = sta_arrivals(lib, d, edges, slew, 2e-9, None, tu, **kw)
        if warns:
            sys.exit(f"{net} {label} {mode}: OpenSTA warned: {warns[0]}")
        for pe in edges:
            key = (f"{pe.path.start.name}/{pe.path.clock_pin}", f"{pe.path.end.name}/{pe.path.end_pin}",
                   tuple(h.inst for h in pe.hops[1:]), pe.launch_edge)
            got.setdefault(key, {})[mode] = pe.sta
    out = []
    key = lambda p: (p["startpoint"], p["endpoint"], tuple(p["through"]), p["launch_edge"])
    nowire = {key(p): p for p in base or []}
    for p in mine:
        g = got[(p["startpoint"], p["endpoint"], tuple(p["through"]), p["launch_edge"])]
        if abs(g["dmp"] - p["sta"]) > 1e-15:
            sys.exit(f"{net} {label}: OpenSTA gave {g['dmp']} here and {p['sta']} in `ifstac path`")
        out.append((net, label, p, g["dmp"], g["arnoldi"], g["lumped"], nowire.get(key(p))))
    return out


def _wire_section(wire_rows):
    """Markdown: the wire runs' STA with the SPEF (dmp_ceff_elmore, arnoldi) and lumped."""
    err = lambda x, p: 100 * (x - p["spice"]) / p["spice"]
    cols = {k: np.array([err(r[i], r[2]) for r in wire_rows]) for k, i in (("dmp", 3), ("arnoldi", 4), ("lumped", 5))}
    summ = lambda v: f"median {np.median(v):+.1f}%, worst {v[np.argmax(np.abs(v))]:+.1f}%"
    # the delay the wire adds: arrival with the wire less the same edge's arrival without it
    add = [(r[2]["spice"] - r[6]["spice"], r[3] - r[6]["sta"], r[4] - r[6]["sta"], r[5] - r[6]["sta"])
           for r in wire_rows if r[6] is not None]
    share = {k: np.array([x[i] / x[0] for x in add]) for k, i in (("dmp", 1), ("arnoldi", 2), ("lumped", 3))}
    gain = np.abs(cols["lumped"]) - np.abs(cols["dmp"])
    base = np.array([err(r[6]["sta"], r[6]) for r in wire_rows if r[6] is not None])
    rng = lambda v: f"{100 * v.min():.0f}-{100 * v.max():.0f}% (median {100 * np.median(v):.0f}%)"
    lines = ["## Wires: OpenSTA reads the SPEF", "",
             "`ifstac path --wire pi:C1,R,C2` writes every net a cell drives as a SPEF `*D_NET` (`ifstac/spef.py`, "
             "default `BUILD/path/<module>.spef`): C1 at the driver's pin, R, C2 at the far end, where all the net's "
             "receivers sit (one receiver: its pin is the far end; several: an internal node `net:1` with each "
             "receiver's pin on it by a 0 ohm resistor). That is the pi the CSM integrates (receiver C(V) at the far "
             "end) and the SPICE deck builds (`far_<net>`, every receiver on it). The SPEF holds the wire alone "
             "(`PIN_CAP NONE`); OpenSTA adds the Liberty pin capacitances. `sta/paths.tcl` reads it with `read_spef` "
             "and times with `dmp_ceff_elmore` (OpenSTA's default, set explicitly): the driver sees the pi through "
             "an effective C, the receivers the Elmore delay of the tree. `report_parasitic_annotation` shows every "
             "driver of the SPEF annotated (checked on each run; the unannotated drivers are the top-level inputs "
             "and the unconnected Q_N pins); OpenSTA prints no warning.", "",
             f"Over the {len(wire_rows)} wire path edges, STA against SPICE:", "",
             f"- SPEF, `dmp_ceff_elmore` (what `ifstac path` reports): {summ(cols['dmp'])}.",
             f"- SPEF, `arnoldi`: {summ(cols['arnoldi'])}.",
             f"- the former lumped `set_load` of C1 + C2 on every net: {summ(cols['lumped'])}.", "",
             f"The delay the wire adds (arrival with the wire less the same edge without it, same clock; "
             f"{len(add)} edges, SPICE adds {1e12 * min(x[0] for x in add):.0f} to "
             f"{1e12 * max(x[0] for x in add):.0f} ps), "
             f"as a share of what SPICE adds: SPEF `dmp_ceff_elmore` {rng(share['dmp'])}, SPEF `arnoldi` "
             f"{rng(share['arnoldi'])}, lumped {rng(share['lumped'])}.", "",
             f"What changed against the lumped load: on {np.sum(gain > 0)} of the {len(wire_rows)} edges the SPEF "
             f"brings STA closer to SPICE, by {gain.min():+.1f} to {gain.max():+.1f} points of error (dmp_ceff_elmore); most where "
             f"R is large (5f-500-10f), least at 2f-200-4f where the wire's resistance shields little. What remains: "
             f"without any wire, STA is already {base.min():+.1f}% to {base.max():+.1f}% off SPICE on these same edges "
             f"(the Liberty tables and the slews STA propagates), and the reduced pi (effective C at the driver, "
             f"Elmore to the receivers) gives a median {100 * np.median(share['dmp']):.0f}% of the delay the wire adds "
             f"in SPICE.", "",
             "| netlist | clock / wire | path | edge | SPICE ps | STA SPEF dmp | err | STA SPEF arnoldi | err | "
             "STA lumped | err |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for net, label, p, dmp, arn, lump, _ in wire_rows:
        lines.append(f"| {net} | {label} | {p['startpoint']} -> {' -> '.join(p['through'])} -> {p['endpoint']} | "
                     f"{p['launch_edge'][0]}->{p['end_edge'][0]} | {p['spice'] * 1e12:.1f} | " + " | ".join(
                         f"{x * 1e12:.1f} | {err(x, p):+.1f}%" for x in (dmp, arn, lump)) + " |")
    return lines + [""]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default=str(ROOT / "reports" / "path_typ.md"))
    ap.add_argument("--grid", choices=("full", "small"), default="full", help="passed to emit")
    ap.add_argument("--cells", default=None, help="passed to emit (default: emit's)")
    ap.add_argument("--jobs", default=None, help="ngspice processes at once")
    a = ap.parse_args()
    jobs = ["--jobs", a.jobs] if a.jobs else []
    out = Path(a.out)
    rows, csm_err, sta_err, per_run, wire_rows, done = [], [], [], [], [], {}
    t0 = time.time()
    sdf_dir = Path(a.build) / "lib"
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--sdf", "--netlist", str(CASES / "pipe4.v"),
                        "--corner", a.corner, "--build", a.build, "--out", str(sdf_dir), "--grid", a.grid, "--checks", "spice", *jobs,
                        *(["--cells", a.cells] if a.cells else [])], capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"emit --sdf: {r.stderr.strip()}")
    for net, label, extra in RUNS:
        extra = [str(sdf_dir / "pipe4.sdf") if x == "SDF" else x for x in extra]
        r = subprocess.run([sys.executable, "-m", "ifstac.cli", "path", str(CASES / net), "--against", "spice,sta",
                            "--corner", a.corner, "--build", a.build, "--json", *jobs, *extra],
                           capture_output=True, text=True)
        if r.returncode != 0:
            sys.exit(f"{net} {label}: {r.stderr.strip()}")
        mine = json.loads(r.stdout)
        done[(net, tuple(extra))] = mine
        if "--wire" in extra:
            k = extra.index("--wire")
            base = done.get((net, tuple(extra[:k] + extra[k + 2:])))
            wire_rows += _wire_variants(a, net, label, extra, mine, base)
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
             "emitted Liberty (a wire read from the SPEF that `ifstac path` writes, below), and in one run with the SDF that "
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
             f"![errors](figures/{fig_path.name})", ""] + _wire_section(wire_rows) + ["## Every path edge", "",
             "| netlist | clock / wire | path | edge | SPICE ps | CSM ps | CSM err | STA ps | STA err |",
             "|---|---|---|---|---|---|---|---|---|"] + rows + ["",
             f"Generated by `python3 bench/report_path.py {' '.join(sys.argv[1:])}` ({time.time() - t0:.0f} s).",
             "Emitted with `--grid " + a.grid + "`" + (f" `--cells {a.cells}`" if a.cells else "") +
             ": the grid changes only the check and power tables, not the delay tables the arrivals use."]
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
