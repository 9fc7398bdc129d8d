"""SDF 3.0 for a structural netlist of kit cells.

IOPATH delays come from the cells' CSMs at each instance's actual load: the
receiver C(V) of every pin its output drives (and the wire load, if given),
under a ramp of the slew that arrives at its input.  An arc built in several
state groups (ifstac.csm.states) gets the greatest over them in its plain
IOPATH and, where the Liberty writes its `when` groups, one conditional IOPATH
(COND, the group's sdf_cond) per group with that group's own values.  Slews
are propagated in topological order from the primary inputs (the clock and data ramps given).
SETUP/HOLD/RECOVERY/REMOVAL/WIDTH come from the emitted Liberty's check tables
(which come from ngspice bisection), interpolated at the instance's pin slews.
Values are written as (min::max) triples of one value, in the TIMESCALE's unit.
"""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from .csm.direct import Load, ramp
from .errors import InputError
from .liberty.reader import read_liberty

SDF_CHECKS = {"setup_rising": "SETUP", "hold_rising": "HOLD", "recovery_rising": "RECOVERY",
              "removal_rising": "REMOVAL", "setup_falling": "SETUP", "hold_falling": "HOLD",
              "recovery_falling": "RECOVERY", "removal_falling": "REMOVAL"}


def _edge_kw(edge: str) -> str:
    return "posedge" if edge == "rise" else "negedge"


def _interp(tab, x1: float, x2: float | None) -> float:
    """Liberty table lookup: bilinear inside the index, clamped outside (values in table units)."""
    i1 = tab.get_attr("index_1").floats()
    vals = [[float(x) for x in r.strip('"').split(",")] for r in tab.get_attr("values").values]
    v = np.array(vals)
    if x2 is None or v.shape[0] == 1 and v.shape[1] == len(i1) and tab.get_attr("index_2") is None:
        row = v.reshape(-1)
        return float(np.interp(x1, i1, row)) if len(i1) > 1 else float(row[0])
    i2 = tab.get_attr("index_2").floats()
    if len(i1) == 1 and len(i2) == 1:
        return float(v[0, 0])
    col = np.array([np.interp(x2, i2, r) if len(i2) > 1 else r[0] for r in v])
    return float(np.interp(x1, i1, col)) if len(i1) > 1 else float(col[0])


def propagate(design, models: dict, thr: dict, clk_slew: float, in_slew: float, wire: Load | None):
    """({(instance, pin, output, edge): (delay, out slew)}, per net its slew by edge,
    {(instance, pin, output, edge, when): (delay, out slew)}): the first the greatest over the
    arc's state groups (as the Liberty's default group), the last each conditional group's
    (where the Liberty writes them: several groups, each with a `when`).  Each group is driven
    from its own input edge, at the slew that edge arrives with."""
    from .dcalc.batch import Case, calc_many
    nl = design.netlist
    slew = {n: {"rise": in_slew, "fall": in_slew} for n in nl.inputs}
    clocks = {n for n in nl.inputs if any(design.roles[i.cell].get(p) in ("clock", "gate") for i, p in nl.loads(n))}
    for n in clocks:
        slew[n] = {"rise": clk_slew, "fall": clk_slew}
    for c in ("1'b0", "1'b1"):
        slew[c] = {"rise": in_slew, "fall": in_slew}
    arcs, conds = {}, {}
    done: set[str] = set()
    pending = list(nl.instances)
    while pending:
        progress = False
        for inst in list(pending):
            seq = inst.cell in design.sequential
            ins, outs = design.pins[inst.cell]
            need = [nl.resolve(inst.conns[p]) for p in ins if p in inst.conns]
            if not seq and any(n not in slew for n in need):
                continue
            m = models[inst.cell]
            cases, of = [], []
            for a in m.arcs:
                net_in = nl.resolve(inst.conns.get(a.pin, ""))
                net_out = nl.resolve(inst.conns[a.output]) if a.output in inst.conns else None
                recv = [models[i.cell].receiver(p, a.edge) for i, p in nl.loads(net_out)] if net_out else []
                cond = m.conditional(a.pin, a.output, a.edge)
                for g in m.groups(a.pin, a.output, a.edge):          # every state group of the arc
                    s_in = slew.get(net_in, {}).get(g.pin_edge, in_slew)
                    t, v = ramp(g.vdd, s_in, g.pin_edge == "rise", thr["slew_lower_rise"], thr["slew_upper_rise"],
                                thr["slew_derate"])
                    cases.append(Case(g, t, v, wire or Load(0.0), receivers=tuple(recv)))
                    of.append(((inst.name, a.pin, a.output, a.edge), g.when if cond else ""))
            for (k, when), (tm, _) in zip(of, calc_many(cases, thr)):
                # the greatest delay and slew over the arc's state groups (the Liberty's default group)
                old = arcs.get(k, (-np.inf, -np.inf))
                arcs[k] = (max(old[0], tm.delay), max(old[1], tm.slew))
                if when:
                    conds[k + (when,)] = (tm.delay, tm.slew)
            for o in outs:
                if o not in inst.conns:
                    continue
                net = nl.resolve(inst.conns[o])
                s = {}
                for e in ("rise", "fall"):
                    got = [v[1] for k, v in arcs.items() if k[0] == inst.name and k[2] == o and k[3] == e]
                    s[e] = max(got) if got else in_slew
                slew[net] = s
            pending.remove(inst)
            progress = True
        if not progress:
            raise InputError(f"{nl.source}: cannot order {pending[0].name} for slew propagation")
    return arcs, slew, conds


def _v(x: float | None, tu: float) -> str:
    return "()" if x is None else f"({x / tu:.5f}::{x / tu:.5f})"


def _sources(pin: str, arcs) -> list[tuple[str, list]]:
    """(IOPATH source, its arcs) of one pin -> output: an edge-triggered pin its edge, a clear or
    preset pin the edge of each arc (one source per input edge), a combinational pin the pin."""
    out: dict[str, list] = {}
    for a in arcs:
        tt = a.timing_type
        if tt in ("rising_edge", "falling_edge"):
            src = f"({_edge_kw('rise' if tt == 'rising_edge' else 'fall')} {pin})"
        elif tt in ("clear", "preset"):
            src = f"({_edge_kw(a.pin_edge)} {pin})"
        else:
            src = pin
        out.setdefault(src, []).append(a)
    return list(out.items())


def sdf_text(design, models: dict, lib_path: Path, thr: dict, tu: float, clk_slew: float, in_slew: float,
             wire: Load | None) -> str:
    nl = design.netlist
    lib = read_liberty(lib_path)
    arcs, slew, conds = propagate(design, models, thr, clk_slew, in_slew, wire)
    out = ['(DELAYFILE', '  (SDFVERSION "3.0")', f'  (DESIGN "{nl.name}")', '  (VENDOR "ifstac")',
           '  (PROGRAM "ifstac emit --sdf")', '  (DIVIDER /)', f'  (TIMESCALE {tu / 1e-9:g}ns)']
    for inst in nl.instances:
        m = models[inst.cell]
        ins, outs = design.pins[inst.cell]
        lines = []
        for pin in ins:
            for o in outs:
                mine = [a for a in m.arcs if a.pin == pin and a.output == o]
                # one IOPATH per source: a clear and a preset from one pin (sg13g2_dllrq_1's RESET_B
                # falling clears Q, rising releases it to follow D) are two, each with its edge
                for src, sub in _sources(pin, mine):
                    r = next((a for a in sub if a.edge == "rise"), None)
                    f = next((a for a in sub if a.edge == "fall"), None)
                    dr = arcs[(inst.name, pin, o, "rise")][0] if r else None
                    df = arcs[(inst.name, pin, o, "fall")][0] if f else None
                    lines.append(f"        (IOPATH {src} {o} {_v(dr, tu)} {_v(df, tu)})")
                    # each conditional group (the Liberty's `when` groups), under its sdf_cond
                    sdf_cond = {g.when: g.sdf_cond for a in sub for g in m.groups(a.pin, a.output, a.edge)}
                    edges = {a.edge for a in sub}
                    for when in dict.fromkeys(k[4] for k in conds if k[:3] == (inst.name, pin, o) and k[3] in edges
                                              and k[4] in sdf_cond):
                        cr = conds.get((inst.name, pin, o, "rise", when), (None,))[0] if r else None
                        cf = conds.get((inst.name, pin, o, "fall", when), (None,))[0] if f else None
                        lines.append(f"        (COND {sdf_cond[when]} (IOPATH {src} {o} {_v(cr, tu)} {_v(cf, tu)}))")
        checks = []
        cell = lib.find_group("cell", inst.cell)
        for pg in cell.find_groups("pin"):
            pin = pg.args[0]
            if pin not in inst.conns:
                continue
            sp = slew.get(nl.resolve(inst.conns[pin]), {})
            for tg in pg.find_groups("timing"):
                tt = tg.get("timing_type")
                rel = tg.get("related_pin").strip('"')
                sr = slew.get(nl.resolve(inst.conns.get(rel, "")), {}).get("rise", clk_slew)
                for kind, e in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                    tab = tg.find_group(kind)
                    if tab is None:
                        continue
                    if tt == "min_pulse_width":
                        val = _interp(tab, sp.get(e, clk_slew) / tu, None) * tu
                        checks.append(f"        (WIDTH ({_edge_kw(e)} {pin}) {_v(val, tu)})")
                    elif tt in SDF_CHECKS:
                        val = _interp(tab, sp.get(e, in_slew) / tu, sr / tu) * tu
                        redge = "rise" if tt.endswith("rising") else "fall"
                        checks.append(f"        ({SDF_CHECKS[tt]} ({_edge_kw(e)} {pin}) ({_edge_kw(redge)} {rel}) "
                                      f"{_v(val, tu)})")
        out.append(f'  (CELL\n    (CELLTYPE "{inst.cell}")\n    (INSTANCE {inst.name})')
        if lines:
            out.append("    (DELAY\n      (ABSOLUTE\n" + "\n".join(lines) + "\n      )\n    )")
        if checks:
            out.append("    (TIMINGCHECK\n" + "\n".join(checks) + "\n    )")
        out.append("  )")
    out.append(")")
    return "\n".join(out) + "\n"


def write_sdf(kit, corner, netlist: Path, lib_path: Path, models: list, out_dir: Path,
              clk_slew: float = 60e-12, in_slew: float = 60e-12, wire: Load | None = None) -> Path:
    from .path import open_design
    design = open_design(kit, netlist)
    byname = {m.cell: m for m in models}
    missing = sorted({i.cell for i in design.netlist.instances} - set(byname))
    if missing:
        raise InputError(f"{netlist}: no model for {missing[0]}")
    text = sdf_text(design, byname, lib_path, corner.header.thresholds(), corner.header.time_unit,
                    clk_slew, in_slew, wire)
    path = Path(out_dir) / f"{design.netlist.name}.sdf"
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path
