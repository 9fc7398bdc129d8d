"""`ifstac validate`: the CSM against direct transistor-level ngspice of the kit netlist.

For every arc of the cells, every waveform of ifstac.cases (mirrored for a
falling related pin) and two loads per waveform (capacitors from 1 fF to
100 fF and pi sections, taken in turn), the same case is run twice: as a
direct ngspice transient of the kit's cell netlist (2 ps step; less at fast corners) and through
the CSM integrator.  The error of each, in delay and in output slew, is
(CSM - SPICE) / SPICE; the bar binds every point.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cases import family_waves
from .csm.build import build_cells
from .csm.direct import Load, arc_events, direct_deck, moves_pin, settled_deck
from .csm.model import CellModel, load
from .errors import MeasureError
from .measure import arc_timing
from .sim import Runner, cores, read_wrdata
from .worst import open_bench

CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
         "sg13g2_slgcp_1"]
LOADS = [Load(1e-15), Load(4e-15, 300.0, 12e-15), Load(5e-15), Load(10e-15, 1e3, 30e-15), Load(20e-15),
         Load(2e-15, 100.0, 40e-15), Load(50e-15), Load(100e-15)]
BAR = 0.05


@dataclass
class Point:
    cell: str
    arc: str            # PIN:OUTPUT:edge
    family: str
    wave: str
    load: str
    spice_delay: float
    spice_slew: float
    csm_delay: float | None
    csm_slew: float | None
    state: str = ""     # the state the direct run started in (ifstac.worst.Bench.state_label); "" the arc's own
    history: str = ""   # "" the model's own walk into the state; "settled": every node at the state's DC solution

    @property
    def delay_err(self) -> float:
        """inf where the model made no output edge; NaN where either value is not a number."""
        return np.inf if self.csm_delay is None else (self.csm_delay - self.spice_delay) / self.spice_delay

    @property
    def slew_err(self) -> float:
        return np.inf if self.csm_slew is None else (self.csm_slew - self.spice_slew) / self.spice_slew


def csm_points(jobs: list, threads: int | None = None) -> list[tuple]:
    """(delay, slew) of each (arc, thresholds, t, v, load) by the batch CSM integrator; (None,
    None) where the model's output makes no edge (an error by value, reported as such).  An
    integration that fails is an error naming the cell and arc."""
    from .dcalc.batch import Case, timings
    got = timings([(Case(arc, t, v, ld), thr) for arc, thr, t, v, ld in jobs], threads, errors="none")
    return [(None, None) if tm is None else (tm.delay, tm.slew) for tm in got]


def arc_cases(model: CellModel, vdd: float, per_family: int, loads_per_wave: int):
    """(arc model, family, wave name, t, v, load, state) of every case of the cell: each arc x each
    waveform (mirrored for a falling related pin) x loads_per_wave loads taken from LOADS in turn.
    state: the label of the state the direct run starts in, the states the arc's model stands for
    (its group, ifstac.csm.states) in turn, its own first: `calc` gives that model's answer in each
    of them, so each is checked ("" where the model names none)."""
    waves = family_waves(vdd, per_family, model.corner.get("tscale", 1.0))
    k = 0
    for am in model.arcs:
        sts = list(am.states) or [""]
        j = 0
        for fam, wname, t, v in waves:
            if am.pin_edge == "fall":
                v = vdd - v
            for _ in range(loads_per_wave):
                ld = LOADS[k % len(LOADS)]
                k += 1
                yield am, fam, wname, t, v, ld, sts[j % len(sts)]
                j += 1


def case_arc(bench, states, arc, label: str):
    """The arc started in the state labelled `label` (ifstac.worst.Bench.state_label; "" or its own
    state: the arc itself)."""
    if not label or label == bench.state_label(arc.state):
        return arc
    from .csm.states import in_state
    st = {bench.state_label(s): s for s in states}.get(label)
    if st is None:
        raise MeasureError(f"{bench.cell.name} {arc.name}: the model stands for state {label}, "
                           "which is not a stable state of the cell")
    return in_state(bench, arc, st)


def case_tag(cell: str, corner, am, wname: str, ld: Load, state: str = "") -> str:
    own = not am.states or state in ("", am.states[0])
    return f"{cell}_{corner.name}_{am.pin}-{am.output}-{am.edge}_{wname}_{ld.label()}" + ("" if own else f"_in{state}")


def spice_timing(res, am, corner, t_edge: float):
    """Delay and slew of a direct deck's output; an output that does not switch is an error naming the deck."""
    w = read_wrdata(res.wave)
    tm = arc_timing(w["time"], w[f"v({am.pin.lower()})"], w[f"v({am.output.lower()})"], am.vdd,
                    load_thresholds(corner), am.pin_edge == "rise", am.edge == "rise", t_edge - 1e-12)
    if tm is None:
        raise MeasureError(f"{res.deck}: the kit netlist's {am.output} did not {am.edge}")
    return tm


def validate(kit, corner, cells: list[str], runner: Runner, build: Path, per_family: int = 8, loads_per_wave: int = 2, jobs: int | None = None, view=None,
             only: set | None = None) -> list[Point]:
    """view: ifstac.views.View; the CSM and the direct runs both use its netlists.
    only: the (cell, 'PIN:OUTPUT:edge') arcs to check (default every arc of the cells).
    Where the model's walk into the state moves the related pin (its own edge a few ns
    before: ifstac.csm.direct.moves_pin), each case is also run from the state settled (the pin
    and the cell stood still: `direct_deck(nodeset=...)`, seeded by the own run's node voltages
    before the edge): one more point, judged as the others, against the same CSM answer (a model
    has one answer whatever the pin did before)."""
    points: list[Point] = []
    csm_jobs, meta, decks, later = [], [], [], []
    from .kit import reference_step
    step = reference_step(kit, corner)
    for name in cells:
        (path,) = build_cells(kit, corner, [name], runner, build, view=view)
        model = load(path)
        bench = open_bench(kit, corner, name, view)
        states, parent = bench.explore()
        from .csm.arcs import find_arcs
        arcs = {a.name: a for a in find_arcs(bench, states)}
        for am, fam, wname, t, v, ld, st in arc_cases(model, bench.vdd, per_family, loads_per_wave):
            if only is not None and (name, f"{am.pin}:{am.output}:{am.edge}") not in only:
                continue
            arc = case_arc(bench, states, arcs[f"{am.pin}:{am.output}:{am.edge}"], st)
            tag = "val_" + case_tag(bench.cell.deck_name, corner, am, wname, ld, st)
            walk = arc_events(bench, parent, arc)
            settle = moves_pin(bench, parent, arc, walk)
            deck, t_edge = direct_deck(bench, parent, arc, t, v, {arc.output: ld}, tag,
                                       list(bench.cell.internal_nets) if settle else [], step=step, walk=walk)
            decks.append(deck)
            meta.append((name, am, fam, wname, ld, t_edge, st, "", len(csm_jobs)))
            if settle:      # its own run's index, what the settled deck is made of, and its meta
                later.append((len(decks) - 1, (bench, parent, arc, t, v, {arc.output: ld}, tag), meta[-1]))
            csm_jobs.append((am, model.thresholds, t + t_edge, v, ld))
    results = runner.run_all(decks, desc="direct ngspice")
    # the same cases from the settled state: seeded by each own run's node voltages before its edge
    for k, args, m in later:
        deck, te = settled_deck(*args, read_wrdata(results[k].wave), m[5], step=step)
        decks.append(deck)
        meta.append(m[:5] + (te, m[6], "settled", m[8]))
    results += runner.run_all(decks[len(results):], desc="direct ngspice, settled")
    csm = csm_points(csm_jobs, jobs or cores())
    for (name, am, fam, wname, ld, t_edge, st, label, k), res in zip(meta, results):
        tm = spice_timing(res, am, corner, t_edge)
        cd, cs = csm[k]
        points.append(Point(name, f"{am.pin}:{am.output}:{am.edge}", fam, wname, ld.label(), tm.delay, tm.slew,
                            cd, cs, st if am.states and st != am.states[0] else "", label))
    return points


def history_lines(points: list[Point]) -> list[str]:
    """The worst |error| of each arc by the pin's history (the model's own walk, or settled): the
    table under the families' in the report."""
    by: dict = {}
    for p in points:
        by.setdefault((f"{p.cell} {p.arc}", p.history), []).append(p)
    if not any(h for _, h in by):
        return []
    out = ["", "By the related pin's history (own: the model's walk, the pin's own edge before; settled: "
           "the state's DC solution, the pin and the cell stood still):", "",
           "| arc | history | n | delay worst | slew worst |", "|---|---|---|---|---|"]
    for (arc, h), ps in sorted(by.items()):
        out.append(f"| {arc} | {h or 'own'} | {len(ps)} | {pct(_stats([p.delay_err for p in ps])[2])} | "
                   f"{pct(_stats([p.slew_err for p in ps])[2])} |")
    return out


def load_thresholds(corner) -> dict:
    return corner.header.thresholds()


def summarise(points: list[Point]) -> dict:
    """arc -> family -> stats of |error| (fractions)."""
    out = {}
    for p in points:
        out.setdefault(f"{p.cell} {p.arc}", {}).setdefault(p.family, []).append(p)
    stats = {}
    for arc, fams in out.items():
        stats[arc] = {}
        for fam, ps in sorted(fams.items()):
            stats[arc][fam] = {"n": len(ps), "no_edge": sum(1 for p in ps if p.csm_delay is None),
                               "delay": _stats([p.delay_err for p in ps]), "slew": _stats([p.slew_err for p in ps])}
    return stats


def _stats(errs) -> tuple[float, float, float]:
    """median, 95th percentile and worst of |error|; a case where the model made no output
    edge has an infinite error, which makes the worst infinite ('no edge'), and one not measured
    NaN, which makes it NaN ('not measured')."""
    from .leftout import worst_abs
    e = np.abs(np.asarray(errs, float))
    fin = e[np.isfinite(e)]
    if not len(fin):
        return np.inf, np.inf, worst_abs(e)
    return float(np.median(fin)), float(np.percentile(fin, 95)), worst_abs(e)


def pct(x: float) -> str:
    return "not measured" if np.isnan(x) else "no edge" if not np.isfinite(x) else f"{x:.2%}"


def _arc_worst(points: list[Point]) -> dict:
    """(cell, arc) -> worst |error| over delay and slew at every case (ifstac.leftout.worst_abs):
    inf where the model made no output edge, NaN where a delay or slew, the CSM's or ngspice's,
    was not measured at some case, whatever the order of the cases."""
    from .leftout import worst_abs
    errs: dict = {}
    for p in points:
        errs.setdefault((p.cell, p.arc), []).extend((p.delay_err, p.slew_err))
    return {k: worst_abs(v) for k, v in sorted(errs.items())}


def failures(points: list[Point], bar: float = BAR) -> dict[str, float]:
    """arc -> worst |error| over delay and slew, for arcs not within the bar (infinite where the
    model made no output edge at some point, NaN where a value was not measured: see caught(),
    no_edge() and not_measured())."""
    return {f"{c} {a}": v for (c, a), v in _arc_worst(points).items() if not v <= bar}


def arc_items(points: list[Point]) -> list:
    """ifstac.leftout items of the 'validate' figure: each arc's worst |error| over delay and
    slew at every case (inf where the model made no output edge, NaN where a value was not
    measured: both miss)."""
    from .leftout import Item
    return [Item(c, a, e) for (c, a), e in _arc_worst(points).items()]


def caught(points: list[Point], bar: float = BAR) -> dict[str, float]:
    """arc -> worst FINITE |error| over delay and slew, for arcs where it is above the bar:
    an arc caught by value.  Points where the model made no edge do not count here."""
    worst = {}
    for p in points:
        for e in (abs(p.delay_err), abs(p.slew_err)):
            if np.isfinite(e):
                key = f"{p.cell} {p.arc}"
                worst[key] = max(worst.get(key, 0.0), e)
    return {k: v for k, v in sorted(worst.items()) if v > bar}


def no_edge(points: list[Point]) -> list[str]:
    """Arcs where the model made no output edge at some point: an outcome of its own."""
    return sorted({f"{p.cell} {p.arc}" for p in points if p.csm_delay is None})


def not_measured(points: list[Point]) -> list[str]:
    """Arcs where a delay or slew, the CSM's or ngspice's, is not a number at some point."""
    return sorted({f"{p.cell} {p.arc}" for p in points
                   if p.csm_delay is not None and np.isnan([p.delay_err, p.slew_err]).any()})


def report_md(points: list[Point], corner, cells: list[str], seconds: float, runs: int, figures: list[str],
              per_family: int, loads_per_wave: int, hits: int = 0, title: str = "CSM validation",
              subject: str = "CSM (`ifstac calc`)", command: str | None = None, extra: list[str] = (),
              view=None, step: float = 2e-12) -> str:
    """The markdown report; `title`, `subject`, `command` and `extra` (lines after the table) let another
    flow against the same direct runs (the ngspice playback) use the same format."""
    stats = summarise(points)
    fails = failures(points)
    d_all = np.abs([p.delay_err for p in points])
    s_all = np.abs([p.slew_err for p in points])
    ext = view is not None and view.extracted
    what = ("the extracted netlist (Magic, LVS-clean; the CSM built from the same netlist)" if ext
            else "the kit netlist")
    lines = [f"# {title} at {corner.name}" + (", extracted view" if ext else ""), "",
             f"{subject} against direct transistor-level ngspice of {what} ({step * 1e12:g} ps print step), "
             f"{len(points)} cases: {len(stats)} arcs of {len(cells)} cells x {per_family} waveforms in each of 4 "
             f"families x {loads_per_wave} loads (1 fF to 100 fF and pi sections, in turn). Errors are "
             f"(CSM - SPICE) / SPICE; the bar is {BAR:.0%} on every point, for delay and for output slew. "
             f"Corner {corner.name}: {corner.section}, {corner.voltage:g} V, {corner.temperature:g} C.", "",
             f"**Result: {'PASS' if not fails else 'FAIL'}.** Worst delay error {pct(np.max(d_all))}, worst slew "
             f"error {pct(np.max(s_all))}; median {pct(np.median(d_all))} / {pct(np.median(s_all))}. "
             f"This run: {runs} ngspice runs and {hits} decks reused from the cache, {seconds / 60:.1f} min.", "",
             "Families (never seen by the build, which trains on three plain ramps): `tail` fast rise to 40-85% "
             "then an exponential tail of 100 ps-1 ns; `rc` a step through 1-3 RC sections of 30-500 ps; "
             "`plateau` a stop at 30-70% of VDD for 50-300 ps; `ramp` 20 ps-2.5 ns (20-80%) as a control. "
             "An arc's cases start in the states its model stands for (its state group) in turn, its own "
             f"first: {sum(1 for p in points if p.state)} of the {len(points)} cases in another state of the "
             "group than the model's own. The direct runs enter the state with the related pin's own "
             "previous edge last, 1.5 ns before the edge (3 ns where that edge switched an output), where the "
             "cell has one (`ifstac.csm.direct.arc_events`: the model's own walk), and each such case is run "
             "once more from the state settled (every node at the state's DC solution, `.nodeset` from the own "
             "run's voltages: the pin and the cell stood still), against the same CSM answer: "
             f"{sum(1 for p in points if p.history)} of the {len(points)} cases.", "",
             "| arc | family | n | delay median | delay p95 | delay worst | slew median | slew p95 | slew worst |",
             "|---|---|---|---|---|---|---|---|---|"]
    for arc, fams in stats.items():
        for fam, st in fams.items():
            d, s = st["delay"], st["slew"]
            lines.append(f"| {arc} | {fam} | {st['n']} | {pct(d[0])} | {pct(d[1])} | {pct(d[2])} | "
                         f"{pct(s[0])} | {pct(s[1])} | {pct(s[2])} |")
    lines += history_lines(points)
    if fails:
        lines += ["", "Arcs above the bar: " + ", ".join(f"{k} ({pct(v)})" for k, v in fails.items())]
    lines += list(extra)
    if figures:
        lines += ["", "Histograms of the signed errors per arc:", ""] + [f"![{Path(f).stem}]({f})" for f in figures]
    lines += ["", f"Generated by `{command or f'ifstac validate --corner {corner.spec}'}"
              + (" --view extracted" if ext and not command else "")
              + (f" --cells {','.join(cells)} --per-family {per_family} --loads {loads_per_wave}" if not command else "")
              + "`."]
    return "\n".join(lines) + "\n"
