"""What the written libraries leave out: the table under `UNMET.md`'s heading "Left out of the
written libraries", and the gate that keeps it true.

Each row names a cell, one of its arcs (`PIN:OUTPUT:edge`, or `*` for the cell as a whole), a
corner and a view at which a measured figure missed its bar, with the error and the command
that measured it.  `emit` writes no cell that has a row at the corner and view being written
(a library with one arc missing would let STA time that path as free), and no library at all
where a row names every cell (`*`).  The corner is a shipped corner's name (`fast`), a custom
one as `--corner` takes it (`tt:0.90V:25C`), or `tt:<1.00V:25C`: every custom corner of that
model section and temperature below that VDD.

`judge` is the gate over one figure's measurements at one corner and view: an item above the bar
that no row names is a miss; an item a row names that is now within the bar, measured on the
row's own cases, is a stale row ("passes now: remove its row"); a cell a row names that is in a
written library is an error.  An empty list is a pass.
"""
from __future__ import annotations

import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

UNMET = Path(__file__).resolve().parent.parent / "UNMET.md"
HEADING = "## Left out of the written libraries"
COLUMNS = ("cell", "arc", "corner", "view", "figure", "bar", "measured", "command")
BAR = 0.05
# the figures a row may name: what was measured
FIGURES = {
    "validate": "CSM against direct ngspice on unseen waveforms",
    "liberty": "the written Liberty against direct ngspice at the template's index points",
}
SHORT = {"validate": "CSM vs direct ngspice", "liberty": "Liberty vs direct ngspice"}
VIEWS = ("schematic", "extracted")
_CELL = re.compile(r"^([A-Za-z][A-Za-z0-9_]*|\*)$")
_ARC = re.compile(r"^([A-Za-z][A-Za-z0-9_]*:[A-Za-z][A-Za-z0-9_]*:(rise|fall)|\*)$")
_SHIPPED = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
_CUSTOM = re.compile(r"^(mos_)?([a-z]+):(<)?([0-9]*\.?[0-9]+)V:(-?[0-9]*\.?[0-9]+)C$")
_PCT = re.compile(r"^([0-9]*\.?[0-9]+)%$")
# what `validate` runs when a row's command does not say (ifstac.cli's defaults)
VALIDATE_DEFAULTS = {"--per-family": 8, "--loads": 2}


@dataclass(frozen=True)
class Row:
    cell: str
    arc: str
    corner: str
    view: str
    figure: str
    bar: float          # fraction
    measured: float     # fraction: the worst |error| measured
    command: str
    line: int           # in the file it was read from

    def at(self, corner, view: str) -> bool:
        """Does this row stand at `corner` (an ifstac.kit.Corner) in `view`?"""
        if self.view != view:
            return False
        m = _CUSTOM.match(self.corner)
        if not m:
            return not corner.custom and corner.name == self.corner
        if not corner.custom or corner.section != f"mos_{m.group(2)}" \
                or not math.isclose(corner.temperature, float(m.group(5))):
            return False
        v = float(m.group(4))
        return corner.voltage < v - 1e-9 if m.group(3) else math.isclose(corner.voltage, v, abs_tol=5e-4)

    @property
    def is_range(self) -> bool:
        m = _CUSTOM.match(self.corner)
        return bool(m and m.group(3))

    def covers(self, cell: str, arc: str) -> bool:
        return self.cell in ("*", cell) and self.arc in ("*", arc)

    def same_cases(self, corner, per_family: int, loads: int) -> bool:
        """Did `validate --corner C --per-family P --loads L` run this row's own cases (its
        command's corner, waveforms and loads)?"""
        try:
            words = shlex.split(self.command.strip("`"))
        except ValueError:
            return False
        if words[:2] != ["ifstac", "validate"]:      # another command's cases (an `ifstac calc` case)
            return False
        opts = {"--corner": "typ", **VALIDATE_DEFAULTS}
        for k, w in enumerate(words[:-1]):
            if w in opts:
                opts[w] = words[k + 1]
        try:
            return (opts["--corner"] == corner.spec and int(opts["--per-family"]) == per_family
                    and int(opts["--loads"]) == loads)
        except ValueError:
            return False

    def brief(self) -> str:
        """The arc, figure and error, as the Liberty header names them."""
        return (f"{self.arc if self.arc != '*' else 'every arc'} {SHORT[self.figure]} {self.measured:.2%} "
                f"(bar {self.bar:.0%})")

    def text(self) -> str:
        what = self.arc if self.arc != "*" else "every arc"
        return (f"{self.cell} {what}: {FIGURES[self.figure]} {self.measured:.2%} (bar {self.bar:.0%}; "
                f"UNMET.md line {self.line}: {self.command.strip('`')})")


def _pct(text: str, path, n: int, col: str) -> float:
    m = _PCT.match(text)
    if not m:
        raise InputError(f"{path}:{n}: column {col}: expected a percentage such as 5.02%, got {text!r}")
    return float(m.group(1)) / 100


def parse_table(text: str, path="UNMET.md") -> list[Row]:
    """The rows under HEADING; an InputError naming the line for anything else."""
    lines = text.split("\n")
    try:
        start = next(k for k, ln in enumerate(lines) if ln.strip() == HEADING)
    except StopIteration:
        raise InputError(f"{path}: no section {HEADING!r}") from None
    k = start + 1
    while k < len(lines) and not lines[k].startswith("|"):
        k += 1
    if k >= len(lines):
        raise InputError(f"{path}:{start + 1}: expected a table under {HEADING!r}")
    head = [c.strip() for c in lines[k].strip().strip("|").split("|")]
    if tuple(head) != COLUMNS:
        raise InputError(f"{path}:{k + 1}: expected the columns {' | '.join(COLUMNS)}")
    if k + 1 >= len(lines) or not re.match(r"^\|(\s*:?-+:?\s*\|)+\s*$", lines[k + 1]):
        raise InputError(f"{path}:{k + 2}: expected the table's |---| line")
    rows = []
    for n in range(k + 2, len(lines)):
        ln = lines[n]
        if not ln.startswith("|"):
            if ln.strip():
                raise InputError(f"{path}:{n + 1}: expected a table row starting with '|' or a blank line")
            break
        cols = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cols) != len(COLUMNS):
            raise InputError(f"{path}:{n + 1}: expected {len(COLUMNS)} columns ({', '.join(COLUMNS)}), "
                             f"got {len(cols)}")
        cell, arc, corner, view, figure, bar, measured, command = cols
        if not _CELL.match(cell):
            raise InputError(f"{path}:{n + 1}: column cell: expected a cell name or *, got {cell!r}")
        if not _ARC.match(arc):
            raise InputError(f"{path}:{n + 1}: column arc: expected PIN:OUTPUT:rise|fall or *, got {arc!r}")
        if not (_SHIPPED.match(corner) or _CUSTOM.match(corner)):
            raise InputError(f"{path}:{n + 1}: column corner: expected a corner name, SECTION:VOLTSV:TEMPC or "
                             f"SECTION:<VOLTSV:TEMPC, got {corner!r}")
        if view not in VIEWS:
            raise InputError(f"{path}:{n + 1}: column view: expected {' or '.join(VIEWS)}, got {view!r}")
        if figure not in FIGURES:
            raise InputError(f"{path}:{n + 1}: column figure: expected one of {', '.join(FIGURES)}, got {figure!r}")
        b, e = _pct(bar, path, n + 1, "bar"), _pct(measured, path, n + 1, "measured")
        if not e > b:
            raise InputError(f"{path}:{n + 1}: column measured: {measured} is within the bar {bar}: not a miss")
        if not (command.startswith("`ifstac ") or command.startswith("`python3 bench/")) or not command.endswith("`"):
            raise InputError(f"{path}:{n + 1}: column command: expected the measuring command in backquotes, "
                             f"`ifstac ...` or `python3 bench/...`")
        rows.append(Row(cell, arc, corner, view, figure, b, e, command, n + 1))
    return rows


def read_table(path: Path = UNMET, kit=None) -> list[Row]:
    """The table in `path`; with `kit`, every shipped corner it names must be the kit's."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise InputError(f"{path}: cannot read the left-out table ({e.strerror})") from None
    rows = parse_table(text, path)
    if kit is not None:
        for r in rows:
            if not _CUSTOM.match(r.corner) and r.corner not in kit.corner_files:
                raise InputError(f"{path}:{r.line}: column corner: the kit has no corner {r.corner!r}")
    return rows


def left_out(rows: list[Row], corner, view: str) -> dict[str, list[Row]]:
    """cell (or '*': every cell) -> its rows standing at `corner` in `view`."""
    here = [r for r in rows if r.at(corner, view)]
    exact = {(r.cell, r.arc) for r in here if not r.is_range}
    out: dict[str, list[Row]] = {}
    for r in here:
        if not (r.is_range and (r.cell, r.arc) in exact):     # the corner's own row stands for its arc
            out.setdefault(r.cell, []).append(r)
    return out


@dataclass(frozen=True)
class Item:
    """One measured item of a figure: a cell's arc and its worst |error| (a fraction; NaN or
    inf when the model gave no value, which is a miss)."""
    cell: str
    arc: str
    error: float
    where: str = ""


def worst_abs(errs) -> float:
    """The largest |error| of `errs` (fractions); NaN where any of them was not measured (None or
    NaN): an undefined value is never taken for a small one, whatever its place among the others.
    An infinite error (a model that made no output edge) stays infinite."""
    vals = [math.nan if e is None else abs(float(e)) for e in errs]
    if not vals or any(math.isnan(v) for v in vals):
        return math.nan
    return max(vals)


def _within(e: float, bar: float) -> bool:
    return math.isfinite(e) and abs(e) <= bar


def judge(rows: list[Row], figure: str, corner, view: str, items: list[Item], own_cases=None,
          written=(), bar: float = BAR) -> list[str]:
    """The gate over `items` of `figure` at `corner` and `view` (see the module's text).
    own_cases(row) -> bool: whether the items were measured on that row's own cases (None:
    always, as for the fixed index points of the 'liberty' figure); only then can a listed
    item be found passing.  `written`: the cells of the library written at this corner."""
    if figure not in FIGURES:
        raise InputError(f"unknown figure {figure!r}: expected one of {', '.join(FIGURES)}")
    here = [r for r in rows if r.at(corner, view)]
    out = []
    for it in items:
        if not _within(it.error, bar) and not any(r.covers(it.cell, it.arc) for r in here):
            out.append(f"miss: {it.cell} {it.arc} at {corner.name} ({view}): {FIGURES[figure]} "
                       f"{abs(it.error):.2%}{' ' + it.where if it.where else ''} (bar {bar:.0%}), "
                       f"not on UNMET.md's left-out table")
    for r in here:
        if r.figure != figure or (own_cases is not None and not own_cases(r)):
            continue
        mine = [it for it in items if r.covers(it.cell, it.arc)]
        if mine and all(_within(it.error, r.bar) for it in mine):
            worst = max(abs(it.error) for it in mine)
            out.append(f"passes now: remove its row: UNMET.md line {r.line} ({r.cell} {r.arc} at {r.corner}, "
                       f"{r.view}, listed at {r.measured:.2%}) measures {worst:.2%} (bar {r.bar:.0%})")
    for c in written:
        for r in here:
            if r.cell in ("*", c):
                out.append(f"listed but written: {c} is in the library written at {corner.name} ({view}) while "
                           f"UNMET.md line {r.line} leaves it out ({r.arc}, {r.measured:.2%})")
    return out
