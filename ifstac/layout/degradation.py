"""Schematic against extracted, per arc and per pin: the layout degradation factors.

After *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology*, section 5.7 (Tables 21-23: static power, delay and
switching energy, each with a layout degradation factor = extracted / schematic), for
every cell both views can simulate:

- per arc (the CSM arcs: related pin, output, output edge, in the arc's previous state):
  delay, output slew and switching energy by direct ngspice of each view under the same
  ramp and load (`direct.sp`: pins on ideal sources, the output on a capacitor);
  energy = VDD x the charge drawn from the cell's own supply VDUT from the edge to the
  end of the run (2.5 ns after it), leakage included (at ~1 nW it is below 3 aJ there);
- per cell: the leakage of the worst stable state (`worst`'s .op per state), in each view;
- per input pin: the Liberty pin capacitance from each view's receiver C(V) (the models).

Factor = extracted / schematic.  Every number comes from this project's ngspice runs.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..csm.arcs import find_arcs
from ..csm.direct import Load, direct_deck, ramp
from ..errors import MeasureError
from ..measure import arc_timing, integrate
from ..sim import read_wrdata
from ..worst import open_bench

SLEW = 100e-12          # input ramp, Liberty transition (s)
LOAD = 5e-15            # output capacitor (F)


@dataclass
class ArcPair:
    cell: str
    arc: str                  # PIN:OUTPUT:edge
    timing_type: str
    sch: tuple[float, float, float]     # delay (s), slew (s), energy (J)
    ext: tuple[float, float, float]


def arc_decks(kit, corner, cell: str, view, slew: float = SLEW, load: float = LOAD):
    """(arc, deck, t_edge) for every arc of `cell` in `view` (None: schematic)."""
    return bench_decks(open_bench(kit, corner, cell, view), slew, load)


def bench_decks(bench, slew: float = SLEW, load: float = LOAD):
    """(bench, [(arc, deck, t_edge)]) for every arc of the bench's cell."""
    corner = bench.corner
    states, parent = bench.explore()
    h = corner.header
    out = []
    for arc in find_arcs(bench, states):
        t, v = ramp(bench.vdd, slew, arc.pin_edge == "rise", h.slew_lower_rise, h.slew_upper_rise, h.slew_derate)
        tag = f"deg_{bench.cell.deck_name}_{corner.name}_{arc.pin}-{arc.output}-{arc.edge}_s{slew * 1e12:g}p_c{load * 1e15:g}f"
        deck, t_edge = direct_deck(bench, parent, arc, t, v, {arc.output: Load(load)}, tag, [], step=2e-12)
        out.append((arc, deck, t_edge))
    return bench, out


def measure(bench, arc, res, t_edge: float) -> tuple[float, float, float]:
    """(delay, slew, energy) of one direct run; an output that does not switch is an error."""
    w = read_wrdata(res.wave)
    t = w["time"]
    thr = bench.corner.header.thresholds()
    tm = arc_timing(t, w[f"v({arc.pin.lower()})"], w[f"v({arc.output.lower()})"], bench.vdd, thr,
                    arc.pin_edge == "rise", arc.edge == "rise", t_edge - 1e-12)
    if tm is None:
        raise MeasureError(f"{res.deck}: {arc.output} did not {arc.edge}")
    energy = -bench.vdd * integrate(t, w["i(vdut)"], t_edge, float(t[-1]))
    return tm.delay, tm.slew, energy


def arc_pairs(kit, corner, cell: str, runner, view) -> list[ArcPair]:
    """Every arc of `cell`, measured in the schematic and in `view` (the extracted one)."""
    bs, ds = arc_decks(kit, corner, cell, None)
    be, de = arc_decks(kit, corner, cell, view)
    if [a.name for a, _, _ in ds] != [a.name for a, _, _ in de]:
        raise MeasureError(f"{cell}: the two views give different arcs")
    res = runner.run_all([d for _, d, _ in ds] + [d for _, d, _ in de], desc=f"{cell} arcs")
    n = len(ds)
    out = []
    for k, (arc, _, te) in enumerate(ds):
        s = measure(bs, arc, res[k], te)
        e = measure(be, de[k][0], res[n + k], de[k][2])
        out.append(ArcPair(cell, arc.name, arc.timing_type, s, e))
    return out


def factor(ext: float, sch: float) -> float:
    return ext / sch if sch else float("nan")


def geomean(xs) -> float:
    xs = [x for x in xs if np.isfinite(x) and x > 0]
    return float(np.exp(np.mean(np.log(xs)))) if xs else float("nan")
