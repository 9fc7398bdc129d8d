"""`ifstac calc --drive R` against direct ngspice with the same series resistor.

The arc's CSM with its pin integrated behind R (charged through the receiver C(V) measured in
the arc's state) against a direct transient of the kit netlist with the same PWL source behind
the same resistor, the delay timed from the pin in both; every waveform of `validate`'s four
families (`ifstac/cases.py`, `--per-family` each), each resistor, each load, both output edges.

    python3 bench/drive_check.py --cell sg13g2_dfrbp_1 --arc CLK:Q --rs 500,3000 --loads 1f,45f
"""
from __future__ import annotations

import argparse

from clock_history import open_cell   # bench/, beside this file
from ifstac.cases import family_waves
from ifstac.csm.arcs import find_arcs
from ifstac.csm.direct import Load, direct_deck
from ifstac.dcalc.csm import calc
from ifstac.kit import reference_step
from ifstac.measure import arc_timing
from ifstac.sim import read_wrdata
from ifstac.units import parse_spice
from ifstac.worst import open_bench


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="sg13g2_dfrbp_1")
    ap.add_argument("--arc", default="CLK:Q", help="PIN:OUTPUT, both output edges")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--rs", default="500,3000", help="series resistors (ohm)")
    ap.add_argument("--loads", default="1f,45f")
    ap.add_argument("--per-family", type=int, default=2)
    ap.add_argument("--build", default="build")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args()
    kit, corner, runner, model = open_cell(a)
    bench = open_bench(kit, corner, a.cell)
    states, parent = bench.explore()
    arcs = {x.name: x for x in find_arcs(bench, states)}
    pin, out = a.arc.split(":")
    rows, decks = [], []
    for am in [x for x in model.arcs if (x.pin, x.output) == (pin, out)]:
        arc = arcs[f"{am.pin}:{am.output}:{am.edge}"]
        for fam, wname, t, v in family_waves(bench.vdd, a.per_family, corner.tscale):
            if am.pin_edge == "fall":
                v = bench.vdd - v
            for r in [float(x) for x in a.rs.split(",")]:
                for c in [parse_spice(x, "--loads") for x in a.loads.split(",")]:
                    tag = f"drive_{a.cell}_{corner.name}_{am.pin}-{am.output}-{am.edge}_{wname}_{r:g}_{c:g}"
                    d, te = direct_deck(bench, parent, arc, t, v, {am.output: Load(c)}, tag, [],
                                        step=reference_step(kit, corner), drive_r=r)
                    decks.append(d)
                    rows.append((am, wname, r, c, t, v, te))
    res = runner.run_all(decks, desc="drive")
    print(f"{a.cell} {a.arc} at {corner.name}: calc --drive against direct ngspice, the same resistor")
    print("| edge | waveform | R | load | direct delay | calc delay | error | direct slew | calc slew | error |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    worst = [0.0, 0.0]
    for (am, wname, r, c, t, v, te), rr in zip(rows, res):
        w = read_wrdata(rr.wave)
        ref = arc_timing(w["time"], w[f"v({am.pin.lower()})"], w[f"v({am.output.lower()})"], bench.vdd,
                         model.thresholds, am.pin_edge == "rise", am.edge == "rise", te - 1e-12)
        got, _ = calc(am, model.thresholds, t + te, v, Load(c), drive=(r, model.receiver(am.pin, am.pin_edge, am.state)))
        ed, es = got.delay / ref.delay - 1, got.slew / ref.slew - 1
        worst = [max(worst[0], abs(ed)), max(worst[1], abs(es))]
        print(f"| {am.edge} | {wname} | {r:g} | {c * 1e15:g} fF | {ref.delay * 1e12:.2f} ps | {got.delay * 1e12:.2f} ps | "
              f"{ed:+.2%} | {ref.slew * 1e12:.2f} ps | {got.slew * 1e12:.2f} ps | {es:+.2%} |")
    print(f"\n{len(rows)} cases: worst |delay error| {worst[0]:.2%}, worst |slew error| {worst[1]:.2%}")


if __name__ == "__main__":
    main()
