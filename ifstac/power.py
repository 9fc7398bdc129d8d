"""Internal power per arc from the measured supply energy.

Each point is a direct transistor-level transient of the arc (the kit netlist, an
ideal ramp on the related pin, a capacitor on the output) in which the cell has
its own supply.  The energy drawn from it over the edge, less the leakage over
the same window (the current just before the edge), is the energy of the event.
Liberty's internal power excludes the output load's switching energy, which a
tool adds as C*V^2/2 per transition; over a rise and a fall the supply delivers
C*V^2 once, on the rise.  So: internal = E - C*V^2 for a rising output, E for a
falling one (in the library's energy unit: leakage_power_unit x time_unit).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .csm.direct import Load, direct_deck, ramp
from .errors import MeasureError
from .measure import integrate
from .sim import read_wrdata
from .units import spice

WINDOW = 2.5e-9        # after the ramp's end (s): the direct deck's tail
PRE = 0.2e-9           # before the edge, for the leakage baseline (s)


@dataclass
class PowerTable:
    pin: str
    output: str
    edge: str           # output edge
    slews: list[float]  # s
    loads: list[float]  # F
    values: np.ndarray  # J per event


def power_points(idx: list[float]) -> list[float]:
    """The first, middle and last points of a template index: the power table's index."""
    return [idx[0], idx[len(idx) // 2], idx[-1]]


def power_decks(bench, parent, arcs, slews, loads):
    thr = bench.corner.header.thresholds()
    decks, meta = [], []
    for arc in arcs:
        for s in slews:
            t, v = ramp(bench.vdd, s, arc.pin_edge == "rise", thr["slew_lower_rise"], thr["slew_upper_rise"],
                        thr["slew_derate"])
            for c in loads:
                ld = Load(c)
                tag = f"pow_{bench.cell.name}_{bench.corner.name}_{arc.pin}-{arc.output}-{arc.edge}_s{spice(s)}_{ld.label()}"
                deck, t_edge = direct_deck(bench, parent, arc, t, v, {arc.output: ld}, tag, [], step=5e-12,
                                           tail=WINDOW)
                decks.append(deck)
                meta.append((arc, s, c, t_edge, float(t[-1])))
    return decks, meta


def energy(res, bench, arc, c, t_edge, ramp_len) -> float:
    w = read_wrdata(res.wave)
    t, i = w["time"], w["i(vdut)"]
    vdd = bench.vdd
    p = -vdd * i
    ts = bench.ts                      # the direct deck's tail was scaled by the same
    t1 = t_edge + ramp_len + WINDOW * ts
    if t[-1] < t1 - 1e-11 * ts:
        raise MeasureError(f"{res.deck}: waveform ends at {t[-1]:.3g} s, before the energy window's end")
    pre = PRE * ts
    base = integrate(t, p, t_edge - pre, t_edge) / pre
    e = integrate(t, p, t_edge, t1) - base * (t1 - t_edge)
    if arc.edge == "rise":
        e -= c * vdd * vdd
    return e


def internal_power_many(jobs, runner, slews, loads) -> list[list[PowerTable]]:
    """Each (bench, arcs)'s tables; every cell's decks in one pool, so that small cells do
    not leave it under-filled."""
    decks, metas = [], []
    for bench, arcs in jobs:
        _, parent = bench.explore()
        d, meta = power_decks(bench, parent, arcs, slews, loads)
        decks += d
        metas.append(meta)
    results = iter(runner.run_all(decks, desc="internal power"))
    out = []
    for (bench, _), meta in zip(jobs, metas):
        tabs = {}
        for (arc, s, c, t_edge, rl), res in zip(meta, results):
            key = (arc.pin, arc.output, arc.edge)
            if key not in tabs:
                tabs[key] = PowerTable(arc.pin, arc.output, arc.edge, list(slews), list(loads),
                                       np.zeros((len(slews), len(loads))))
            tabs[key].values[slews.index(s), loads.index(c)] = energy(res, bench, arc, c, t_edge, rl)
        out.append(list(tabs.values()))
    return out
