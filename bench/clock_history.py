"""How an arc's timing depends on how long ago its related pin made its previous edge.

The CSM (and every direct reference of `validate`, `emit --compare` and the build) enters an
arc's previous state with the pin's own previous edge 1.5 ns (SETTLE) before the edge, 3 ns
(SETTLE_OUT, more at slower corners) where that edge switched an output
(`ifstac.csm.direct.arc_events`).  A node that only that edge drives and only leakage moves
afterwards (sg13g2_slgcp_1's NAND stack node net2, charged in weak inversion after CLK falls)
then holds a voltage that depends on that time.  This runs the kit netlist directly under one
waveform with the end of the previous edge `lead` before the waveform's first point (its t = 0;
the case files' edges start 1 ns later; `ifstac.csm.direct.lead_events`), for several leads, and
once with the pin held from the operating point on (`held_events`: the node settled), and sets
the CSM's one answer beside each.  An arc whose state the model enters by other pins (its own
pin does not move in the walk) gets the model's own walk, as `validate` runs it, and the pin
held from the operating point where the state allows it.

    python3 bench/clock_history.py --cell sg13g2_slgcp_1 --arc CLK:GCLK:rise \\
        --wave tests/fixtures/c-gclk-plateau/plateau_054_300p.csv --load c:1f
    python3 bench/clock_history.py --slew 100e-12 --leads 0.3,1,10     # a plain ramp instead
    python3 bench/clock_history.py --cell sg13g2_dllrq_1 --arc RESET_B:Q:rise --corner slow \
        --wave tests/fixtures/c-pin-history/plat_056_h250p_rise.csv --wave-vdd 1.2 --leads 0.5,3,50
"""
from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

from ifstac.csm.arcs import find_arcs
from ifstac.csm.build import build_cells
from ifstac.csm.direct import direct_deck, held_events, lead_events, parse_load, previous_edge, ramp
from ifstac.csm.model import load
from ifstac.kit import Kit, reference_step
from ifstac.sim import Runner
from ifstac.validate import case_arc, csm_points, spice_timing
from ifstac.waveform import read_wave
from ifstac.worst import open_bench


def open_cell(a):
    """(kit, corner, runner, the cell's model, built first where missing) of the arguments'
    --cell, --corner, --build and --jobs."""
    kit = Kit()
    corner = kit.corner(a.corner)
    runner = Runner(kit, Path(a.build), jobs=a.jobs, progress=False)
    (path,) = build_cells(kit, corner, [a.cell], runner, Path(a.build))
    return kit, corner, runner, load(path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="sg13g2_slgcp_1")
    ap.add_argument("--arc", default="CLK:GCLK:rise")
    ap.add_argument("--wave", default="tests/fixtures/c-gclk-plateau/plateau_054_300p.csv")
    ap.add_argument("--slew", type=float, default=None, help="a linear ramp of this Liberty transition (s) "
                    "1 ns after the first point, in place of --wave")
    ap.add_argument("--wave-vdd", type=float, default=None, help="the VDD (V) --wave was written for: its "
                    "volts are scaled to the corner's VDD (a case file of typ at another corner)")
    ap.add_argument("--load", default="c:1f")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--leads", default="0.3,0.5,1,1.5,2,4,10,50", help="ns from the previous pin edge to the waveform's first point")
    ap.add_argument("--state", default="", help="start in this state of the arc's group (its label: the inputs' "
                    "levels in the kit's pin order, then the stored bits, e.g. 110_1) instead of the model's own")
    ap.add_argument("--build", default="build")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args()
    kit, corner, runner, model = open_cell(a)
    am = next(x for x in model.arcs if f"{x.pin}:{x.output}:{x.edge}" == a.arc)
    bench = open_bench(kit, corner, a.cell)
    states, parent = bench.explore()
    arc = case_arc(bench, states, {x.name: x for x in find_arcs(bench, states)}[a.arc], a.state)
    if a.state and a.state not in am.states:
        raise SystemExit(f"{a.cell} {a.arc}: the model stands for {', '.join(am.states)}, not {a.state}")
    if a.slew is None:
        t, v, _ = read_wave(Path(a.wave))
        if a.wave_vdd:
            v = v * bench.vdd / a.wave_vdd
        wname = Path(a.wave).name
    else:
        h = corner.header
        rt, rv = ramp(bench.vdd, a.slew, arc.pin_edge == "rise", h.slew_lower_rise, h.slew_upper_rise, h.slew_derate)
        t, v = np.concatenate([[0.0], rt + 1e-9]), np.concatenate([[rv[0]], rv])
        wname = f"ramp {a.slew * 1e12:g} ps"
    ld = parse_load(a.load)
    ts = bench.ts
    if previous_edge(bench, parent, arc.state, arc.pin) is None:
        # the model's walk does not move the pin (its state is entered by other pins): that walk
        # alone, as `validate` runs it, with the pin held from the operating point where it can be
        runs = [("own", None)]
        print(f"{a.cell} {a.arc}: no state from which {arc.pin}'s own edge leads into the arc's state; "
              "the model's own walk (ifstac.csm.direct.arc_events) instead of --leads")
    else:
        runs = [(lead, lead_events(bench, parent, arc, lead * ts)) for lead in
                [float(x) * 1e-9 for x in a.leads.split(",")]]
    held = held_events(bench, arc)
    if held is not None:
        runs.append((None, held))
    else:
        print(f"{a.cell} {a.arc}: the state cannot be entered with {arc.pin} held: no settled reference")
    decks, edges = [], []
    for lead, walk in runs:
        tag = f"history_{a.cell}_{corner.name}_{a.arc.replace(':', '-')}_{wname.replace(' ', '')}_{ld.label()}_" + \
              ("settled" if lead is None else "own" if lead == "own" else f"{lead * 1e9:g}ns")
        d, te = direct_deck(bench, parent, arc, t, v, {arc.output: ld}, tag, [], step=reference_step(kit, corner),
                            walk=walk)
        decks.append(d)
        edges.append((lead, te))
    res = runner.run_all(decks, desc="history")
    (cd, cs), = csm_points([(am, model.thresholds, t, v, ld)])
    print(f"{a.cell} {a.arc} at {corner.name} in {bench.state_label(arc.state)}, {wname}, {ld.label()}; CSM (`ifstac calc`): "
          f"delay {cd * 1e12:.2f} ps, slew {cs * 1e12:.2f} ps")
    print("| previous pin edge before the waveform's first point | direct delay | direct slew | CSM delay error | CSM slew error |")
    print("|---|---|---|---|---|")
    for (lead, te), r in zip(edges, res):
        tm = spice_timing(r, am, corner, te)
        what = "none (the state's operating point)" if lead is None else \
            "the model's own walk" if lead == "own" else f"{lead * 1e9:g} ns"
        print(f"| {what} | {tm.delay * 1e12:.2f} ps | {tm.slew * 1e12:.2f} ps | {cd / tm.delay - 1:+.2%} | "
              f"{cs / tm.slew - 1:+.2%} |")


if __name__ == "__main__":
    main()
