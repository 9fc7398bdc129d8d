"""Planted Liberty faults (`ifstac emit --compare --fault NAME`): a deliberately wrong
library that the per-arc check against direct ngspice (ifstac.compare) must catch by value
on the arc the fault touches, while every other arc still passes.

  rise-fall-swap  cell_rise/cell_fall and rise/fall_transition swapped on one timing group,
                  the one whose rise and fall values differ most at the checked points
                  (at least twice the bar everywhere, so the CSM's own error cannot hide it)
  unit-x1000      one cell_rise table written in ps under the ns time_unit (values x 1000)
  wrong-sense     positive/negative_unate flipped on one combinational timing group (it shows
                  because the check sets the rise and fall input transitions apart)
  length-2x       one transistor's channel length doubled in the netlist (the pull-down of
                  sg13g2_inv_1's Y, ifstac.validate.pulldown_l2x): its models are built from the
                  run-time copy (a model file of their own), the Liberty emitted from them, and the
                  check still runs the kit netlist

The Liberty faults are edits of the emitted text at the lines the parser reports, so the
rest of the file stays byte for byte the same.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from .compare import BAR
from .errors import InputError
from .liberty.reader import parse_liberty

FAULTS = ("rise-fall-swap", "unit-x1000", "wrong-sense", "length-2x")
L2X_CELL, L2X_OUTPUT = "sg13g2_inv_1", "Y"
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class Planted:
    fault: str
    arcs: list[tuple[str, str, str, str]]    # (cell, pin, output, output edge) the fault touches
    what: str                                # one line: what was changed where

    def names(self) -> str:
        return ", ".join(f"{c} {p}->{o} {e}" for c, p, o, e in self.arcs)


def check_fault(name: str | None, cells: list[str]) -> None:
    """One clear line for a fault name that does not exist or lacks its cell."""
    if name is None:
        return
    if name not in FAULTS:
        raise InputError(f"--fault {name!r}: expected one of {', '.join(FAULTS)}")
    if name == "length-2x" and L2X_CELL not in cells:
        raise InputError(f"--fault length-2x: plants its fault in {L2X_CELL}; add it to --cells")


def _timing_groups(lib, cells):
    """(cell, output pin group, timing group) of every delay arc of the cells, in file order."""
    for cg in lib.find_groups("cell"):
        if cg.args[0] not in cells:
            continue
        for pg in cg.find_groups("pin"):
            for tg in pg.find_groups("timing"):
                if tg.find_group("cell_rise") is not None or tg.find_group("cell_fall") is not None:
                    yield cg.args[0], pg, tg


def _rows(g) -> np.ndarray:
    return np.array([[float(x) for x in _NUM.findall(v)] for v in g.get_attr("values").values])


def _at(g, i1: list[float], i2: list[float]) -> np.ndarray:
    """The table's values at index points i1 x i2 (which must be on its index)."""
    a, b = g.get_attr("index_1").floats(), g.get_attr("index_2").floats()
    v = _rows(g)
    return v[np.ix_([a.index(x) for x in i1], [b.index(x) for x in i2])]


def _rel(g) -> str:
    return g.get("related_pin").strip('"')


def plant(fault: str, text: str, cells: list[str], trs: list[float], loads: list[float],
          bar: float = BAR) -> tuple[str, Planted]:
    """The library `text` with `fault` planted on one arc of `cells`; trs/loads are the checked
    index points (Liberty units), bar the check's bar."""
    lib = parse_liberty(text, "<emitted>")
    lines = text.split("\n")
    groups = list(_timing_groups(lib, cells))
    if fault == "rise-fall-swap":
        best = None
        for c, pg, tg in groups:
            kinds = {k: tg.find_group(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            if any(g is None for g in kinds.values()):
                continue
            diffs = []
            for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                x, y = _at(kinds[a], trs, loads), _at(kinds[b], trs, loads)
                diffs.append(np.abs(x - y) / np.minimum(x, y))
            d = float(np.min(np.maximum(*diffs)))         # the least a point would be off
            if best is None or d > best[0]:
                best = (d, c, pg, tg, kinds)
        if best is None or best[0] <= 2 * bar:
            raise InputError(f"--fault rise-fall-swap: no timing group of {', '.join(cells)} whose rise and fall "
                             f"tables differ by more than {2 * bar:.0%} at every checked point")
        d, c, pg, tg, kinds = best
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            ia, ib = kinds[a].line - 1, kinds[b].line - 1
            lines[ia], lines[ib] = lines[ia].replace(a, b, 1), lines[ib].replace(b, a, 1)
        pin, out = _rel(tg), pg.args[0]
        return "\n".join(lines), Planted(fault, [(c, pin, out, "rise"), (c, pin, out, "fall")],
                                         f"{c} {pin}->{out}: cell_rise/cell_fall and rise/fall_transition swapped "
                                         f"(they differ by at least {d:.0%} at every checked point)")
    if fault == "unit-x1000":
        if not groups:
            raise InputError(f"--fault unit-x1000: no delay table in {', '.join(cells)}")
        c, pg, tg = next((g for g in groups if g[2].find_group("cell_rise") is not None))
        va = tg.find_group("cell_rise").get_attr("values")
        i = va.line - 1
        while True:
            lines[i] = re.sub(r'"[^"]*"', lambda m: _NUM.sub(lambda n: f"{float(n.group()) * 1000:.6g}", m.group()),
                              lines[i])
            if ");" in lines[i]:
                break
            i += 1
        pin, out = _rel(tg), pg.args[0]
        return "\n".join(lines), Planted(fault, [(c, pin, out, "rise")],
                                         f"{c} {pin}->{out}: cell_rise written in ps under time_unit 1ns (x1000)")
    if fault == "wrong-sense":
        flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
        for c, pg, tg in groups:
            sense = tg.get_attr("timing_sense")
            if tg.get("timing_type") == "combinational" and sense is not None and sense.value in flip:
                i = sense.line - 1
                lines[i] = lines[i].replace(sense.value, flip[sense.value], 1)
                pin, out = _rel(tg), pg.args[0]
                return "\n".join(lines), Planted(fault, [(c, pin, out, "rise"), (c, pin, out, "fall")],
                                                 f"{c} {pin}->{out}: timing_sense {sense.value} written as "
                                                 f"{flip[sense.value]}")
        raise InputError(f"--fault wrong-sense: no unate combinational arc in {', '.join(cells)}")
    raise InputError(f"--fault {fault!r}: not a Liberty edit")


def l2x_netlists(kit) -> tuple[dict, Planted]:
    """The run-time netlist of the length-2x fault and the arcs it touches."""
    from .cells import load_cell
    from .validate import pulldown_l2x
    cell = pulldown_l2x(load_cell(kit, L2X_CELL), L2X_OUTPUT)
    return {L2X_CELL: cell}, Planted("length-2x", [(L2X_CELL, "A", L2X_OUTPUT, "fall")],
                                     f"{L2X_CELL}: the pull-down of {L2X_OUTPUT} with twice its channel length "
                                     "(models built from that netlist; checked against the kit's)")


def verdict(planted: Planted, results) -> list[str]:
    """Lines saying whether the check caught the fault: a finite error above the bar on an arc
    the fault touches (an arc OpenSTA cannot time is 'no arc', not a catch)."""
    mine = [r for r in results if r.key in planted.arcs]
    hit = [r for r in mine if r.status == "fail"]
    out = []
    if hit:
        for r in hit:
            kind, e = r.worst_signed
            out.append(f"fault {planted.fault}: caught on {r.name}: {kind} error {e:+.1%} (bar {BAR:.0%})")
    else:
        out.append(f"fault {planted.fault}: NOT caught on {planted.names()} (" +
                   ", ".join(f"{r.name}: {r.status}" for r in mine) + ")")
    others = [r for r in results if r.key not in planted.arcs and r.status != "pass"]
    if others:
        out.append("  other arcs that do not pass: " + ", ".join(f"{r.name} ({r.status})" for r in others))
    return out

