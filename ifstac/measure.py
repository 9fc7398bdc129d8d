"""Pure waveform helpers: crossings, delays, transition times, integrals.

Waveforms are sampled (t, v) arrays in SI units; crossings are found by linear
interpolation between samples.  Thresholds are fractions of VDD taken from the
Liberty header, never typed in here.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


def crossings(t: np.ndarray, v: np.ndarray, level: float, t0: float = -np.inf, t1: float = np.inf) -> list[tuple[float, int]]:
    """All times in [t0, t1] where v crosses `level`, with direction +1 (rising) or -1."""
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    out = []
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) | (d[:-1] > 0) & (d[1:] <= 0))[0]
    for i in idx:
        if d[i + 1] == d[i]:
            tc = t[i + 1]
        else:
            tc = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
        if t0 <= tc <= t1:
            out.append((float(tc), 1 if d[i + 1] > d[i] else -1))
    return out


def last_crossing(t, v, level, direction: int, t0=-np.inf, t1=np.inf) -> float | None:
    c = [tc for tc, s in crossings(t, v, level, t0, t1) if s == direction]
    return c[-1] if c else None


def first_crossing(t, v, level, direction: int, t0=-np.inf, t1=np.inf) -> float | None:
    c = [tc for tc, s in crossings(t, v, level, t0, t1) if s == direction]
    return c[0] if c else None


@dataclass(frozen=True)
class Edge:
    """A measured output edge."""
    direction: int          # +1 rise, -1 fall
    t_mid: float            # output threshold crossing (s)
    slew: float             # transition time as Liberty reports it (s)
    glitches: int           # extra threshold crossings in the window


def transition_time(t, v, vdd: float, lower: float, upper: float, direction: int, derate: float = 1.0,
                    t0=-np.inf, t1=np.inf) -> float | None:
    """Liberty transition: time between the lower and upper thresholds (fractions of VDD)
    of the last edge in [t0, t1], divided by slew_derate_from_library (table = measured / derate... see
    Liberty: measured = table * derate, so table = measured / derate)."""
    lo, hi = lower * vdd, upper * vdd
    if direction > 0:
        a = last_crossing(t, v, lo, +1, t0, t1)
        b = last_crossing(t, v, hi, +1, t0, t1)
    else:
        a = last_crossing(t, v, hi, -1, t0, t1)
        b = last_crossing(t, v, lo, -1, t0, t1)
    if a is None or b is None or b < a:
        return None
    return (b - a) / derate


def integrate(t, y, t0: float, t1: float) -> float:
    """Trapezoidal integral of y over [t0, t1], with the ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt) if hasattr(np, "trapezoid") else np.trapz(yy, tt))


@dataclass(frozen=True)
class ArcTiming:
    delay: float
    slew: float
    t_in: float
    t_out: float


def arc_timing(t, vin, vout, vdd: float, thr: dict, in_rise: bool, out_rise: bool, t_from: float = -np.inf,
               t_in_series=None) -> ArcTiming | None:
    """Delay (input threshold crossing -> output threshold crossing, the last of each) and
    output slew, with thresholds given as a dict of the Liberty header's fractions."""
    ti = t if t_in_series is None else t_in_series
    lin = (thr["input_threshold_rise"] if in_rise else thr["input_threshold_fall"]) * vdd
    lout = (thr["output_threshold_rise"] if out_rise else thr["output_threshold_fall"]) * vdd
    a = last_crossing(ti, vin, lin, +1 if in_rise else -1, t_from)
    b = last_crossing(t, vout, lout, +1 if out_rise else -1, t_from)
    lo = thr["slew_lower_rise"] if out_rise else thr["slew_lower_fall"]
    hi = thr["slew_upper_rise"] if out_rise else thr["slew_upper_fall"]
    s = transition_time(t, vout, vdd, lo, hi, +1 if out_rise else -1, thr["slew_derate"], t_from)
    if a is None or b is None or s is None:
        return None
    return ArcTiming(b - a, s, a, b)
