"""The CSM played back in ngspice: `ifstac emit --spice` and `ifstac validate --playback`.

`emit --spice` writes each cell's model as subcircuits (ifstac/csm/spice.py).
`validate --playback` runs, for every case of `ifstac validate` (same arcs,
waveform families and loads, ifstac.validate.arc_cases), the arc's
subcircuit in ngspice: the related pin follows the waveform from t = 0, the
other inputs are held at the arc's state, the subcircuit's .ic sets the
previous state, and the output carries the load.  Its delay and slew are
compared with the direct transistor-level deck of validate (the same deck,
so the Runner's cache serves both), and with the Python integrator
(ifstac/dcalc/csm.py) whose ODE the subcircuit implements.

As calc does, a playback whose output has not settled within 2% of its final
rail by the end is run again 4x longer (up to 100 ns).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .cells import load_cell
from .csm.build import build_cells
from .csm.direct import direct_deck
from .csm.model import CellModel, load, model_path
from .csm.spice import file_stem, subckt_name, write_cell
from .decks import render
from .leftout import worst_abs
from .measure import arc_timing
from .sim import Deck, Runner, read_wrdata
from .units import spice
from .validate import Point, arc_cases, case_arc, case_tag, csm_points, load_thresholds, spice_timing
from .worst import open_bench

STEP = 2e-12            # print step and internal step cap (s): calc's LSODA max step
TAIL = 3e-9             # run past the waveform's end (s), as calc
HORIZON = 100e-9        # longest run while the output settles (s), as calc


def emit_spice(kit, corner, cells: list[str], runner: Runner, build: Path, out: Path) -> list[Path]:
    """Build (or reuse) the cells' models and write OUT/<cell>_<corner>.csm.sp with its tables."""
    paths = build_cells(kit, corner, cells, runner, build)
    written = []
    for name, p in zip(cells, paths):
        cell = load_cell(kit, name)
        written.append(write_cell(load(p), cell.ports, cell.ground, out))
    return written


def playback_deck(bench, model: CellModel, am, t, v, ld, name: str, sp: Path, tstop: float,
                  drive_r: float | None = None) -> Deck:
    """The deck of one case: the arc's subcircuit, its pin following (t - t[0], v) (behind drive_r ohms,
    if given: the pin is then charged through the subcircuit's receiver C(V)), the load on its output."""
    vdd = bench.vdd
    t = np.asarray(t, float) - float(t[0])
    stim = []
    for p in bench.logic.inputs:
        if p == am.pin:
            pwl = " ".join(f"{a:.9e} {b:.6g}" for a, b in zip(t, v))
            stim.append(f"V_{p} src_{p} 0 PWL({pwl})\nR_{p} src_{p} {p} {spice(drive_r)}" if drive_r else
                        f"V_{p} {p} 0 PWL({pwl})")
        else:
            stim.append(f"V_{p} {p} 0 {am.state[p] * vdd:g}")
    sub = subckt_name(model.cell, am)
    stem = file_stem(model.cell, model.corner["name"])
    files = {sp.name: sp}
    for f in sorted((sp.parent / stem).glob(f"{sub}.*.tbl")):
        files[f"{stem}/{f.name}"] = f
    common = bench.common()
    step = STEP * am.tscale
    tstop = np.ceil(tstop / step) * step + 10 * step
    vectors = " ".join([f"v({am.pin})", f"v({am.output})"])
    text = render("playback.sp", title=name, model=sp.name, options="", temp=common["temp"], vdd=common["vdd"],
                  stimulus="\n".join(stim), dut_ports=common["dut_ports"], subckt=sub,
                  loads=ld.netlist(am.output), step=spice(step), tstop=spice(tstop), wave="wave.txt",
                  vectors=vectors)
    return Deck(name, text, wave="wave.txt", files=files)


def _settled(res, am) -> bool:
    w = read_wrdata(res.wave)
    target = am.vdd if am.edge == "rise" else 0.0
    return abs(w[f"v({am.output.lower()})"][-1] - target) < 0.02 * am.vdd


def _timing(res, am, thr):
    w = read_wrdata(res.wave)
    tm = arc_timing(w["time"], w[f"v({am.pin.lower()})"], w[f"v({am.output.lower()})"], am.vdd, thr,
                    am.pin_edge == "rise", am.edge == "rise")
    return (None, None) if tm is None else (tm.delay, tm.slew)


def playback(kit, corner, cells: list[str], runner: Runner, build: Path, per_family: int = 8, loads_per_wave: int = 2, jobs: int | None = None,
             with_calc: bool = True) -> tuple[list[Point], dict]:
    """Points (csm_* = the ngspice playback) and, with_calc, {cell arc: worst |playback - calc| / calc}
    over delay and slew."""
    out = Path(build) / "playback" / corner.name
    direct, pb, meta, calc_jobs = [], [], [], []
    for name in cells:
        (sp,) = emit_spice(kit, corner, [name], runner, build, out)
        model = load(model_path(build, name, corner.name))
        bench = open_bench(kit, corner, name)
        states, parent = bench.explore()
        from .csm.arcs import find_arcs
        arcs = {a.name: a for a in find_arcs(bench, states)}
        for am, fam, wname, t, v, ld, st in arc_cases(model, bench.vdd, per_family, loads_per_wave):
            tag = case_tag(name, corner, am, wname, ld, st)
            deck, t_edge = direct_deck(bench, parent, case_arc(bench, states, arcs[f"{am.pin}:{am.output}:{am.edge}"], st),
                                       t, v, {am.output: ld}, "val_" + tag, [], step=2e-12)
            direct.append(deck)
            span = float(t[-1] - t[0]) + TAIL * am.tscale
            pb.append((bench, model, am, t, v, ld, ("pb_" + tag), sp, span))
            meta.append((name, am, fam, wname, ld, t_edge, st))
            calc_jobs.append((am, model.thresholds, t, v, ld))
    thr = load_thresholds(corner)
    results = runner.run_all(direct, desc="direct ngspice")
    pres = [None] * len(pb)
    todo = list(range(len(pb)))
    while todo:                                # longer runs for outputs not yet settled, as calc
        decks = [playback_deck(*pb[i][:7], pb[i][7], pb[i][8]) for i in todo]
        for i, r in zip(todo, runner.run_all(decks, desc="ngspice playback")):
            pres[i] = r
        todo = [i for i in todo if not _settled(pres[i], pb[i][2]) and pb[i][8] < HORIZON * pb[i][2].tscale]
        for i in todo:
            pb[i] = pb[i][:8] + (min(4 * pb[i][8], HORIZON * pb[i][2].tscale),)
    calc = {}
    if with_calc:
        cv = csm_points(calc_jobs, jobs)
    points = []
    for i, ((name, am, fam, wname, ld, t_edge, st), dres, pr) in enumerate(zip(meta, results, pres)):
        tm = spice_timing(dres, am, corner, t_edge)
        d, s = _timing(pr, am, thr)
        p = Point(name, f"{am.pin}:{am.output}:{am.edge}", fam, wname, ld.label(), tm.delay, tm.slew, d, s,
                  st if am.states and st != am.states[0] else "")
        points.append(p)
        if with_calc:
            cd, cs = cv[i]
            key = f"{name} {p.arc}"
            e = np.inf if None in (cd, cs, d, s) else worst_abs([(d - cd) / cd, (s - cs) / cs])
            calc[key] = worst_abs([calc.get(key, 0.0), e])
    return points, calc


def calc_lines(calc: dict) -> list[str]:
    """Report lines: how closely the playback follows the Python integrator, per arc."""
    if not calc:
        return []
    v = np.array(list(calc.values()))
    lines = ["", f"Playback against the Python integrator (`ifstac calc`, the same ODE, LSODA with a 2 ps "
                 f"maximum step) on the same cases: worst |playback - calc| / calc over delay and slew "
                 f"{_p(np.max(v))} (median over arcs {_p(np.median(v))}).", "",
             "| arc | worst playback vs calc |", "|---|---|"]
    lines += [f"| {k} | {_p(x)} |" for k, x in calc.items()]
    return lines


def _p(x: float) -> str:
    return "no edge" if not np.isfinite(x) else f"{x:.3%}"



def report_kw(args, corner, calc: dict) -> dict:
    """The validate report's wording for the playback, the command that made it, and a one-line summary."""
    cmd = ["ifstac validate --playback", f"--corner {corner.spec}"]
    if args.cells:
        cmd.append(f"--cells {args.cells}")
    cmd += [f"--per-family {args.per_family}", f"--loads {args.loads}"]
    if args.jobs:
        cmd.append(f"--jobs {args.jobs}")
    if args.report:
        cmd.append(f"--report {args.report}")
    v = np.array(list(calc.values())) if calc else np.array([np.nan])
    return {"title": "CSM playback in ngspice: validation",
            "subject": "Each arc's CSM played back in ngspice (the subcircuits of `ifstac emit --spice`: XSPICE "
                       "table sources, charge-form C(V), Miller elements; 2 ps step)",
            "command": " ".join(cmd), "extra": calc_lines(calc),
            "summary": f"  playback vs calc (same ODE): worst {_p(np.max(v))} over delay and slew, "
                       f"median over arcs {_p(np.median(v))}"}
