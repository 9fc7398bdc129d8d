"""Tabulated waveforms: CSV files of time (s) and voltage (V).

Format: two columns separated by a comma (or white space); an optional
header line of words; blank lines and lines starting with '#' ignored.
Every problem is an InputError naming the file and row.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .errors import InputError


def read_wave(path: Path) -> tuple[np.ndarray, np.ndarray]:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise InputError(f"{path}: cannot read ({e.strerror})") from None
    t, v, rows = [], [], []
    header_seen = False
    for n, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = [p for p in s.replace(",", " ").split() if p]
        if len(parts) != 2:
            raise InputError(f"{path}:{n}: expected two columns, time (s) and voltage (V); got {len(parts)}")
        try:
            a, b = float(parts[0]), float(parts[1])
        except ValueError:
            if not t and not header_seen:
                header_seen = True
                continue
            raise InputError(f"{path}:{n}: expected numbers, got {s!r}") from None
        if math.isnan(a) or math.isnan(b) or math.isinf(a) or math.isinf(b):
            raise InputError(f"{path}:{n}: NaN or infinite value")
        if t and a <= t[-1]:
            raise InputError(f"{path}:{n}: time {a:g} s is not after the previous {t[-1]:g} s (must increase strictly)")
        t.append(a)
        v.append(b)
        rows.append(n)
    if len(t) < 2:
        raise InputError(f"{path}: expected at least two points, found {len(t)}")
    return np.array(t), np.array(v), rows


def check_wave(path, t, v, rows, vdd: float, threshold: float, rising: bool) -> None:
    """Voltages within the rails (with 20% of VDD to spare) and an edge that crosses the
    delay threshold in the arc's direction, starting and ending at the rails' side."""
    for tv, vv, n in zip(t, v, rows):
        if vv < -0.2 * vdd or vv > 1.2 * vdd:
            raise InputError(f"{path}:{n}: {vv:g} V is far outside the rails 0..{vdd:g} V")
    lvl = threshold * vdd
    start_ok = v[0] < lvl if rising else v[0] > lvl
    end_ok = v[-1] > lvl if rising else v[-1] < lvl
    if not (start_ok and end_ok):
        raise InputError(f"{path}:{rows[-1]}: the edge never crosses the delay threshold {lvl:.3g} V "
                         f"{'upwards' if rising else 'downwards'} (from {v[0]:g} V to {v[-1]:g} V)")


def write_wave(path: Path, t, series: dict[str, np.ndarray]) -> None:
    import os
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    with open(tmp, "w") as fh:
        fh.write("time," + ",".join(series) + "\n")
        cols = [np.asarray(t)] + [np.asarray(s) for s in series.values()]
        for row in zip(*cols):
            fh.write(",".join(f"{x:.6e}" for x in row) + "\n")
    os.replace(tmp, path)


def wave_table(t, v, name: str, vdd: float, rows: int = 13) -> str:
    """A compact time/voltage table of an edge for the terminal: `rows` evenly spaced samples
    from just before the waveform leaves its start (2% of VDD) to just after it reaches its end
    value (within 2% of VDD), times in ps."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    moved = np.nonzero(np.abs(v - v[0]) > 0.02 * vdd)[0]
    far = np.nonzero(np.abs(v - v[-1]) > 0.02 * vdd)[0]
    a = t[max(moved[0] - 1, 0)] if len(moved) else t[0]
    b = t[min(far[-1] + 1, len(t) - 1)] if len(far) else t[-1]
    pad = 0.1 * (b - a)
    ts = np.linspace(max(t[0], a - pad), min(t[-1], b + pad), rows)
    lines = [f"  {'time (ps)':>10}  {'V(' + name + ') (V)':>10}"]
    lines += [f"  {x * 1e12:10.1f}  {y:10.4f}" for x, y in zip(ts, np.interp(ts, t, v))]
    return "\n".join(lines)
