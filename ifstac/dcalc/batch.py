"""Batch CSM integration: many cases (arcs, waveforms, loads) in one compiled call.

The equations are those of ifstac.dcalc.csm (the scipy LSODA integrator, kept
as the reference); ifstac/dcalc/kernel.c integrates them with TR-BDF2 and
adaptive steps (at most HMAX), the cases spread over threads.  A case is one arc under one input
waveform, load, optional driver resistance and receivers.  Integration runs
from the waveform's start to 3 ns past its end, then on (x4 each time, up to
`horizon`) until the settle node (the output, or the pi load's far end) is
within 2% of VDD of its final rail: the settle rule of `calc` and of the path
stages, in one place.

Accuracy: rtol/atol are the local error tolerances (V); the defaults hold
delay and slew within 0.05% of LSODA at 2 ps (bench/check_batch.py).
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

from ..csm.direct import Load
from ..errors import FitError
from ..measure import ArcTiming, last_crossing

NMON = 4
RTOL = 1e-4
ATOL = 1e-5           # V
HMAX = 100e-12        # s
REC_DT = 2e-12        # recorded samples at most this far apart while a node moves (s)
REC_DV = 1e-3         # ... by more than this over a step (V)
HORIZON = 100e-9
TAIL = 3e-9
REC_FULL = 3
STATUS = {1: "Newton did not converge at the smallest step", 2: "too many steps", 4: "a non-finite value"}


@dataclass
class Case:
    arc: object                       # ifstac.csm.extract.ArcModel
    wave_t: np.ndarray
    wave_v: np.ndarray
    load: Load = field(default_factory=lambda: Load(0.0))
    drive: tuple | None = None        # (R, receiver): the waveform behind R, the pin on the receiver's C(V)
    receivers: tuple = ()             # C(V) of the pins the output drives
    settle_far: bool = False          # settle (and record) on the pi load's far end, not the output pin


@dataclass
class CsmResult:
    """One case's waveforms: the time points, the input pin, and node -> waveform (chain
    nodes, the output, 'far' for a pi load, 'source' behind a driver resistance)."""
    t: np.ndarray
    v_in: np.ndarray
    nodes: dict
    output: str


@dataclass
class Result:
    t_end: float
    steps: int
    cross: list                       # times of the monitored crossings (None: none)
    iters: int = 0                    # Newton iterations
    t: np.ndarray | None = None       # recorded samples (record=True)
    nodes: dict | None = None         # node -> waveform; 'far', and the pin under its name


class _Packer:
    """Arcs and their tables packed into the kernel's arrays (layout in ifstac/dcalc/kernel.c)."""

    def __init__(self):
        self.arcs: dict[int, int] = {}
        self.tables: dict[int, int] = {}
        self.ai, self.af, self.ti, self.tf, self.tv = [], [], [], [], []
        self.tv_len = 0

    def arc(self, a) -> int:
        """Index of the arc's packed model (packed on first use)."""
        key = id(a)
        if key in self.arcs:
            return self.arcs[key]
        K = _layout()
        names = [s.node for s in a.stages] + [a.output]
        n = len(names)
        if n > K.NMAX:
            raise FitError(f"{a.cell} {a.pin}->{a.output}: {n} nodes, the batch integrator takes {K.NMAX}")
        idx = {nm: i for i, nm in enumerate(names)}
        pin = n + 1
        idx[a.pin] = pin
        knots = a.knots()
        if len(knots) != K.NK:
            raise FitError(f"{a.cell} {a.pin}->{a.output}: C(V) on {len(knots)} knots, the kernel takes {K.NK}")

        def col(name):
            if name not in idx:
                raise FitError(f"{a.cell} {a.pin}->{a.output}: table axis {name} is not a node of the arc")
            return idx[name]

        ai = np.zeros(K.AI_LEN, np.int64)
        af = np.zeros(K.AF_LEN)
        Mc = np.zeros((K.NS, K.NS))
        cap = np.zeros((K.NMAX + 1, K.NK))
        rows = [(s.table, list(s.inputs) + [s.node], s.cap) for s in a.stages]
        rows.append((a.out_table, list(a.out_table.names[:-1]) + [a.output], a.out_cap))
        for j, (tab, axes, cv) in enumerate(rows):
            if len(axes) != len(tab.axes):
                raise FitError(f"{a.cell} {a.pin}->{a.output}: table of {names[j]} has {len(tab.axes)} axes "
                               f"for {len(axes)} nodes")
            ai[2 + 4 * j] = self._table(tab)
            for k, nm in enumerate(axes):
                ai[2 + 4 * j + 1 + k] = col(nm)
            cap[j] = cv
        for j, s in enumerate(a.stages):
            for k, cm in s.miller.items():
                Mc[j, j] += cm
                if k == a.pin:
                    Mc[j, pin] -= cm
                elif k in idx:
                    Mc[j, idx[k]] -= cm
        cap[K.NMAX] = a.out_miller_v
        ai[0], ai[1] = n, idx.get(a.vint, pin)
        af[0] = knots[1] - knots[0]
        af[K.AF_MC:K.AF_CAP] = Mc.ravel()
        af[K.AF_CAP:] = cap.ravel()
        self.ai.append(ai)
        self.af.append(af)
        self.arcs[key] = len(self.ai) - 1
        return self.arcs[key]

    def _table(self, t) -> int:
        if id(t) in self.tables:
            return self.tables[id(t)]
        if len(t.axes) not in (2, 3):
            raise FitError(f"{len(t.axes)}-D tables are not supported by the batch integrator")
        ti = np.zeros(5, np.int64)
        tf = np.ones(6)
        ti[0], ti[1] = len(t.axes), self.tv_len
        ti[2:5] = 2
        for k, ax in enumerate(t.axes):
            ti[2 + k] = len(ax)
            tf[k], tf[3 + k] = t._lo_l[k], t._step_l[k]
        v = np.ascontiguousarray(t.values, float).ravel()
        self.tv.append(v)
        self.tv_len += v.size
        self.ti.append(ti)
        self.tf.append(tf)
        self.tables[id(t)] = len(self.ti) - 1
        return self.tables[id(t)]

    def arrays(self):
        return (np.array(self.ai), np.array(self.af), np.array(self.ti), np.array(self.tf),
                np.concatenate(self.tv))


def _layout():
    from types import SimpleNamespace
    from .native import layout
    return SimpleNamespace(**layout())


def _merged_cv(recvs) -> tuple[np.ndarray, np.ndarray]:
    """The sum of several receivers' C(V) (numpy.interp each, clamped) as one piecewise-linear
    function: exact, its breakpoints the union of theirs."""
    if not recvs:
        return np.zeros(0), np.zeros(0)
    xs = np.unique(np.concatenate([np.asarray(r.v, float) for r in recvs]))
    return xs, sum(np.interp(xs, np.asarray(r.v, float), np.asarray(r.c, float)) for r in recvs)


def integrate(cases: list[Case], monitors=None, record: bool = False, horizon: float = HORIZON,
              rtol: float = RTOL, atol: float = ATOL, hmax: float = HMAX, threads: int | None = None,
              cap: int = 20000) -> list[Result]:
    """Integrate every case.  monitors[i]: up to four (node, level, direction) whose last
    crossing (direction +1 rising, -1 falling) is wanted; node is an arc node name, 'far'
    or the pin.  A failed integration is a FitError naming the cell and arc.  The tail,
    `horizon`, `hmax` and the recording interval are times at a shipped corner: each is
    scaled by the arcs' time scale (`ArcModel.tscale`, the largest in the batch for the
    step limits)."""
    from . import native
    K = _layout()
    pk = _Packer()
    C = len(cases)
    CI = np.zeros((C, K.CI_LEN), np.int64)
    CF = np.zeros((C, K.CF_LEN))
    pw, po = [], 0
    names_of = []
    ts_max = max((getattr(cs.arc, "tscale", 1.0) for cs in cases), default=1.0)
    for i, cs in enumerate(cases):
        a = cs.arc
        CI[i, 0] = pk.arc(a)
        names = [s.node for s in a.stages] + [a.output]
        n = len(names)
        where = {nm: k for k, nm in enumerate(names)}
        where.update({"far": n, a.pin: n + 1})
        names_of.append((names, n))
        wt = np.asarray(cs.wave_t, float)
        wv = np.asarray(cs.wave_v, float)
        if len(wt) < 2 or np.any(np.diff(wt) <= 0):
            raise FitError(f"{a.cell} {a.pin}->{a.output}: the input waveform's times must increase")
        for col, (xs, ys) in ((1, (wt, wv)), (3, _merged_cv(cs.receivers)),
                              (5, _merged_cv([cs.drive[1]] if cs.drive else []))):
            CI[i, col], CI[i, col + 1] = po, len(xs)
            pw.append(np.array([xs, ys], float).reshape(2, len(xs)))
            po += len(xs)
        CI[i, 7] = n if (cs.settle_far and cs.load.is_pi) else n - 1
        CF[i, :4] = (cs.load.c1, cs.load.r, cs.load.c2, float(cs.drive[0]) if cs.drive else 0.0)
        ts = getattr(a, "tscale", 1.0)
        CF[i, 4:9] = (wt[0], float(wt[-1] - wt[0]) + TAIL * ts, horizon * ts, a.vdd if a.edge == "rise" else 0.0,
                      0.02 * a.vdd)
        for k, (node, lvl, d) in enumerate((monitors[i] if monitors else [])[:NMON]):
            CI[i, 8 + k], CI[i, 8 + NMON + k], CF[i, 9 + k] = where[node], d, lvl
        CF[i, K.CF_X0:K.CF_X0 + n] = [a.v0[nm] for nm in names]
        CF[i, K.CF_X0 + n] = a.v0[a.output]
        CF[i, K.CF_X0 + n + 1] = wv[0]
    AI, AF, TI, TF, TV = pk.arrays()
    PW = np.concatenate(pw, axis=1)
    P = np.array([rtol, atol, hmax * ts_max, REC_DT * ts_max, REC_DV])
    OI = np.zeros((C, 4), np.int64)
    OF = np.zeros((C, 1 + NMON))
    while True:
        rc = cap if record else 1
        rec_t = np.zeros((C, rc))
        rec_x = np.zeros((C, rc, K.NS) if record else (C, 1, 1))
        native.run(AI, AF, TI, TF, TV, CI, CF, PW, P, OI, OF, rec_t, rec_x,
                   threads=threads or len(os.sched_getaffinity(0)))
        if record and np.any(OI[:, 0] == REC_FULL):
            cap *= 4
            continue
        break
    out = []
    for i, cs in enumerate(cases):
        if OI[i, 0] != 0:
            a = cs.arc
            raise FitError(f"CSM integration of {a.cell} {a.pin}->{a.output} ({a.edge}) failed: "
                           f"{STATUS.get(int(OI[i, 0]), 'status ' + str(OI[i, 0]))} near t = {OF[i, 0]:.4g} s")
        cr = [None if np.isnan(x) else float(x) for x in OF[i, 1:]]
        r = Result(float(OF[i, 0]), int(OI[i, 1]), cr, iters=int(OI[i, 3]))
        if record:
            names, n = names_of[i]
            m = OI[i, 2]
            r.t = rec_t[i, :m].copy()
            r.nodes = {nm: rec_x[i, :m, k].copy() for k, nm in enumerate(names)}
            r.nodes["far"] = rec_x[i, :m, n].copy()
            r.nodes[cs.arc.pin] = rec_x[i, :m, n + 1].copy()
        out.append(r)
    return out


def _timing_monitors(cs: Case, thr: dict) -> list:
    a = cs.arc
    rise = a.edge == "rise"
    d = 1 if rise else -1
    lout = (thr["output_threshold_rise"] if rise else thr["output_threshold_fall"]) * a.vdd
    lo = (thr["slew_lower_rise"] if rise else thr["slew_lower_fall"]) * a.vdd
    hi = (thr["slew_upper_rise"] if rise else thr["slew_upper_fall"]) * a.vdd
    mons = [(a.output, lout, d), (a.output, lo, d), (a.output, hi, d)]
    if cs.drive:
        pr = a.pin_edge == "rise"
        mons.append((a.pin, (thr["input_threshold_rise"] if pr else thr["input_threshold_fall"]) * a.vdd,
                     1 if pr else -1))
    return mons


def calc_many(cases: list[Case], thr: dict, record: bool = False, threads: int | None = None,
              errors: str = "raise", **kw):
    """Delay and slew of each case, as ifstac.measure.arc_timing defines them (last crossings of
    the input and output thresholds; output slew between the slew thresholds, derated).  With
    errors='none', a case whose output makes no edge gives None instead of a FitError."""
    mons = [_timing_monitors(cs, thr) for cs in cases]
    res = integrate(cases, mons, record=record, threads=threads, **kw)
    out = []
    for cs, r in zip(cases, res):
        a = cs.arc
        pr = a.pin_edge == "rise"
        if cs.drive:
            t_in = r.cross[3]
        else:
            lin = (thr["input_threshold_rise"] if pr else thr["input_threshold_fall"]) * a.vdd
            t_in = last_crossing(cs.wave_t, cs.wave_v, lin, 1 if pr else -1)
        t_out, t_a, t_b = r.cross[0], r.cross[1], r.cross[2]
        rise = a.edge == "rise"
        if not rise:
            t_a, t_b = t_b, t_a
        tm = None
        if t_in is not None and t_out is not None and t_a is not None and t_b is not None and t_b >= t_a:
            tm = ArcTiming(t_out - t_in, (t_b - t_a) / thr["slew_derate"], t_in, t_out)
        if tm is None and errors == "raise":
            raise FitError(f"{a.cell} {a.pin}->{a.output}: the CSM output did not {a.edge} through its thresholds")
        out.append((tm, r))
    return out


def timings(pairs: list, threads: int | None = None, errors: str = "raise") -> list:
    """ArcTiming (or None, see calc_many) of each (Case, thresholds): one batch per set of
    thresholds (one per corner in practice), answers in the order given."""
    groups: dict[str, list[int]] = {}
    for k, (_, thr) in enumerate(pairs):
        groups.setdefault(repr(sorted(thr.items())), []).append(k)
    out: list = [None] * len(pairs)
    for ks in groups.values():
        got = calc_many([pairs[k][0] for k in ks], pairs[ks[0]][1], threads=threads, errors=errors)
        for k, (tm, _) in zip(ks, got):
            out[k] = tm
    return out


def calc(arc, thr: dict, wave_t, wave_v, load: Load, drive=None, receivers=()):
    """Delay and slew of one case, and its waveforms (a CsmResult): `ifstac calc`."""
    cs = Case(arc, np.asarray(wave_t, float), np.asarray(wave_v, float), load, drive, tuple(receivers))
    ((tm, r),) = calc_many([cs], thr, record=True, threads=1)
    nodes = {k: v for k, v in r.nodes.items() if k != arc.pin and (k != "far" or load.is_pi)}
    src = np.interp(r.t, cs.wave_t, cs.wave_v)
    if drive:
        nodes["source"] = src
    return tm, CsmResult(r.t, r.nodes[arc.pin] if drive else src, nodes, arc.output)
