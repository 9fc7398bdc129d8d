"""SPICE number suffixes, parsed and printed here only; SI floats everywhere else."""
from __future__ import annotations

import re

from .errors import InputError

# ngspice's suffixes (case-insensitive); 'meg' must be tried before 'm'.
_SUFFIX = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
           ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
_NUM = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)\s*$")


def parse_spice(text: str, what: str = "value") -> float:
    """Parse '4f', '300', '1.5meg', '80p', '2e-12' (a trailing unit letter such as 's', 'F' is allowed)."""
    m = _NUM.match(str(text))
    if not m:
        raise InputError(f"{what}: expected a number with an optional SPICE suffix (f, p, n, u, m, k, meg), got {text!r}")
    value = float(m.group(1))
    tail = m.group(2).lower()
    for suffix, scale in _SUFFIX:
        if tail.startswith(suffix):
            rest = tail[len(suffix):]
            if rest and rest not in ("s", "f", "v", "a", "ohm", "h", "w", "j"):
                raise InputError(f"{what}: unknown unit {m.group(2)!r} in {text!r}")
            return value * scale
    if tail and tail not in ("s", "f", "v", "a", "ohm", "h", "w", "j"):
        raise InputError(f"{what}: unknown unit {m.group(2)!r} in {text!r}")
    return value


_PRINT = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "meg")]


def spice(value: float, digits: int = 6) -> str:
    """Print an SI float for a deck, with a SPICE suffix: 2.5e-11 -> '25p'."""
    if value == 0:
        return "0"
    a = abs(value)
    scale, suffix = _PRINT[0]
    for s, suf in _PRINT:
        if a >= s * 0.999999:
            scale, suffix = s, suf
    return f"{value / scale:.{digits}g}{suffix}"


def eng(value: float, unit: str, digits: int = 4) -> str:
    """Print an SI float for people: 1.234e-10, 's' -> '123.4 ps'."""
    if value is None:
        return "-"
    if value == 0:
        return f"0 {unit}"
    prefixes = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k")]
    a = abs(value)
    scale, pre = prefixes[0]
    for s, p in prefixes:
        if a >= s * 0.9999995:
            scale, pre = s, p
    return f"{value / scale:.{digits}g} {pre}{unit}"
