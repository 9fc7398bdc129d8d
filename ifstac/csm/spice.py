"""A cell's CSM written as ngspice subcircuits (`ifstac emit --spice`).

One file per cell and corner, OUT/<cell>_<corner>.csm.sp, and beside it a
folder OUT/<cell>_<corner>.csm/ of table files.  Each arc of the model (its
chain was built in its own previous state) is one subcircuit with the kit
cell's full port order, named <cell>__<PIN>_<OUTPUT>_<edge>.  Inside, for the
ODE of ifstac/dcalc/csm.py, all voltages taken from the cell's ground port:

- each chain node n: an XSPICE table2d/table3d current source
  I(inputs..., V(n)) into n, reading the model's own table (bilinear or
  trilinear interpolation, clamped at the grid's edges: the same values as
  ifstac.csm.tables.Table);
- its C(V) (piecewise linear between 5 knots, constant past 0 and VDD) in
  charge form: a B source gives Q(V) = integral of C(V) dV as a voltage
  Q / 1 fF across a 1 fF capacitor, whose current dQ/dt an F source draws
  from n (charge-conserving; the sensor capacitor is the `C_pbq_*` line);
- its Miller capacitances Cm to neighbours k, one-sided as in the fitted
  model (the current Cm d(Vk - Vn)/dt enters n, k is not loaded): a linear
  capacitor from n to a copy of V(k) made by an E source;
- the output: its table source I(vint[, stack node], out), its C(V) as
  above, and its Miller capacitance Cm(V(out)) to vint as a B source
  Cm(V(out)) * d(V(vint) - V(out))/dt, the derivative read as the current of
  a 1 fF capacitor driven by an E source (`C_pbd` line);
- each input pin: its receiver C(V) in charge form, measured in the arc's
  state where there is one: the related pin's for the arc's edge, a held
  input's for the edge leaving its level;
- every port the arc does not use (e.g. Q_N in the Q arcs, VDD: the model
  draws no supply current) has a 1 Tohm leak to ground so it is never
  floating;
- `.ic` on every chain node and the output: the arc's previous state.  ngspice
  applies a subcircuit's .ic (renamed to the instance) to the operating point
  before a transient; run without `uic`.

Table files (format of the ngspice manual's table2d/table3d): comment lines
start with '*'; then ix, iy[, iz] on one line each; the x, y[, z] axis
values; then for each z one block of iy rows of ix values, row j holding
f(x_0..x_ix-1, y_j[, z_k]).  Here x, y, z are the table's axes in the model's
order (the last is the node the current enters).  ngspice resolves the
relative file names against the top-level deck's folder (or the current
folder, or $NGSPICE_INPUT_DIR), not the included file's.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..errors import InputError
from ..fileio import write_atomic
from .extract import ArcModel
from .model import CellModel
from .tables import Table

LEAK = 1e12          # ohm, from each unused port to ground
SENSE_C = 1e-15      # F, the charge and derivative sensors' capacitors (1 fF)


def subckt_name(cell: str, arc: ArcModel) -> str:
    return f"{cell}__{arc.pin}_{arc.output}_{arc.edge}"


def file_stem(cell: str, corner: str) -> str:
    return f"{cell}_{corner}.csm"


# --- table files -------------------------------------------------------------

def table_text(table: Table, comment: str) -> str:
    """A Table as an ngspice table2d/table3d file (x, y[, z] = the table's axes in order)."""
    d = len(table.axes)
    if d not in (2, 3):
        raise InputError(f"{comment}: a {d}-D table; ngspice's table models take 2 or 3 axes")
    lines = [f"* {comment}", f"* axes x, y{', z' if d == 3 else ''}: {', '.join(table.names)} (V); values: "
             f"current into {table.names[-1]} (A)"]
    lines += [str(len(a)) for a in table.axes]
    lines += [" ".join(f"{x:.9g}" for x in a) for a in table.axes]
    v = table.values
    if d == 2:
        lines += [" ".join(f"{x:.9e}" for x in v[:, j]) for j in range(v.shape[1])]
    else:
        for k in range(v.shape[2]):
            lines.append(f"* {table.names[2]} = {table.axes[2][k]:.9g}")
            lines += [" ".join(f"{x:.9e}" for x in v[:, j, k]) for j in range(v.shape[1])]
    return "\n".join(lines) + "\n"


def read_table(text: str, source: str, dims: int) -> tuple[list[np.ndarray], np.ndarray]:
    """Read a table file back: (axes, values[i, j(, k)]); a malformed file is an InputError naming the line."""
    rows = [(n, l.split()) for n, l in enumerate(text.splitlines(), 1) if l.strip() and not l.startswith("*")]

    def nums(n, toks, count=None):
        try:
            x = [float(t) for t in toks]
        except ValueError:
            raise InputError(f"{source}:{n}: expected numbers, got {' '.join(toks)[:40]!r}") from None
        if count is not None and len(x) != count:
            raise InputError(f"{source}:{n}: expected {count} numbers, got {len(x)}")
        return x
    if len(rows) < 2 * dims:
        raise InputError(f"{source}: expected {dims} sizes and {dims} axes, file has {len(rows)} data lines")
    size = [int(nums(n, t, 1)[0]) for n, t in rows[:dims]]
    axes = [np.array(nums(n, t, size[i])) for i, (n, t) in enumerate(rows[dims:2 * dims])]
    body = rows[2 * dims:]
    nrow = size[1] * (size[2] if dims == 3 else 1)
    if len(body) != nrow:
        raise InputError(f"{source}: expected {nrow} rows of values, found {len(body)}")
    vals = np.array([nums(n, t, size[0]) for n, t in body])          # row r = (k, j), columns i
    if dims == 2:
        return axes, vals.T
    return axes, vals.reshape(size[2], size[1], size[0]).transpose(2, 1, 0)


# --- expressions -------------------------------------------------------------

def _f(x: float) -> str:
    return f"{x:.8g}"


def charge_expr(v: str, knots, caps) -> str:
    """Q(V) / 1 fF for a C(V) piecewise linear between knots and constant outside them
    (numpy.interp's extrapolation): the integral from the first knot, in fC."""
    a = [float(x) for x in knots]
    c = [float(x) / SENSE_C for x in caps]
    terms = [f"{_f(c[0])}*min({v}-({_f(a[0])}),0)"]
    for i in range(len(a) - 1):
        s = (c[i + 1] - c[i]) / (a[i + 1] - a[i])
        u = f"(min(max({v},{_f(a[i])}),{_f(a[i + 1])})-({_f(a[i])}))"
        terms.append(f"{_f(c[i])}*{u}" + (f"+{_f(0.5 * s)}*{u}*{u}" if s else ""))
    terms.append(f"{_f(c[-1])}*max({v}-({_f(a[-1])}),0)")
    return "+".join(terms)


def pwl_expr(v: str, knots, vals) -> str:
    """A function piecewise linear between knots, constant outside them (numpy.interp)."""
    a = [float(x) for x in knots]
    terms = [_f(vals[0])]
    for i in range(len(a) - 1):
        s = (vals[i + 1] - vals[i]) / (a[i + 1] - a[i])
        if s:
            terms.append(f"{_f(s)}*(min(max({v},{_f(a[i])}),{_f(a[i + 1])})-({_f(a[i])}))")
    return "+".join(terms)


def _wrap(line: str, width: int = 100) -> str:
    """Break a long element line into SPICE continuation lines at '+' operators."""
    if len(line) <= width:
        return line
    out, cur = [], ""
    for tok in re.split(r"(?<=\))(?=\+)", line):
        if cur and len(cur) + len(tok) > width:
            out.append(cur)
            cur = "+ " + tok
        else:
            cur += tok
    out.append(cur)
    return "\n".join(out)


# --- one arc -----------------------------------------------------------------

def arc_subckt(model: CellModel, arc: ArcModel, ports: tuple[str, ...], ground: str,
               tabdir: str) -> tuple[str, dict[str, str]]:
    """The arc's subcircuit text and its table files {relative path: text}."""
    name = subckt_name(model.cell, arc)
    nodes = [s.node for s in arc.stages] + [arc.output]
    used = {arc.pin, ground, arc.output} | set(nodes)
    for s in arc.stages:
        used |= set(s.inputs)
    used |= set(arc.out_table.names)
    low = {p.lower() for p in ports} | {n.lower() for n in nodes}
    clash = sorted(n for n in low if n.startswith("pb"))
    if clash:
        raise InputError(f"{model.cell}: node names {clash} clash with the playback's helper nodes (pb*)")
    unknown = sorted(n for n in used if n not in ports and n not in nodes)
    if unknown:
        raise InputError(f"{model.cell} {arc.pin}:{arc.output}:{arc.edge}: tables read nodes {unknown} that are "
                         f"neither ports nor chain nodes")
    g = ground
    files: dict[str, str] = {}
    knots = arc.knots()
    lines = [f".subckt {name} {' '.join(ports)}",
             f"* arc {arc.pin} ({arc.pin_edge}) -> {arc.output} ({arc.edge}), {arc.timing_type}; previous state "
             + " ".join(f"{k}={v}" for k, v in arc.state.items()),
             f"* chain {' -> '.join([arc.pin] + [s.node for s in arc.stages] + [arc.output])}"]
    copies: list[str] = []

    def table_source(node: str, table: Table, what: str):
        kind = f"table{len(table.axes)}d"
        rel = f"{tabdir}/{name}.{node}.tbl"
        files[rel] = table_text(table, f"{model.cell} {model.corner['name']} {arc.pin}:{arc.output}:{arc.edge} "
                                       f"{what} I({', '.join(table.names)})")
        ins = " ".join(f"%vd({n} {g})" for n in table.names)
        lines.extend([f"* {what} {node}: I({', '.join(table.names)}) into {node}, grid "
                      f"{'x'.join(str(len(a)) for a in table.axes)}",
                      f"A_{node} {ins} %id({g} {node}) {name}_{node}",
                      f'.model {name}_{node} {kind} (offset=0 gain=1 order=2 file="{rel}")'])

    def charge_cap(node: str, v, c, what: str):
        if not any(c):
            return
        lines.extend([f"* {what}: C(V) of {node}, " + ", ".join(f"{x * 1e15:.4g}" for x in c) + " fF at "
                      + ", ".join(f"{x:.4g}" for x in v) + " V",
                      _wrap(f"B_pbq_{node} pbq_{node} {g} V={charge_expr(f'V({node},{g})', v, c)}"),
                      f"V_pbq_{node} pbq_{node} pbqs_{node} 0",
                      f"C_pbq_{node} pbqs_{node} {g} {SENSE_C:g}",
                      f"F_pbq_{node} {node} {g} V_pbq_{node} 1"])

    for s in arc.stages:
        table_source(s.node, s.table, "stage")
        charge_cap(s.node, knots, s.cap, "stage")
        for k, cm in s.miller.items():
            if cm == 0:
                continue
            if k in nodes or k == arc.pin:
                if k not in copies:
                    copies.append(k)
                lines.append(f"C_pbm_{s.node}_{k} {s.node} pbcp_{k} {cm:.8g}")
            else:                                  # a node outside the chain: held, so a capacitor to ground
                lines.append(f"C_pbm_{s.node}_{k} {s.node} {g} {cm:.8g}")
    out = arc.output
    table_source(out, arc.out_table, "output stage")
    charge_cap(out, knots, arc.out_cap, "output")
    vint = arc.vint if arc.vint in nodes else arc.pin
    if any(arc.out_miller_v):
        lines.extend([f"* output Miller capacitance to {vint}: Cm(V({out})) " + ", ".join(
                          f"{x * 1e15:.4g}" for x in arc.out_miller_v) + " fF; current Cm * d(V(vint)-V(out))/dt",
                      f"E_pbd pbd {g} {vint} {out} 1", "V_pbd pbd pbds 0", f"C_pbd pbds {g} {SENSE_C:g}",
                      _wrap(f"B_pbmo {g} {out} I=({pwl_expr(f'V({out},{g})', knots, [c / SENSE_C for c in arc.out_miller_v])})"
                            f"*i(V_pbd)")])
    for k in copies:
        lines.append(f"E_pbcp_{k} pbcp_{k} {g} {k} {g} 1")
    recv = []
    for p in ports:
        if p in used or p == g:
            continue
        rs = [r for r in model.receivers if r.pin == p]
        if rs:
            recv.append(p)
    for p in [arc.pin] + recv:               # a held input: its edge away from its level in the arc's state
        edge = arc.pin_edge if p == arc.pin else ("fall" if arc.state.get(p) else "rise")
        r = model.receiver(p, edge, arc.state)
        charge_cap(p, r.v, r.c, f"receiver ({r.edge}, in {r.state})")
    for p in ports:
        if p not in used and p not in recv and p != g:
            lines.append(f"R_pbleak_{p} {p} {g} {LEAK:g}")
    lines.append(".ic " + " ".join(f"v({n})={arc.v0[n]:.6g}" for n in nodes))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", files


def header(model: CellModel, ports, names: list[str]) -> str:
    stem = file_stem(model.cell, model.corner["name"])
    c = model.corner
    out = [f"* {stem}.sp: current-source model of {model.cell} at {c['name']} ({c['section']}, {c['voltage']:g} V, "
           f"{c['temperature']:g} C) for ngspice, written by `ifstac emit --spice`",
           f"* from the model file {stem}.json (format ifstac-csm), netlist sha256 {model.netlist_sha[:16]}..., "
           f"key {model.key}",
           "*",
           "* One subcircuit per arc (related pin, output, output edge), each with the kit cell's port order:",
           f"*   {' '.join(ports)}",
           "* and each valid only from its arc's previous state, which its .ic sets (run .tran without uic).",
           "* The related pin may then move; the other inputs are assumed held (they are loads only).",
           "* Subcircuits:"]
    for a, n in zip(model.arcs, names):
        out.append(f"*   {n:<40} {a.pin} {a.pin_edge} -> {a.output} {a.edge} ({a.timing_type}), from "
                   + " ".join(f"{k}={v}" for k, v in a.state.items()))
    out += ["*",
            f"* Tables: {stem}/<subckt>.<node>.tbl (XSPICE table2d/table3d files, read by table.cm).  ngspice",
            "* finds them relative to the top-level deck's folder or the current folder: keep the deck beside",
            f"* this file, or set NGSPICE_INPUT_DIR to this file's folder.  Usage:",
            f"*   .include '{stem}.sp'",
            f"*   Xdut {' '.join(ports)} {names[0]}",
            "*   .tran 2p 5n",
            "* Per arc: a table current source per chain node and the output; C(V) in charge form (B source",
            "* Q(V)/1fF on a 1 fF sensor capacitor, F source); one-sided Miller capacitors to E-source copies;",
            "* the output's Miller Cm(V(out)) to vint as a B source times a derivative sensor; receiver C(V)",
            "* on the inputs; 1 Tohm leaks on unused ports.  The model draws no supply current.",
            ""]
    return "\n".join(out)


def write_cell(model: CellModel, ports: tuple[str, ...], ground: str, out: Path) -> Path:
    """Write OUT/<cell>_<corner>.csm.sp and its tables; return the .sp path."""
    out = Path(out)
    stem = file_stem(model.cell, model.corner["name"])
    (out / stem).mkdir(parents=True, exist_ok=True)
    names, parts, files = [], [], {}
    for a in model.arcs:
        text, f = arc_subckt(model, a, ports, ground, stem)
        names.append(subckt_name(model.cell, a))
        parts.append(text)
        files.update(f)
    for rel, text in files.items():
        write_atomic(out / rel, text)
    sp = out / f"{stem}.sp"
    write_atomic(sp, header(model, ports, names) + "\n".join(parts))
    return sp
