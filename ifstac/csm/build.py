"""`ifstac build`: the CSMs of whole cells, every arc, with receivers; one model file each.

The decks of all arcs of all cells are run together, phase by phase, in one
pool: first the state runs, then the tables and training runs, then the
receivers.  A model file is rewritten only when what it was built from
changed (cell netlist, corner, Liberty header thresholds, model code version).
"""
from __future__ import annotations

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import MeasureError
from ..sim import Runner, read_wrdata
from ..worst import Bench, open_bench
from . import extract, states as arc_st
from .arcs import find_arcs
from .direct import direct_deck, ramp
from .model import FORMAT_VERSION, CellModel, Receiver, load, model_path, save

BUILD_VERSION = 16         # bump when the build's method changes: models are rebuilt
RECEIVER_SLEW = 100e-12
RECEIVER_BINS = 24


@dataclass
class _PinProbe:
    """Looks like an Arc to direct_deck: a pin and the state it starts from."""
    pin: str
    state: object


def model_key(bench: Bench, cell_text: str) -> str:
    h = bench.corner.header
    src = {"cell": cell_text, "corner": [bench.corner.name, bench.corner.section, bench.corner.voltage,
                                         bench.corner.temperature],
           "thr": h.thresholds(),
           "version": [FORMAT_VERSION, BUILD_VERSION],
           "grid": [extract.N2, extract.N3, extract.MARGIN, extract.CAP_KNOTS, list(extract.TRAIN_SLEWS),
                    list(extract.TRAIN_LOADS)],
           "states": [arc_st.STATE_TOL, arc_st.STATE_FLOOR, arc_st.screen_points(bench.corner)]}
    return hashlib.sha256(json.dumps(src, sort_keys=True).encode()).hexdigest()[:16]


def receiver_probes(bench: Bench, states) -> list[tuple[str, str, object]]:
    """(pin, edge, state) for every input: for each stored value, the quietest stable state
    from which the pin can rise (and fall)."""
    L = bench.logic
    out = []
    for p in L.inputs:
        for edge, start in (("rise", 0), ("fall", 1)):
            best = {}
            for a in states:
                if bench.vec(a)[p] != start:
                    continue
                score = sum(1 for q in L.inputs if q != p and bench.cell.role(q) in ("reset", "set")
                            and bench.vec(a)[q] == 0) + sum(1 for q in L.inputs if bench.cell.role(q) == "scan_enable"
                                                            and bench.vec(a)[q] == 1)
                k = a.regs
                if k not in best or (score, a.inputs) < best[k][0]:
                    best[k] = ((score, a.inputs), a)
            out += [(p, edge, a) for _, a in best.values()]
    return out


def receiver_from(bench: Bench, pin: str, edge: str, state, res, t_edge: float) -> Receiver:
    w = read_wrdata(res.wave)
    t, v, i = w["time"], w[f"v({pin.lower()})"], w[f"i(v_{pin.lower()})"]
    vdd = bench.vdd
    h = bench.corner.header
    full = RECEIVER_SLEW * bench.ts * h.slew_derate / (h.slew_upper_rise - h.slew_lower_rise)
    m = (t > t_edge) & (t < t_edge + full)
    dvdt = (vdd if edge == "rise" else -vdd) / full
    c = -i[m] / dvdt           # the source's current goes into the pin: i(V) is its negative
    edges = np.linspace(0.02 * vdd, 0.98 * vdd, RECEIVER_BINS + 1)
    centres, cv = [], []
    for lo, hi in zip(edges[:-1], edges[1:]):
        sel = (v[m] >= lo) & (v[m] < hi)
        if not sel.any():
            raise MeasureError(f"{res.deck}: no samples of {pin} between {lo:.3f} and {hi:.3f} V")
        centres.append(float((lo + hi) / 2))
        cv.append(float(np.mean(c[sel])))
    q = float(np.trapezoid(np.array(cv), np.array(centres))) / (edges[-1] - edges[0])
    when = bench.when(bench.vec(state), bench.expected_outputs(state))
    return Receiver(pin, edge, when, centres, cv, q, str(res.deck))


def build_cells(kit, corner, cells: list[str], runner: Runner, build: Path, force: bool = False,
                arc_filter=None, view=None) -> list[Path]:
    """Build (or reuse) the model of each cell; returns the model files.
    view: ifstac.views.View (None: the kit's schematic netlist)."""
    jobs = []
    paths = []
    for name in cells:
        bench = open_bench(kit, corner, name, view)
        src = bench.cell               # the netlist the tables are taken from
        key = model_key(bench, src.text)
        stem = name if src is bench.cell else f"{name}@{hashlib.sha256(src.text.encode()).hexdigest()[:8]}"
        states = parent = arcs = None
        if arc_filter is not None:      # a model of some arcs only is not the cell's model: a file of its own
            states, parent = bench.explore()
            arcs = [a for a in find_arcs(bench, states) if arc_filter(a)]
            some = hashlib.sha256(",".join(a.name for a in arcs).encode()).hexdigest()[:8]
            key, stem = f"{key}-{some}", f"{stem}@arcs-{some}"
        path = model_path(build, stem, corner.name, view)
        paths.append(path)
        if not force and path.is_file():
            try:
                if load(path).key == key:
                    continue
            except Exception:
                pass
        if arcs is None:
            states, parent = bench.explore()
            arcs = find_arcs(bench, states)
        cands = [[extract.ArcBuilder(bench, parent, runner, arc_st.in_state(bench, a, st), netlist_cell=src)
                  for st in arc_st.arc_states(bench, a, states)] for a in arcs]
        jobs.append((name, bench, states, parent, src, key, path, cands))
    if not jobs:
        return paths
    # phase 1: the state run of every arc in every state it exists in (arcs of one event share it)
    b_all = [b for j in jobs for cs in j[7] for b in cs]
    st_res = dict(zip(map(id, b_all), runner.run_all([b.state_deck() for b in b_all], desc="state runs")))
    # phase 1b: the screen of every arc with more than one state; its groups' representatives
    reps = _screen(jobs, st_res, runner, corner)
    # phase 2: tables and training runs of every representative
    r_all = [b for rs in reps for b, _ in rs]
    lists = [b.phase2(st_res[id(b)]) for b in r_all]
    flat = runner.run_all([d for l in lists for d in l], desc="tables and training")
    # receivers
    rec_jobs = []
    for name, bench, states, parent, src, key, path, _ in jobs:
        h = corner.header
        for pin, edge, state in receiver_probes(bench, states):
            t, v = ramp(bench.vdd, RECEIVER_SLEW * bench.ts, edge == "rise", h.slew_lower_rise, h.slew_upper_rise,
                        h.slew_derate)
            tag = f"{bench.cell.deck_name}_{corner.name}_recv_{pin}_{edge}_{bench.state_label(state)}"
            deck, t_edge = direct_deck(bench, parent, _PinProbe(pin, state), t, v, {}, tag, [], step=2e-12,
                                       tail=0.5e-9, extra=(f"i(v_{pin})",))
            rec_jobs.append((name, bench, pin, edge, state, deck, t_edge))
    rec_res = runner.run_all([j[5] for j in rec_jobs], desc="receivers")
    k = 0
    arc_reps = iter(reps)
    for name, bench, states, parent, src, key, path, cands in jobs:
        models, others = [], []
        for _ in cands:
            for g, (b, cond) in enumerate(next(arc_reps)):
                n = len(b.tables) + len(b.train)
                m = b.finish(flat[k:k + n])
                k += n
                m.when, m.sdf_cond, m.states = cond
                (models if g == 0 else others).append(m)
        recs = [receiver_from(bench, pin, edge, state, r, t_edge)
                for (nm, _, pin, edge, state, _, t_edge), r in zip(rec_jobs, rec_res) if nm == name]
        h = corner.header
        cm = CellModel(name, {"name": corner.name, "section": corner.section, "voltage": corner.voltage,
                              "temperature": corner.temperature, "liberty": str(corner.liberty),
                              "tscale": corner.tscale},
                       h.thresholds(),
                       hashlib.sha256(src.text.encode()).hexdigest(), key, recs, models, others)
        save(cm, path)
    return paths


def _screen(jobs, st_res, runner, corner) -> list[list[tuple]]:
    """Per arc (in job order), its groups' representatives: [(ArcBuilder, (when, sdf_cond, state
    labels))], its own state's group first.  An arc in one state has one group, unscreened; with
    several groups whose states no condition tells apart, the groups stay (the default group is
    their greatest) but none carries a `when`."""
    points = arc_st.screen_points(corner)
    decks, where = [], []
    for j, (name, bench, states, parent, src, key, path, cands) in enumerate(jobs):
        events: dict = {}                 # (pin, pin edge, state) -> [(arc index, state index, builder)]
        for i, cs in enumerate(cands):
            if len(cs) > 1:
                for k, b in enumerate(cs):
                    events.setdefault((b.arc.pin, b.arc.pin_edge, b.arc.state), []).append((i, k, b))
        for ev in events.values():
            b0 = ev[0][2]
            v0 = b0.read_state(st_res[id(b0)])[0]
            for d, t_edge in arc_st.screen_decks(bench, parent, [b.arc for _, _, b in ev], v0, points,
                                                 netlist=None if src is bench.cell else src):
                decks.append(d)
                where.append(([(j, i, k) for i, k, _ in ev], t_edge))
    res = runner.run_all(decks, desc="state screen")
    runs: dict = {}
    for (keys, t_edge), r in zip(where, res):
        for jik in keys:
            runs.setdefault(jik, []).append((r, t_edge))
    out = []
    for j, (name, bench, states, parent, src, key, path, cands) in enumerate(jobs):
        for i, cs in enumerate(cands):
            label = lambda b: bench.state_label(b.arc.state)
            if len(cs) < 2:
                out.append([(cs[0], ("", "", [label(cs[0])]))])
                continue
            vals = [arc_st.screen_values(bench, b.arc, [r for r, _ in runs[(j, i, k)]],
                                         [t for _, t in runs[(j, i, k)]]) for k, b in enumerate(cs)]
            groups = arc_st.group_states(vals, kinds=[b.arc.pin_edge for b in cs])
            conds = []
            for g in groups:
                others = [cs[k].arc.state for h in groups if h is not g for k in h]
                conds.append(arc_st.condition(bench, cs[0].arc.pin, [cs[k].arc.state for k in g], others)
                             if len(groups) > 1 else ("", ""))
            if any(c is None for c in conds):
                conds = [("", "")] * len(groups)
            out.append([(cs[g[0]], (*c, [label(cs[k]) for k in g])) for g, c in zip(groups, conds)])
    return out
