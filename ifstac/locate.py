"""Where a validation error arises: the worst case of each arc above the bar, run again with
the arc's chain nodes recorded, against the CSM's own node waveforms.

For every node of the chain and the output, the threshold crossing and the transition between
the slew thresholds (the Liberty header's) of direct ngspice and of the CSM are compared.  A node is off when its crossing is off by more
than 1% of the arc's delay, or its transition by more than the bar; the earliest node from
which every node to the output is off is where the model departs from the transistors: a stage whose input matches SPICE but whose own waveform does not
is the stage to blame (its current table, or the C(V) and Miller capacitances fitted to it).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .validate import BAR, Point, arc_cases, case_arc, load_thresholds

CROSS_TOL = 0.01         # of the arc's delay, for a node's threshold crossing


@dataclass
class NodeCompare:
    node: str
    t50: tuple[float, float]          # SPICE, CSM (s): threshold crossing after the input's
    tr: tuple[float, float]           # transition between the slew thresholds, SPICE, CSM (s)


@dataclass
class Located:
    point: Point
    nodes: list[NodeCompare]
    fit_rms: dict
    deck: str
    caps: dict                        # node -> (C(V) at the knots, Miller capacitances), in F

    def off(self, n: NodeCompare) -> bool:
        return bool(abs(n.t50[1] - n.t50[0]) > CROSS_TOL * abs(self.point.spice_delay)
                    or abs(n.tr[1] - n.tr[0]) > BAR * n.tr[0] or not np.all(np.isfinite(n.t50 + n.tr)))

    def culprit(self) -> str | None:
        """The earliest node from which every node to the output is off: an error that an
        earlier stage made and a later one absorbed does not reach the output."""
        c = None
        for i, n in enumerate(reversed(self.nodes)):
            # the output is off by construction (the validation put the arc above the bar; this
            # rerun measures it again and may land a hair under it)
            if i > 0 and not self.off(n):
                break
            c = n.node
        return c


def _measure(t, v, vin_t, vin, vdd, thr, in_rise, after):
    """(crossing after the input's, transition) of one node, by `ifstac.measure.arc_timing` (the
    validation's own measure, Liberty thresholds, last crossings); NaN where the node does not cross."""
    from .measure import arc_timing
    m = np.asarray(t) >= after
    tm = arc_timing(t, vin, v, vdd, thr, in_rise, bool(v[m][-1] > v[m][0]), after, t_in_series=vin_t)
    return (float("nan"), float("nan")) if tm is None else (tm.delay, tm.slew)


def locate(kit, corner, runner, build: Path, points: list[Point], per_family: int, loads_per_wave: int,
           view=None) -> list[Located]:
    """One Located per arc above the bar (its worst finite case)."""
    from .csm.arcs import find_arcs
    from .csm.build import build_cells
    from .csm.direct import direct_deck, settled_deck
    from .csm.model import load
    from .dcalc.csm import calc
    from .kit import reference_step
    from .sim import read_wrdata
    from .worst import open_bench
    from .leftout import worst_abs
    worst: dict[tuple, Point] = {}
    for p in points:
        e = worst_abs([p.delay_err, p.slew_err])       # a case not measured has no node to compare
        if np.isfinite(e) and e > BAR:
            k = (p.cell, p.arc)
            if k not in worst or e > worst_abs([worst[k].delay_err, worst[k].slew_err]):
                worst[k] = p
    out = []
    for (cell, arcname), p in sorted(worst.items()):
        (path,) = build_cells(kit, corner, [cell], runner, build, view=view)
        model = load(path)
        bench = open_bench(kit, corner, cell, view)
        states, parent = bench.explore()
        arc = {a.name: a for a in find_arcs(bench, states)}[arcname]
        for am, fam, wname, t, v, ld, st in arc_cases(model, bench.vdd, per_family, loads_per_wave):
            if f"{am.pin}:{am.output}:{am.edge}" == arcname and wname == p.wave and ld.label() == p.load:
                break
        else:
            continue
        arc = case_arc(bench, states, arc, st)
        nodes = [s.node for s in am.stages]
        name = f"locate_{cell}_{corner.name}_{am.pin}-{am.output}-{am.edge}_{wname}_{ld.label()}"
        step = reference_step(kit, corner)
        if p.history == "settled":          # the worst case started from the state settled
            own, te = direct_deck(bench, parent, arc, t, v, {arc.output: ld}, name + "_seed",
                                  list(bench.cell.internal_nets), step=step)
            deck, t_edge = settled_deck(bench, parent, arc, t, v, {arc.output: ld}, name,
                                        read_wrdata(runner.run(own).wave), te, nodes, step=step)
        else:
            deck, t_edge = direct_deck(bench, parent, arc, t, v, {arc.output: ld}, name, nodes, step=step)
        w = read_wrdata(runner.run(deck).wave)
        thr = load_thresholds(corner)
        _, res = calc(am, thr, t + t_edge, v, ld)
        rise = am.pin_edge == "rise"
        after = t_edge - 1e-12
        cmp = []
        for n in nodes + [am.output]:
            sv = w[f"v(xdut.{n.lower()})"] if n != am.output else w[f"v({n.lower()})"]
            s = _measure(w["time"], sv, w["time"], w[f"v({am.pin.lower()})"], am.vdd, thr, rise, after)
            c = _measure(res.t, res.nodes[n], res.t, res.v_in, am.vdd, thr, rise, after)
            cmp.append(NodeCompare(n, (s[0], c[0]), (s[1], c[1])))
        caps = {s.node: (list(s.cap), dict(s.miller)) for s in am.stages}
        caps[am.output] = (list(am.out_cap), {f"{am.vint} (at the knots)": list(am.out_miller_v)})
        out.append(Located(p, cmp, dict(am.fit_rms), deck.name, caps))
    return out


def report_lines(located: list[Located]) -> list[str]:
    """Markdown: per arc above the bar, its worst case node by node."""
    if not located:
        return []
    lines = ["", "## Where the error arises", "",
             "The worst case of each arc above the bar, run again with the arc's chain nodes recorded "
             "(`ifstac.locate`). Per node: its threshold crossing after the input's, and its transition between "
             f"the slew thresholds (the Liberty header's, as the validation measures the output), direct "
             f"ngspice against the CSM. A node is off by more than {CROSS_TOL:.0%} of the arc's delay in "
             f"crossing or {BAR:.0%} in transition; the earliest node from which every node to the output is off "
             "is where the model departs; fit residual is the RMS misfit of "
             "that node's capacitance fit on the training runs, relative to its current.", "",
             "| arc | case | node | crossing SPICE | CSM | transition SPICE | CSM | off | fit residual |",
             "|---|---|---|---|---|---|---|---|---|"]
    for loc in located:
        p = loc.point
        for i, n in enumerate(loc.nodes):
            off = (n.tr[1] - n.tr[0]) / n.tr[0] if n.tr[0] else np.nan
            lines.append(f"| {p.cell} {p.arc} | {p.wave} {p.load} | {n.node} | {n.t50[0] * 1e12:.1f} ps | "
                         f"{n.t50[1] * 1e12:.1f} ps | {n.tr[0] * 1e12:.1f} ps | {n.tr[1] * 1e12:.1f} ps | "
                         f"{off:+.1%} | {loc.fit_rms.get(n.node, float('nan')):.3f} |")
    lines.append("")
    for loc in located:
        c = loc.culprit()
        p = loc.point
        i = [n.node for n in loc.nodes].index(c)
        before = (f"the node before it, {loc.nodes[i - 1].node}, is within the tolerances" if i > 0 else
                  "the first node of the chain, driven by the pin itself")
        what = ("the output stage: I(vint, out) and the output's fitted C(V) and Miller capacitance"
                if c == p.arc.split(":")[1] else f"the stage of {c}: its current table and fitted capacitances")
        cap, mil = loc.caps.get(c, ([], {}))
        ff = lambda xs: "/".join(f"{x * 1e15:.2f}" for x in (xs if isinstance(xs, list) else [xs]))
        fitted = (f" Fitted C(V) of {c} at the knots 0..VDD: {ff(cap)} fF; Miller " +
                  ", ".join(f"to {k}: {ff(v)} fF" for k, v in mil.items()) + "." if cap else "")
        lines.append(f"- {p.cell} {p.arc} ({p.wave}, {p.load}): the model departs at {c} ({before}): {what}."
                     + fitted)
    return lines
