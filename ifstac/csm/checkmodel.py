"""Check models: the cell as a network of current-source groups, for timing checks.

A timing check (setup, hold, recovery, removal) drives two pins (the constrained pin and the
related clock) and judges an output, so its model must carry the data pin's chain into the
storage node alongside the clock's chain, and the storage loop itself (the master latch's
keeper regenerating a half-written value is what pushes CLK->Q out).  The storage node of
sg13g2_dfrbp_1 (net6) is fed by a transmission gate from Db gated by clkneg and clkpos and
by a clocked keeper from net4: as one stage its table would be I(Db, clkneg, clkpos, net4,
net6), five axes.  So the tables are not taken per node but per *transistor group*:

- *Nodes*: every internal net and output that moves in the check is integrated, the stack
  nets too (channel-only nets between series transistors of one polarity, e.g. net9 in the
  keeper's pull-down).  Solving the stack nets at DC inside their stacks instead (STACKS =
  False) left out their charge, which the keeper's stacks share with net6 as the master
  latch closes: setup of D falling on sg13g2_dfrbp_1 came out 8-9% (10-14 ps) short; with
  them integrated, within 1 ps at the same points.
- *Groups* partition the cell's transistors: transistors joined by a net that is neither
  integrated nor held share a group (with every moving net integrated there is none, and a
  group is one transistor); groups with the same varying terminals are merged.  A group's
  DC currents are a function of its terminal voltages alone, and at DC the current into a
  node is exactly the sum of its groups' currents into it (Kirchhoff's law, no gate
  current): the decomposition adds no error of its own, only the tables' interpolation.
  Every table has at most three axes (a transistor's gate, drain and source), so the
  master latch's net6 gets four 3-D tables (the TG's nmos from Db gated by clkneg, its pmos
  gated by clkpos, the keeper's two clocked transistors) in place of one 5-D table.

A check *family* is the checks of one cell that move the same two pins with the other pins
at the same levels (e.g. setup and hold of D, both edges, with RESET_B = 1).  One model
serves the family:

1. *Training*: for each check of the family and each of TRAIN_SLEWS (never an index point
   of the constraint template), the transistor-level bisection of ifstac.constraint, its
   decks recording every internal net at a 2 ps step: 13-17 runs from far apart to the
   criterion's edge, through passing, failing and near-metastable runs.
2. *Nodes*: the nets that move more than MOVES x VDD in some training run are integrated;
   the others are held at their settled value (the same in every state of the family,
   checked).  Pins other than the two are held at their levels.
3. *Tables*: one `.dc` deck per group (`decks/group_dc.sp`, the group's transistors alone
   as a run-time subckt), its axes swept from -15% to 115% of VDD on a grid of DIVS steps
   per VDD by the table's number of axes (a third axis by a `.control` loop), the currents
   into every integrated node it touches.
4. *Capacitances*: each node's C(V) (piecewise linear in its own voltage, 5 knots) and its
   Miller capacitance to every node or pin it shares a group with, each piecewise linear in
   the difference of the two voltages (MILLER_KNOTS knots from -VDD to VDD: a gate's charge
   depends on whether the channel under it is on), by non-negative least squares on the
   training runs, every sample weighted alike, weak smoothness between neighbouring knots.
   With constant Miller capacitances (extract's fit) clkneg's capacitance came out 3% low
   under a slow clock and setup at a 2.5 ns clock 3-4 ps long; with them voltage-dependent
   the fit residuals fell from 2-4% to 0.5-1.4% and those points to within 1 ps.
   *Floating nodes*: a node moved by coupling alone in training (a stack net between two
   off transistors) has leakage-level table currents, and its rows are homogeneous in its
   capacitances: their ratios are seen, their scale is not (leakage set it: sg13g2_dllrq_1's
   net61 came out at 2e-20 F against 1.1-1.5 fF and drained at 0.27 V/ns instead of 8 mV/us,
   recovery and removal of RESET_B at 2.5 ns / 2.5 ns 5.2 ps off).  So every node's C(V) is
   also measured (`cap_deck`: its transistors alone, the node ramped across the rails and
   back, the rest held at the first check's seed; the two ramps' current difference over
   twice the slope, conduction cancelling: 0.1-1 ns ramps and 0.25-1 ps steps agree to 1 aF),
   and a node whose table current is under FLOATING of its measured charging current (rms
   over its training rows) is fitted with its ramp's rows too and scaled to the ramp.
5. *Seeds*: each state's node voltages, settled, from a training run in that state; the
   integrator relaxes them to the model's own rest point and checks they stay put.

Integration and the bisection are in ifstac.dcalc.checks.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..constraint import CheckBench, Check, Search, start_search, LOAD
from ..decks import render
from ..errors import FitError, MeasureError
from ..fileio import temp_beside
from ..sim import Deck, Runner, read_wrdata
from .extract import CAP_KNOTS, hat
from .tables import Table

VERSION = 7
# grid steps from 0 to VDD on each axis of a table, by the table's number of axes
DIVS = {1: 240, 2: 240, 3: 40}   # 5 mV on 1-D and 2-D tables, 30 mV on 3-D ones (at 1.2 V). 15 mV on
# the 3-D ones changed the 64 D-check points of sg13g2_dfrbp_1 by at most 3.2 ps (setup of D rising
# at 2.5 ns / 2.5 ns: -1.95 ps against SPICE instead of -5.19 ps): both within the bar everywhere
MARGIN = 0.15            # axes run this far past both rails (fraction of VDD)
MAX_AXES = 3
TRAIN_STEP = 2e-12       # .tran print step of the training runs (s)
# training slews (constrained, related), s: none is a point of the kit's constraint index
# (0.0186, 0.516, 1.263, 2.507 ns)
TRAIN_SLEWS = ((40e-12, 40e-12), (1.8e-9, 250e-12), (250e-12, 1.8e-9))
STACKS = True            # stack nets integrated too (their charge), not solved at DC inside a group
MOVES = 0.05             # a state node that moves more than this (x VDD) in training is integrated
MILLER_KNOTS = 9        # each Miller capacitance is piecewise linear in V(node) - V(neighbour), -VDD..VDD
SMOOTH = 0.05           # weight of C(V)'s smoothness rows against the data's (column norm)
SETTLED = 0.05           # held nodes and seeds must agree across runs to this (x VDD)
CAP_RAMP = 200e-12       # capacitance ramps: time per VDD (s); 0.1 and 1 ns give the same C(V)
CAP_STEP = 1e-12         # their .tran step (s); 0.25 ps gives the same C(V)
CAP_POINTS = 33          # measured C(V) on this many points from 0 to VDD
FLOATING = 0.01          # table current under this fraction of the measured charging current (rms
                         # over the training rows): the training cannot set the capacitances' scale


def npoints(d: int) -> int:
    """Points on each axis of a d-axis table: 0 and VDD are on the grid."""
    div = DIVS[d]
    return div + 2 * round(MARGIN * div) + 1


# --- netlist structure --------------------------------------------------------
def stack_nets(cell) -> set[str]:
    """Internal nets that gate nothing and join transistors of one polarity only."""
    gates = {m.g for m in cell.mos}
    return {n for n in cell.internal_nets
            if n not in gates and len({m.is_pmos for m in cell.mos if n in (m.d, m.s)}) == 1}


def state_nets(cell, outputs, stacks: bool = False) -> list[str]:
    """Candidate integrated nodes: the internal nets (less the stack nets unless `stacks`),
    then the outputs."""
    st = set() if stacks else stack_nets(cell)
    return [n for n in cell.internal_nets if n not in st] + list(outputs)


@dataclass
class Group:
    name: str
    mos: list                     # ifstac.cells.Mos
    axes: list[str]               # varying terminals: table axes, in order
    fixed: dict                   # constant terminals (held nodes, constant pins) -> V
    outputs: list[str]            # integrated nodes among its channel terminals
    tables: dict = field(default_factory=dict)     # output -> Table (I into it over axes)
    deck: str = ""


def partition(cell, dynamic: list[str], moving: list[str], fixed: dict[str, float]) -> list[Group]:
    """The cell's transistors in groups joined by stack nets that are neither integrated nor
    held, merged where their varying terminals are the same; groups that drive no integrated
    node are dropped.  A group of more than MAX_AXES varying terminals is an error."""
    rails = {cell.power, cell.ground}
    stacks = stack_nets(cell) - set(dynamic) - set(fixed)
    mos = list(cell.mos)
    parent = list(range(len(mos)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for n in stacks:
        on = [i for i, m in enumerate(mos) if n in (m.d, m.s)]
        for i in on[1:]:
            parent[find(i)] = find(on[0])
    comps: dict[int, list] = {}
    for i, m in enumerate(mos):
        comps.setdefault(find(i), []).append(m)
    var = set(dynamic) | set(moving)
    raw = []
    for ms in comps.values():
        terms = {x for m in ms for x in (m.d, m.g, m.s)} - rails - stacks
        unknown = [t for t in terms if t not in var and t not in fixed]
        if unknown:
            raise FitError(f"{cell.name}: terminals {unknown} of {[m.name for m in ms]} are neither integrated, "
                           f"moving nor held")
        chan = {x for m in ms for x in (m.d, m.s)} & set(dynamic)
        if not chan:
            continue
        raw.append((ms, {t for t in terms if t in var}, chan))
    raw.sort(key=lambda r: (-len(r[1]), sorted(r[1]), r[0][0].name))
    merged: list[list] = []
    for ms, ax, chan in raw:
        if len(ax) > MAX_AXES:
            raise FitError(f"{cell.name}: group {[m.name for m in ms]} has {len(ax)} varying terminals "
                           f"{sorted(ax)}; at most {MAX_AXES}")
        best = None          # merged only into a group of the same axes: each table keeps its
        for g in merged:     # own number of axes, and so its grid (DIVS)
            if ax == g[1]:
                best = g
                break
        if best is None:
            merged.append([list(ms), set(ax), set(chan)])
        else:
            best[0] += ms
            best[1] |= ax
            best[2] |= chan
    order = {n: i for i, n in enumerate(list(moving) + list(dynamic))}
    out = []
    for k, (ms, ax, chan) in enumerate(merged):
        terms = {x for m in ms for x in (m.d, m.g, m.s)} - rails - stacks
        out.append(Group(f"g{k}", sorted(ms, key=lambda m: m.name), sorted(ax, key=order.get),
                         {t: fixed[t] for t in sorted(terms) if t in fixed}, sorted(chan, key=order.get)))
    return out


def _mos_line(m) -> str:
    return " ".join([m.name, m.d, m.g, m.s, m.b, m.model] + [f"{k}={v}" for k, v in m.params.items()])


def axis_values(vdd: float, d: int = 3) -> np.ndarray:
    div = DIVS[d]
    m = round(MARGIN * div) / div
    return np.linspace(-m * vdd, (1 + m) * vdd, npoints(d))


def group_deck(bench, g: Group, tag: str) -> Deck:
    """The group's transistors alone, every terminal driven: axes swept, the rest held."""
    cell = bench.cell
    rails = {cell.power: "vdut", cell.ground: "0"}
    terms = g.axes + list(g.fixed)
    xname = f"ifstac_{g.name}"
    ports = terms + [cell.power, cell.ground]
    sub = "\n".join([f".subckt {xname} {' '.join(ports)}"] + [_mos_line(m) for m in g.mos] + [".ends"])
    forced = [f"VF_{n} {n} 0 0" for n in g.axes] + [f"VH_{n} {n} 0 {v:.6g}" for n, v in g.fixed.items()]
    ax = np.round(axis_values(bench.vdd, len(g.axes)), 12)
    step = ax[1] - ax[0]
    rng = f"{ax[0]:.9g} {ax[-1] + step / 2:.9g} {step:.9g}"
    cur = " ".join(f"i(VF_{o})" for o in g.outputs)
    a = g.axes
    if len(a) == 1:
        sweep = f"dc VF_{a[0]} {rng}\nwrdata table.txt {cur}"
    elif len(a) == 2:
        sweep = f"dc VF_{a[1]} {rng} VF_{a[0]} {rng}\nwrdata table.txt {cur}"
    else:
        vals = " ".join(f"{x:.9g}" for x in ax)
        sweep = (f"set appendwrite\nforeach vk {vals}\n  alter VF_{a[0]} dc = $vk\n"
                 f"  dc VF_{a[2]} {rng} VF_{a[1]} {rng}\n  wrdata table.txt {cur}\n  destroy all\nend")
    text = render("group_dc.sp", title=f"{tag}: group {g.name} ({' '.join(m.name for m in g.mos)}), "
                  f"I({', '.join(g.outputs)}) over {', '.join(a)}", subckt=sub, xname=xname,
                  ports=" ".join(terms + [rails[cell.power], rails[cell.ground]]), forced="\n".join(forced),
                  sweep=sweep, corner_lib=bench.kit.corner_lib, section=bench.corner.section, options="",
                  temp=f"{bench.corner.temperature:g}", vdd=f"{bench.vdd:g}")
    return Deck(f"{tag}_grp_{'-'.join(m.name for m in g.mos)}", text)


def read_group(res, g: Group, vdd: float) -> None:
    path = res.deck.parent / "table.txt"
    if not path.is_file():
        raise MeasureError(f"{res.deck}: no table.txt written")
    data = np.loadtxt(path, ndmin=2)
    d = len(g.axes)
    n = npoints(d)
    if data.shape != (n ** d, 1 + len(g.outputs)):
        raise MeasureError(f"{res.deck}: table is {data.shape}, expected {(n ** d, 1 + len(g.outputs))}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{res.deck}: table has non-finite currents")
    ax = axis_values(vdd, d)
    for k, o in enumerate(g.outputs):
        g.tables[o] = Table(list(g.axes), [ax] * d, data[:, 1 + k].reshape((n,) * d), "A")
    g.deck = str(res.deck)


def cap_deck(bench, n: str, bias: dict, tag: str) -> tuple[Deck, tuple]:
    """The transistors with a terminal on `n` alone, `n` ramped from -MARGIN to 1 + MARGIN of
    VDD and back (CAP_RAMP per VDD), every other terminal held at `bias`."""
    cell = bench.cell
    rails = {cell.power: "vdut", cell.ground: "0"}
    mos = [x for x in cell.mos if n in (x.d, x.g, x.s)]
    terms = sorted({t for x in mos for t in (x.d, x.g, x.s)} - set(rails))
    xname = f"ifstac_cap_{n}"
    sub = "\n".join([f".subckt {xname} {' '.join(terms + [cell.power, cell.ground])}"] +
                    [_mos_line(x) for x in mos] + [".ends"])
    vdd, ts = bench.vdd, bench.ts
    lo, hi = -MARGIN * vdd, (1 + MARGIN) * vdd
    ramp, h, step = CAP_RAMP * ts * (hi - lo) / vdd, 100e-12 * ts, CAP_STEP * ts
    pts = [(0, lo), (h, lo), (h + ramp, hi), (2 * h + ramp, hi), (2 * h + 2 * ramp, lo), (3 * h + 2 * ramp, lo)]
    forced = [f"VF_{n} {n} 0 PWL({' '.join(f'{t:.6e} {v:.6g}' for t, v in pts)})"] + \
             [f"VH_{k} {k} 0 {bias[k]:.6g}" for k in terms if k != n]
    sweep = f"tran {step:.4g} {pts[-1][0]:.6e} 0 {step:.4g}\nwrdata cap.txt v({n}) i(VF_{n})"
    text = render("group_dc.sp", title=f"{tag}: capacitance of {n} ({' '.join(x.name for x in mos)}): {n} ramped "
                  f"up and down, the rest held", subckt=sub, xname=xname, ports=" ".join(terms + ["vdut", "0"]),
                  forced="\n".join(forced), sweep=sweep, corner_lib=bench.kit.corner_lib,
                  section=bench.corner.section, options="", temp=f"{bench.corner.temperature:g}", vdd=f"{vdd:g}")
    return Deck(f"{tag}_cap_{n}", text), (h, ramp, (hi - lo) / ramp)


def read_cap(res, geom, vdd: float) -> list[float]:
    """C(V) (F) on CAP_POINTS from 0 to VDD: the group pushes I(V) - C dV/dt into the node on
    the way up and I(V) + C dV/dt on the way down."""
    path = res.deck.parent / "cap.txt"
    if not path.is_file():
        raise MeasureError(f"{res.deck}: no cap.txt written")
    t, v, i = np.loadtxt(path, ndmin=2).T
    h, ramp, slope = geom
    up = (t > h + 0.02 * ramp) & (t < h + 0.98 * ramp)
    dn = (t > 2 * h + 1.02 * ramp) & (t < 2 * h + 1.98 * ramp)
    if up.sum() < 10 or dn.sum() < 10 or not np.all(np.isfinite(i)):
        raise MeasureError(f"{res.deck}: capacitance ramp not recorded")
    V = np.linspace(0, vdd, CAP_POINTS)
    c = (np.interp(V, v[dn][::-1], i[dn][::-1]) - np.interp(V, v[up], i[up])) / (2 * slope)
    return [float(x) for x in c]


# --- training runs ------------------------------------------------------------
class TrainBench(CheckBench):
    """The transistor-level check bench, recording every internal net at TRAIN_STEP (and, as
    when the check models were fitted, 2 ns after the later edge)."""
    tail = 2e-9

    def __init__(self, bench, check, slew_pin, slew_rel, parent):
        super().__init__(bench, check, slew_pin, slew_rel, parent)
        self.step = TRAIN_STEP * self.ts

    def deck(self, x):
        d, info = super().deck(x)
        rec = " ".join(f"v(xdut.{n})" for n in self.b.cell.internal_nets)
        text = re.sub(r"^(wrdata wave\.txt .*)$", lambda m: m.group(1) + " " + rec, d.text, count=1, flags=re.M)
        return Deck(d.name + "_rec", text, wave=d.wave), info


def run_training(searches: list[Search], runner: Runner, desc: str = "check training") -> list[list]:
    """The bisections in lock step (as constraint.run_searches), keeping every run:
    per search [(x, wave path, info, deck)]."""
    kept = [[] for _ in searches]
    while True:
        live = [(k, s, s.next_x()) for k, s in enumerate(searches) if s.stage != "done"]
        if not live:
            return kept
        decks = [s.cb.deck(x) for _, s, x in live]
        results = runner.run_all([d for d, _ in decks], desc=f"{desc} ({len(live)} searches)")
        for (k, s, x), (dk, info), res in zip(live, decks, results):
            s.feed(x, s.cb.outcome(res.wave, info), str(res.deck))
            kept[k].append((x, res.wave, info, str(res.deck)))


def _wave(path, bench) -> dict:
    w = read_wrdata(path)
    out = {"time": w["time"]}
    for n in bench.cell.internal_nets:
        out[n] = w[f"v(xdut.{n.lower()})"]
    for p in bench.logic.inputs + bench.logic.outputs:
        out[p] = w[f"v({p.lower()})"]
    return out


# --- the model ----------------------------------------------------------------
@dataclass
class CheckModel:
    cell: str
    corner: str
    vdd: float
    tscale: float
    pins: list[str]               # the two moving pins (ideal ramps)
    consts: dict                  # other pins -> level (0/1)
    nodes: list[str]              # integrated nodes (internal state nodes, then outputs)
    held: dict                    # state nodes held -> V
    groups: list[Group]
    cap: dict = field(default_factory=dict)        # node -> C(V) at CAP_KNOTS knots 0..VDD (F)
    miller: dict = field(default_factory=dict)     # node -> {neighbour: Cm at MILLER_KNOTS knots of
                                                   # V(node) - V(neighbour), -VDD..VDD (F)}
    load: dict = field(default_factory=dict)       # node -> fixed load (F): the bench's output caps
    seeds: dict = field(default_factory=dict)      # state label -> {node: V}, settled
    fit_rms: dict = field(default_factory=dict)
    decks: list = field(default_factory=list)
    training: list = field(default_factory=list)   # (check name, slew pin, slew rel, runs)
    stacks: list = field(default_factory=list)     # integrated stack nets: they float between off
                                                   # transistors at rest, so hold no state
    cmeas: dict = field(default_factory=dict)      # node -> measured C(V) on CAP_POINTS 0..VDD (F)
    cbias: dict = field(default_factory=dict)      # the terminals' levels while it was measured (V)
    drive: dict = field(default_factory=dict)      # node -> rms table current / rms measured C dV/dt
    floating: list = field(default_factory=list)   # nodes the training moves by coupling alone

    def knots(self) -> np.ndarray:
        return np.linspace(0, self.vdd, CAP_KNOTS)

    def miller_knots(self) -> np.ndarray:
        return np.linspace(-self.vdd, self.vdd, MILLER_KNOTS)

    def neighbours(self) -> dict[str, list[str]]:
        nb = {n: [] for n in self.nodes}
        for g in self.groups:
            for n in g.axes:
                if n not in nb:
                    continue
                for k in g.axes:
                    if k != n and k not in nb[n]:
                        nb[n].append(k)
        return nb

    def currents(self, volt: dict) -> dict:
        """Table current into every integrated node at the sampled voltages (arrays)."""
        out = {n: 0.0 for n in self.nodes}
        for g in self.groups:
            pts = np.column_stack([np.broadcast_to(volt[a], np.shape(volt[self.nodes[0]])) for a in g.axes])
            for o, t in g.tables.items():
                out[o] = out[o] + t.many(pts)
        return out


def family_key(check: Check, bench) -> tuple:
    """Checks that one model serves: same cell, same two pins, same levels of the other pins."""
    vec = bench.vec(check.state)
    return (check.pin, check.related, tuple((p, vec[p]) for p in bench.logic.inputs if p not in (check.pin, check.related)))


def fit_caps(m: CheckModel, waves: list[dict]) -> None:
    """C(V) at knots and Miller capacitances per node, by NNLS (as ifstac.csm.extract.fit_caps);
    a floating node's (see the module's step 4) with its measured ramp, and scaled to it."""
    from scipy.optimize import nnls
    knots, mknots, nb = m.knots(), m.miller_knots(), m.neighbours()
    vgrid = np.linspace(0, m.vdd, CAP_POINTS)
    series = []
    for w in waves:
        t = w["time"]
        sel = t >= w["t_from"]
        tt = t[sel]
        volt = {k: w[k][sel] for k in m.nodes + m.pins}
        dv = {k: np.gradient(v, tt) for k, v in volt.items()}
        series.append((volt, dv, m.currents(volt)))
    for n in m.nodes:
        rows, rhs, chg = [], [], []
        for volt, dv, cur in series:
            i_tab = cur[n] - m.load.get(n, 0.0) * dv[n]
            a = [hat(volt[n], knots) * dv[n][:, None]]
            a += [hat(volt[n] - volt[k], mknots) * (dv[n] - dv[k])[:, None] for k in nb[n]]
            A = np.hstack(a)
            act = np.abs(dv[n]) + sum(np.abs(dv[k]) for k in nb[n]) > 0.05 * 0.01 * m.vdd / 1e-12
            rows.append(A[act])
            rhs.append(i_tab[act])
            chg.append(np.interp(volt[n][act], vgrid, m.cmeas[n]) * dv[n][act])
        A, y, q = np.vstack(rows), np.concatenate(rhs), np.concatenate(chg)
        if not len(y):
            raise FitError(f"{m.cell}: node {n} never moves in training; cannot fit its capacitance")
        ntrain = len(y)
        rms_q = np.sqrt(np.mean(q ** 2)) + 1e-30
        m.drive[n] = float(np.sqrt(np.mean(y ** 2)) / rms_q)
        floating = m.drive[n] < FLOATING
        if floating:
            # its ramp: the node at vgrid, every other terminal held, C dV/dt drawn from the source
            slope = m.vdd / (CAP_RAMP * m.tscale)
            Ar = np.hstack([hat(vgrid, knots)] + [hat(vgrid - m.cbias[k], mknots) for k in nb[n]]) * slope
            yr = np.asarray(m.cmeas[n]) * slope
            wr = np.sqrt(ntrain / len(yr))
            A, y = np.vstack([A, Ar * wr]), np.concatenate([y, yr * wr])
            m.floating.append(n)
        # one weight for all runs (every run has the bench's load): a run in which the node
        # floats (a stack node between two off transistors, moved by coupling alone) carries
        # tiny currents and must not outweigh the runs in which it is driven; a floating
        # node's rows are weighed against its charging current (its table current is leakage)
        wgt = 1.0 / ((rms_q if floating else np.sqrt(np.mean(y ** 2))) + 1e-30)
        A, y = A * wgt, y * wgt
        # smoothness between neighbouring knots of C(V) and of each Cm, weak against the data:
        # a knot the node (or the pair) never moves through takes its neighbours' value
        nk, mk = len(knots), len(mknots)
        blocks = [(0, nk)] + [(nk + j * mk, mk) for j in range(len(nb[n]))]
        alpha = SMOOTH * np.median(np.linalg.norm(A[:, :nk], axis=0))
        R = np.zeros((sum(size - 1 for _, size in blocks), A.shape[1]))
        rk = [start + k for start, size in blocks for k in range(size - 1)]
        R[np.arange(len(rk)), rk], R[np.arange(len(rk)), np.array(rk) + 1] = alpha, -alpha
        # the least-squares problem through its normal equations' Cholesky factor L (the same
        # minimiser as on the rows themselves, |A x - y|^2 = |L^T x - L^-1 A^T y|^2 + const,
        # as a square system: NNLS on the full rows is slow)
        Af = np.vstack([A, R]) * 1e-15
        G = Af.T @ Af
        G[np.diag_indices_from(G)] += 1e-12 * np.trace(G) / len(G)
        L = np.linalg.cholesky(G)
        x, _ = nnls(L.T, np.linalg.solve(L, Af.T @ np.concatenate([y, np.zeros(len(R))])), maxiter=20000)
        x = x * 1e-15
        if floating:              # the scale is the ramp's: the training rows see the ratios only
            pr = Ar @ x
            x = x * float(pr @ yr / (pr @ pr))
        pred = A[:ntrain] @ x            # residual over the table current's rms (a floating node's:
        res = np.sqrt(np.mean((pred - y[:ntrain]) ** 2))          # over its charging current's)
        m.fit_rms[n] = float(res if floating else res / (np.sqrt(np.mean(y ** 2)) + 1e-30))
        m.cap[n] = [float(c) for c in x[:nk]]
        m.miller[n] = {k: [float(c) for c in x[nk + j * mk: nk + (j + 1) * mk]] for j, k in enumerate(nb[n])}
        # the node's total capacitance (its diagonal in the integrator's mass matrix) must be
        # positive wherever the training runs took it
        tot = min(float(np.min(np.interp(volt[n], knots, m.cap[n]) + m.load.get(n, 0.0) +
                               sum(np.interp(volt[n] - volt[k], mknots, m.miller[n][k]) for k in nb[n])))
                  for volt, _, _ in series)
        if tot <= 0:
            raise FitError(f"{m.cell}: node {n} fitted with no capacitance where training took it ({m.cap[n]})")


# --- build ----------------------------------------------------------------------
def _key(bench, checks, runner) -> str:
    src = {"version": VERSION, "cell": bench.cell.text, "corner": [bench.corner.name, bench.corner.section,
                                                                    bench.corner.voltage, bench.corner.temperature,
                                                                    bench.ts],
           "thr": bench.corner.header.thresholds(), "checks": sorted(f"{c.name}@{bench.state_label(c.state)}"
                                                                     for c in checks),
           "grid": [DIVS, MARGIN, CAP_KNOTS, [list(s) for s in TRAIN_SLEWS], TRAIN_STEP, MOVES, STACKS, SMOOTH, MILLER_KNOTS,
                    CAP_RAMP, CAP_STEP, CAP_POINTS, FLOATING],
           "runner": runner.key(Deck("k", "")) if runner else ""}
    return hashlib.sha256(json.dumps(src, sort_keys=True).encode()).hexdigest()[:16]


def model_file(build: Path, bench, checks) -> Path:
    c = checks[0]
    vec = bench.vec(c.state)
    rest = "".join(f"{p}{vec[p]}" for p in bench.logic.inputs if p not in (c.pin, c.related))
    return Path(build) / "models" / "checks" / f"{bench.cell.deck_name}_{bench.corner.name}_{c.pin}-{c.related}_{rest}.npz"


def build_family(bench, parent, checks: list[Check], runner: Runner, build: Path | None = None) -> CheckModel:
    """The check model serving `checks` (one family: see family_key); cached in
    BUILD/models/checks/ on a key of everything it is built from."""
    fams = {family_key(c, bench) for c in checks}
    if len(fams) != 1:
        raise FitError(f"{bench.cell.name}: checks {[c.name for c in checks]} are not one family")
    build = Path(build) if build is not None else runner.build
    path = model_file(build, bench, checks)
    key = _key(bench, checks, runner)
    m = load_model(path, key)
    if m is not None:
        return m
    c0 = checks[0]
    tag = f"{bench.cell.deck_name}_{bench.corner.name}_ckm_{c0.pin}-{c0.related}"
    ts = bench.ts
    # 1. training: the transistor bisections at the training slews, every net recorded
    searches, owners = [], []
    for c in checks:
        for sp, sr in TRAIN_SLEWS:
            searches.append(start_search(TrainBench(bench, c, sp * ts, sr * ts, parent)))
            owners.append(c)
    kept = run_training(searches, runner, desc=f"{tag} training")
    waves = []
    seeds: dict[str, list] = {}
    for s, c, runs in zip(searches, owners, kept):
        for x, wpath, info, deck in runs:
            w = _wave(wpath, bench)
            w["t_from"] = info["t_ready"]
            w["deck"] = deck
            waves.append(w)
            at = info["t_ready"] - 20e-12 * ts
            seeds.setdefault(bench.state_label(c.state), []).append(
                {n: float(np.interp(at, w["time"], w[n])) for n in bench.cell.internal_nets + bench.logic.outputs})
    # 2. integrated and held nodes
    cand = state_nets(bench.cell, bench.logic.outputs, STACKS)
    vdd = bench.vdd
    moving = [c0.pin, c0.related]
    rng = {n: max(np.ptp(w[n][w["time"] >= w["t_from"]]) for w in waves) for n in cand}
    dynamic = [n for n in cand if rng[n] > MOVES * vdd]
    held = {}
    for n in cand:
        if n in dynamic:
            continue
        vals = [float(np.mean(w[n][w["time"] >= w["t_from"]])) for w in waves]
        if np.ptp(vals) > SETTLED * vdd:
            raise FitError(f"{bench.cell.name}: node {n} sits at {min(vals):.3f}..{max(vals):.3f} V in the "
                           f"training runs of {c0.pin}/{c0.related}: neither held nor moving")
        held[n] = float(np.mean(vals))
    vec = bench.vec(c0.state)
    consts = {p: vec[p] for p in bench.logic.inputs if p not in moving}
    fixed = dict(held) | {p: vec[p] * vdd for p in consts}
    # 3. tables
    groups = partition(bench.cell, dynamic, moving, fixed)
    decks = [group_deck(bench, g, tag) for g in groups]
    res = runner.run_all(decks, desc=f"{tag} tables")
    for g, r in zip(groups, res):
        read_group(r, g, vdd)
    m = CheckModel(bench.cell.name, bench.corner.name, vdd, ts, moving, consts, dynamic, held, groups,
                   load={o: LOAD.c1 for o in bench.logic.outputs if o in dynamic},
                   decks=[str(r.deck) for r in res] + [w["deck"] for w in waves],
                   training=[(c.name, s.cb.sp, s.cb.sr, s.runs) for c, s in zip(owners, searches)])
    m.stacks = sorted(stack_nets(bench.cell) & set(dynamic))
    # 5. seeds: every state's settled voltages, the same in every run that starts there
    for lab, vs in seeds.items():
        sd = {}
        for n in dynamic:
            v = [x[n] for x in vs]
            if np.ptp(v) > SETTLED * vdd:
                raise FitError(f"{bench.cell.name}: node {n} settles at {min(v):.3f}..{max(v):.3f} V in state {lab}")
            sd[n] = float(np.mean(v))
        m.seeds[lab] = sd
    # 4. capacitances: each node's measured at the first check's seed, then the fit
    m.cbias = dict(m.seeds[bench.state_label(c0.state)]) | dict(fixed) | {p: vec[p] * vdd for p in moving}
    caps = [cap_deck(bench, n, m.cbias, tag) for n in dynamic]
    res = runner.run_all([d for d, _ in caps], desc=f"{tag} capacitances")
    m.cmeas = {n: read_cap(r, geom, vdd) for n, (_, geom), r in zip(dynamic, caps, res)}
    m.decks += [str(r.deck) for r in res]
    fit_caps(m, waves)
    save_model(m, path, key)
    return m


_SAVED = ("cap", "miller", "load", "seeds", "fit_rms", "decks", "training", "stacks", "cmeas", "cbias", "drive",
          "floating")


def save_model(m: CheckModel, path: Path, key: str) -> None:
    arrays = {f"{g.name}__{o}": t.values for g in m.groups for o, t in g.tables.items()}
    doc = {k: getattr(m, k) for k in ("cell", "corner", "vdd", "tscale", "pins", "consts", "nodes", "held") + _SAVED}
    doc["groups"] = [{"name": g.name, "mos": [x.name for x in g.mos], "axes": g.axes, "fixed": g.fixed,
                      "outputs": g.outputs, "deck": g.deck} for g in m.groups]
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = temp_beside(path)
    with open(tmp, "wb") as fh:
        np.savez(fh, key=np.array(key), doc=np.array(json.dumps(doc)), **arrays)
    os.replace(tmp, path)


def load_model(path: Path, key: str | None = None) -> CheckModel | None:
    """The model in `path` when it was built on `key` (any key when None), else None."""
    if not Path(path).is_file():
        return None
    with np.load(path, allow_pickle=False) as z:
        if key is not None and str(z["key"]) != key:
            return None
        doc = json.loads(str(z["doc"]))
        groups = []
        for gd in doc["groups"]:
            g = Group(gd["name"], gd["mos"], gd["axes"], gd["fixed"], gd["outputs"], deck=gd["deck"])
            for o in g.outputs:
                v = z[f"{g.name}__{o}"]
                g.tables[o] = Table(list(g.axes), [axis_values(doc["vdd"], v.ndim)] * v.ndim, v, "A")
            groups.append(g)
    m = CheckModel(doc["cell"], doc["corner"], doc["vdd"], doc["tscale"], doc["pins"], doc["consts"], doc["nodes"],
                   doc["held"], groups)
    for k in _SAVED:
        setattr(m, k, doc.get(k, getattr(m, k)))
    return m
