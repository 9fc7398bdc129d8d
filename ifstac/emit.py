"""`ifstac emit --lib`: a Liberty library derived from the CSMs.

The library header's units, thresholds, slew derate, nom_* values, operating
conditions and the delay table template (its index values) are read from the
kit's shipped Liberty file of the corner; none of its tables is used.  Per
cell: area (the kit's LEF), pg_pins, pin capacitances (the receivers' C(V)),
the function and storage element (the kit's Verilog model), leakage per state
(`worst`'s static-power map, with its `when` strings) and, per CSM arc, delay
and transition tables computed by integrating the CSM over the template's
input transitions and loads.

Timing checks (setup/hold/recovery/removal/min_pulse_width) come from
`ifstac.constraint` (bisection on ngspice runs, pushout criterion stated there
and in the file's comment) over the kit's constraint template indices;
internal_power per arc from `ifstac.power` (measured supply energy).
"""
from __future__ import annotations

import itertools
import os
import re
from pathlib import Path

import numpy as np

from .cells import load_cell
from .csm.direct import Load, ramp
from .csm.model import CellModel
from .csm.states import STATE_TOL, greatest
from .errors import KitError
from .liberty.reader import Group
from .liberty.templates import (CONSTRAINT_VARS, DELAY_TEMPLATE_VARS, MPW_VARS, POWER_VARS,  # noqa: F401
                                 delay_template, find_template, kit_header, template_indices)
from .liberty.writer import complex_, num, q, quoted, row, simple, write
from .logic import liberty_expr, read_cell_logic, storage
from .pincap import liberty_caps
from .sim import cores

HEADER_ATTRS = ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                "leakage_power_unit", "capacitive_load_unit", "slew_derate_from_library",
                "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "nom_process",
                "nom_temperature", "nom_voltage")


def lef_area(kit, cell: str) -> float:
    lef = kit.stdcell / "lef" / "sg13g2_stdcell.lef"
    text = lef.read_text(errors="replace")
    m = re.search(r"MACRO\s+" + re.escape(cell) + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise KitError(f"{lef}: no SIZE for {cell}")
    return float(m.group(1)) * float(m.group(2))


def table_points(work, jobs: int | None = None) -> list[tuple[float, float]]:
    """(delay, slew) of each (arc, thresholds, input slew, load C): a ramp of that Liberty
    transition into a capacitor, all in one batch of the CSM integrator."""
    from .dcalc.batch import Case, timings
    pairs = []
    for arc, thr, slew, cap in work:
        t, v = ramp(arc.vdd, slew, arc.pin_edge == "rise", thr["slew_lower_rise"], thr["slew_upper_rise"],
                    thr["slew_derate"])
        pairs.append((Case(arc, t, v, Load(cap)), thr))
    return [(tm.delay, tm.slew) for tm in timings(pairs, jobs)]


def _sense(arcs) -> str:
    kinds = {(a.pin_edge == "rise") == (a.edge == "rise") for a in arcs}
    if arcs[0].timing_type in ("rising_edge", "falling_edge"):
        return "non_unate"
    if kinds == {True}:
        return "positive_unate"
    if kinds == {False}:
        return "negative_unate"
    return "non_unate"


def left_comment(left: dict) -> str:
    """The header's words on what is left out (ifstac.leftout), one clause per cell."""
    if not left:
        return ""
    return (" Left out of this file, each for a figure that missed its bar here (UNMET.md, 'Left out of the "
            "written libraries'): " + "; ".join(f"{c}: " + ", ".join(r.brief() for r in rows)
                                                 for c, rows in left.items()) + ".")


def library(kit, corner, models: list[CellModel], leakage: dict, jobs: int | None = None,
            checks: dict | None = None, power: dict | None = None, view=None, csm_checks=(),
            left: dict | None = None, pincaps: dict | None = None) -> str:
    """The Liberty text of `models`.  csm_checks: the cells whose setup, hold, recovery and
    removal came from their check models (the rest by the transistor bisection); left: cell ->
    its ifstac.leftout rows, the cells left out, named in the header's comment; pincaps: cell ->
    its ifstac.pincap measurements, the pins' capacitances over every state (without them, the
    left-out cells' probe file: each pin's receiver capacitance, `capacitance_range` not written)."""
    from .constraint import GLITCH, PUSHOUT, TOL
    checks, power = checks or {}, power or {}
    csm_checks = [m.cell for m in models if m.cell in set(csm_checks)]
    hdr = kit_header(corner)
    tmpl = delay_template(hdr)
    idx1 = tmpl.get_attr("index_1").floats()
    idx2 = tmpl.get_attr("index_2").floats()
    h = corner.header
    tu, cu, pu = h.time_unit, h.capacitance_unit, h.leakage_power_unit or 1e-12
    lib = Group("library", [f"ifstac_{corner.name}{view.lib_suffix if view else ''}"])
    lib.attrs.append(quoted("comment", "Ifstac: tables from this project's own ngspice runs via current-source "
                                      "models; header units and thresholds read from the kit's "
                                      f"{Path(corner.liberty).name}"
                                      + (f" (the shipped file nearest to this custom corner: {corner.section} from "
                                         f"cornerMOSlv.lib; nom_voltage, nom_temperature, operating_conditions "
                                         f"and voltage_map are the corner's own, {num(corner.voltage)} V, "
                                         f"{num(corner.temperature)} C)" if corner.custom else "")
                                      + (f". Timing checks: setup, hold, recovery and removal of {', '.join(csm_checks)} "
                                         "by bisection on runs of each cell's check model (a current-source "
                                         "model of the cell's transistor groups, ifstac.csm.checkmodel, compared "
                                         "with the transistor bisection at this corner), every other check by "
                                         "bisection on ngspice runs; both" if csm_checks else
                                         ". Timing checks by bisection on ngspice runs")
                                      + f" to {TOL * 1e12:g} ps: setup/recovery/hold are the smallest separation "
                                      f"at which the output still switches as the late (hold) or early "
                                      f"(setup, recovery) edge order says with at most {PUSHOUT:.0%} pushout of its "
                                      f"delay over edges far apart; removal and a latch's hold, where the wanted "
                                      f"output holds, allow a {GLITCH:.0%} VDD glitch; min_pulse_width is the "
                                      f"narrowest pulse meeting the same pushout. internal_power = supply energy "
                                      f"- C*VDD^2 on a rising output (none on a falling one), less the leakage of "
                                      f"the state the event leaves the cell in (its .op), over a window from the "
                                      f"output within 1% of its rail, doubled until a doubling adds at most 1% "
                                      f"or 0.1 fJ. Every arc and power table is "
                                      f"measured in every state it exists in: a group without `when` holds the "
                                      f"greatest over them at each index point; states differing by more than "
                                      f"{STATE_TOL:.0%} also get a `when` group each."
                                      + (" Cell netlists: Magic's extraction of the kit's GDS (devices and "
                                         "coupling capacitors, no resistance), LVS-clean against the schematic "
                                         "(netgen)." if view and view.extracted else "")
                                      + left_comment(left or {})))
    for name in HEADER_ATTRS:
        a = hdr.get_attr(name)
        if a is None:
            if name.startswith(("input_threshold", "output_threshold", "slew_")):
                raise KitError(f"{corner.liberty}: header lacks {name}")
            continue
        if corner.custom and name in ("nom_voltage", "nom_temperature"):
            lib.attrs.append(simple(name, num(corner.voltage if name == "nom_voltage" else corner.temperature)))
        elif a.values is not None:
            lib.attrs.append(complex_(name, *a.values))
        else:
            v = a.value
            lib.attrs.append(simple(name, q(v) if name.endswith("_unit") else v))
    lib.attrs.append(complex_("voltage_map", "VDD", num(corner.voltage)))
    lib.attrs.append(complex_("voltage_map", "VSS", "0"))
    if corner.custom:       # the user's corner: its own operating conditions, nothing of the nearest file's
        lib.groups.append(Group("operating_conditions", [corner.name],
                                [simple("process", "1"), simple("temperature", num(corner.temperature)),
                                 simple("voltage", num(corner.voltage))]))
        lib.attrs.append(simple("default_operating_conditions", corner.name))
    else:
        for oc in hdr.find_groups("operating_conditions"):
            lib.groups.append(Group("operating_conditions", oc.args,
                                    [simple(a.name, a.value) for a in oc.attrs if a.values is None]))
        lib.attrs.append(simple("default_operating_conditions", hdr.get("default_operating_conditions")))
    lib.groups.append(Group("lu_table_template", ["ifstac_delay"],
                            [simple("variable_1", DELAY_TEMPLATE_VARS[0]), simple("variable_2", DELAY_TEMPLATE_VARS[1]),
                             complex_("index_1", row(idx1)), complex_("index_2", row(idx2))]))
    cidx = find_template(hdr, CONSTRAINT_VARS)
    midx = find_template(hdr, MPW_VARS)
    lib.groups.append(Group("lu_table_template", ["ifstac_constraint"],
                            [simple("variable_1", CONSTRAINT_VARS[0]), simple("variable_2", CONSTRAINT_VARS[1]),
                             complex_("index_1", row(cidx.get_attr("index_1").floats())),
                             complex_("index_2", row(cidx.get_attr("index_2").floats()))]))
    lib.groups.append(Group("lu_table_template", ["ifstac_mpw"],
                            [simple("variable_1", MPW_VARS[0]),
                             complex_("index_1", row(midx.get_attr("index_1").floats()))]))
    pw = next((t for tabs in power.values() for t in tabs), None)
    if pw is not None:
        lib.groups.append(Group("power_lut_template", ["ifstac_power"],
                                [simple("variable_1", POWER_VARS[0]), simple("variable_2", POWER_VARS[1]),
                                 complex_("index_1", row([x / tu for x in pw.slews])),
                                 complex_("index_2", row([x / cu for x in pw.loads]))]))
    # delay and transition tables of every arc in every state group, in one pool
    arcs = [(m, a) for m in models for a in m.arcs + m.state_arcs]
    pts = table_points([(a, m.thresholds, s * tu, c * cu) for m, a in arcs for s in idx1 for c in idx2],
                       jobs or cores())
    n = len(idx1) * len(idx2)
    tables = {}
    for k, (_, a) in enumerate(arcs):
        p = pts[k * n:(k + 1) * n]
        tables[id(a)] = (np.array([x[0] for x in p]).reshape(len(idx1), len(idx2)) / tu,
                         np.array([x[1] for x in p]).reshape(len(idx1), len(idx2)) / tu)
    for m in models:
        lib.groups.append(cell_group(kit, corner, m, leakage.get(m.cell), tables, idx1, idx2, cu, pu,
                                     checks.get(m.cell, []), power.get(m.cell, []), tu,
                                     (pincaps or {}).get(m.cell)))
    return write(lib) + "\n"


def _table(kind: str, values: np.ndarray, idx1, idx2) -> Group:
    return Group(kind, ["ifstac_delay"], [complex_("index_1", row(idx1)), complex_("index_2", row(idx2)),
                                          complex_("values", *[row(r) for r in values])])


def when_terms(cond: dict) -> tuple[str, str]:
    """A check's sensitising side inputs as Liberty `when` and SDF `sdf_cond` (the same condition)."""
    ks = sorted(cond)
    when = "&".join(k if cond[k] else "!" + k for k in ks)
    sdf = " && ".join(f"{k} == 1'b{cond[k]}" for k in ks)
    return when, sdf


def check_groups(pin: str, tabs, tu: float) -> list[Group]:
    """timing groups of the checks whose constrained pin is `pin`."""
    out = []
    keys = sorted({(t.check.related, t.check.timing_type) for t in tabs if t.check.pin == pin})
    for rel, tt in keys:
        mine = sorted([t for t in tabs if t.check.pin == pin and (t.check.related, t.check.timing_type) == (rel, tt)],
                      key=lambda t: t.check.pin_edge != "rise")
        tg = Group("timing", [], [quoted("related_pin", rel), simple("timing_type", tt)])
        if tt != "min_pulse_width":
            conds = [t.check.when for t in mine]
            common = {k: v for k, v in conds[0].items() if all(c.get(k) == v for c in conds)}
            if common:
                w, sc = when_terms(common)
                tg.attrs += [quoted("when", w), quoted("sdf_cond", sc)]
        for t in mine:
            kind = "rise_constraint" if t.check.pin_edge == "rise" else "fall_constraint"
            if tt == "min_pulse_width":
                tg.groups.append(Group(kind, ["ifstac_mpw"], [complex_("index_1", row([x / tu for x in t.idx_pin])),
                                                              complex_("values", row(t.values[:, 0] / tu))]))
            else:
                tg.groups.append(Group(kind, ["ifstac_constraint"], [
                    complex_("index_1", row([x / tu for x in t.idx_pin])),
                    complex_("index_2", row([x / tu for x in t.idx_rel])),
                    complex_("values", *[row(r) for r in t.values / tu])]))
        out.append(tg)
    return out


def power_groups(output: str, tabs, eu: float) -> list[Group]:
    """The internal_power groups of an output: per related pin, the default group (each entry the
    greatest over every state of the arc, ifstac.power) and one group per `when` of an edge whose
    states differ."""
    out = []
    mine = [t for t in tabs if t.output == output]
    for pin in sorted({t.pin for t in mine}):
        conds = sorted({t.when for t in mine if t.pin == pin})
        for when in conds:
            g = Group("internal_power", [], [quoted("related_pin", pin)] + ([quoted("when", when)] if when else []))
            for t in sorted([t for t in mine if t.pin == pin and t.when == when], key=lambda t: t.edge != "rise"):
                g.groups.append(Group("rise_power" if t.edge == "rise" else "fall_power", ["ifstac_power"],
                                      [complex_("values", *[row(r) for r in t.values / eu])]))
            out.append(g)
    return out


def cell_group(kit, corner, m: CellModel, leak, tables, idx1, idx2, cu, pu, checks=(), power=(), tu=1e-9,
               pincaps=None) -> Group:
    logic = read_cell_logic(kit.cell_verilog, kit.udp_verilog, m.cell)
    cell = load_cell(kit, m.cell)
    g = Group("cell", [m.cell])
    g.attrs.append(simple("area", lef_area(kit, m.cell)))
    st = storage(logic)
    gate = "GCLK" in logic.outputs
    if gate:
        g.attrs.append(quoted("clock_gating_integrated_cell", "latch_posedge_precontrol"))
    if leak:                  # the cell's stable states (ifstac.leakage)
        g.attrs.append(simple("cell_leakage_power", float(np.mean([s.leakage for s in leak])) / pu))
        for s in leak:
            g.groups.append(Group("leakage_power", [], [simple("value", s.leakage / pu), quoted("when", s.when)]))
    for p in (cell.power, cell.ground):
        g.groups.append(Group("pg_pin", [p], [simple("voltage_name", p),
                                              simple("pg_type", "primary_power" if p == cell.power else "primary_ground")]))
    regs = {}
    if st:
        regs = {st["reg"]: "IQ"}
        if st["kind"] == "ff":
            ff = Group("ff", ["IQ", "IQN"], [quoted("next_state", st["data"]), quoted("clocked_on", st["clock"])])
            for key in ("clear", "preset"):
                if st[key]:
                    ff.attrs.append(quoted(key, st[key]))
            if st["clear"] and st["preset"]:
                both = {p: 1 for p in logic.inputs}
                for p in logic.inputs:
                    if cell.role(p) in ("reset", "set"):
                        both[p] = 0
                val = logic.settle(both, {st["reg"]: 0})[st["reg"]]
                ff.attrs += [simple("clear_preset_var1", "H" if val else "L"),
                             simple("clear_preset_var2", "L" if val else "H")]
            g.groups.append(ff)
            scan = {p: cell.role(p) for p in logic.inputs if cell.role(p) in ("scan_enable", "scan_data")}
            if scan:
                g.groups.append(test_cell(logic, cell, ff, scan))
        elif not gate:
            lt = Group("latch", ["IQ", "IQN"], [quoted("enable", st["clock"]), quoted("data_in", st["data"])])
            if st["clear"]:
                lt.attrs.append(quoted("clear", st["clear"]))
            g.groups.append(lt)
        else:
            ins = list(logic.inputs)
            rows = []
            for bits in itertools.product((0, 1), repeat=len(ins)):
                vec = dict(zip(ins, bits))
                env = logic.evaluate(vec, {st["reg"]: 0})
                inst = next(i for i in logic.instances if i.out == st["reg"])
                udp = logic.udps[inst.kind]
                ports = dict(zip(udp.inputs, inst.ins))
                en, d = env[ports["clk"]], env[ports["d"]]
                rows.append(" ".join("H" if b else "L" for b in bits) + " : - : " + (("H" if d else "L") if en else "N"))
            regs = {st["reg"]: "int_GATE"}
            g.groups.append(Group("statetable", [q(" ".join(ins)), q("int_GATE")],
                                  [simple("table", q(", ".join(rows)))]))
            g.groups.append(Group("pin", ["int_GATE"], [simple("direction", "internal"),
                                                         simple("internal_node", q("int_GATE"))]))
    for p in logic.inputs:
        pg = Group("pin", [p], [simple("direction", "input"),
                                simple("related_power_pin", cell.power), simple("related_ground_pin", cell.ground)])
        if pincaps is not None:          # every state's charge (ifstac.pincap)
            lc = liberty_caps(pincaps, p)
            pg.attrs += [simple("capacitance", lc["capacitance"] / cu),
                         simple("rise_capacitance", lc["rise"] / cu),
                         complex_("rise_capacitance_range", *(num(x / cu) for x in lc["rise_range"])),
                         simple("fall_capacitance", lc["fall"] / cu),
                         complex_("fall_capacitance_range", *(num(x / cu) for x in lc["fall_range"]))]
        else:
            recs = [r for r in m.receivers if r.pin == p]
            pg.attrs += [simple("capacitance", max(r.cap for r in recs) / cu),
                         simple("rise_capacitance", max(r.cap for r in recs if r.edge == "rise") / cu),
                         simple("fall_capacitance", max(r.cap for r in recs if r.edge == "fall") / cu)]
        if cell.role(p) in ("clock", "gate"):
            pg.attrs.append(simple("clock", "true"))
        pg.groups += check_groups(p, checks, tu)
        if gate:
            tag = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin",
                   "scan_enable": "clock_gate_test_pin"}.get(cell.role(p))
            if tag:
                pg.attrs.append(simple(tag, "true"))
        g.groups.append(pg)
    for o in logic.outputs:
        fn = liberty_expr(logic, o, regs)
        fn = "IQN" if fn == "!IQ" else fn
        og = Group("pin", [o], [simple("direction", "output"), simple("related_power_pin", cell.power),
                                simple("related_ground_pin", cell.ground)])
        if gate:
            og.attrs += [quoted("state_function", fn), simple("clock_gate_out_pin", "true")]
        else:
            og.attrs.append(quoted("function", fn))
        arcs = [a for a in m.arcs if a.output == o]
        for key in sorted({(a.pin, a.timing_type) for a in arcs}):
            grp = [a for a in arcs if (a.pin, a.timing_type) == key]
            # over every state group: a non-unate arc (mux2 S -> X) has groups from both input
            # edges, so STA times all four edge pairs from its default group
            sense = _sense([g for a in grp for g in m.groups(a.pin, a.output, a.edge)])
            og.groups += timing_groups(m, grp, key, sense, tables, idx1, idx2)
        og.groups += power_groups(o, power, cu * corner.header.voltage_unit ** 2)   # Liberty energy: C x V^2 units
        g.groups.append(og)
    return g


def timing_groups(m: CellModel, arcs, key, sense: str, tables, idx1, idx2) -> list[Group]:
    """The timing groups of one (related pin, timing_type) of an output: the default group, whose
    every entry is the greatest over the arc's state groups (ifstac.csm.states) at that index
    point, then, where an output edge's state groups differ and carry conditions, one group per
    `when`: the tables of each edge built in that condition's states, its timing_sense from the
    input edges they switch from (sg13g2_mux2_1 S -> X: `!A0&A1` positive_unate, `A0&!A1`
    negative_unate, beside the non_unate default)."""
    def edge_tables(edge, d, s) -> list[Group]:
        return [_table("cell_rise" if edge == "rise" else "cell_fall", d, idx1, idx2),
                _table("rise_transition" if edge == "rise" else "fall_transition", s, idx1, idx2)]
    head = lambda sense: [quoted("related_pin", key[0]), simple("timing_sense", sense), simple("timing_type", key[1])]
    tg = Group("timing", [], head(sense))
    conds: dict[str, list] = {}
    for a in sorted(arcs, key=lambda a: a.edge != "rise"):
        groups = m.groups(a.pin, a.output, a.edge)
        tg.groups += edge_tables(a.edge, greatest([tables[id(g)][0] for g in groups]),
                                 greatest([tables[id(g)][1] for g in groups]))
        for g in m.conditional(a.pin, a.output, a.edge):
            conds.setdefault(g.when, []).append(g)
    out = [tg]
    for when, gs in conds.items():
        out.append(Group("timing", [], head(_sense(gs)) + [quoted("when", when), quoted("sdf_cond", gs[0].sdf_cond)],
                         [t for g in gs for t in edge_tables(g.edge, *tables[id(g)])]))
    return out


def test_cell(logic, cell, ff: Group, scan: dict) -> Group:
    """The scan flop's test_cell: its non-scan behaviour (scan enable tied off) and the
    scan pins' signal types."""
    sce = next(p for p, r in scan.items() if r == "scan_enable")
    st = storage(logic, consts={sce: 0})
    tff = Group("ff", ["IQ", "IQN"], [quoted("next_state", st["data"])] +
                [a for a in ff.attrs if a.name != "next_state"])
    tc = Group("test_cell", [])
    for p in logic.inputs:
        pg = Group("pin", [p], [simple("direction", "input")])
        if p in scan:
            pg.attrs.append(simple("signal_type", "test_scan_enable" if scan[p] == "scan_enable" else "test_scan_in"))
        tc.groups.append(pg)
    tc.groups.append(tff)
    for o in logic.outputs:
        fn = liberty_expr(logic, o, {st["reg"]: "IQ"})
        neg = fn == "!IQ"
        tc.groups.append(Group("pin", [o], [simple("direction", "output"), quoted("function", "IQN" if neg else fn),
                                            simple("signal_type", "test_scan_out_inverted" if neg else "test_scan_out")]))
    return tc


def write_library(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
