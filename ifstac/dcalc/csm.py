"""Integrate an arc's CSM against an input waveform and an RC load.

Unknowns: the chain nodes' voltages, the output's, and the far end of a pi
load.  Each node n obeys Kirchhoff's current law with its fitted
capacitances:

    C_n(V_n) dV_n/dt + sum_k Cm_nk (dV_n/dt - dV_k/dt) = I_n(V_inputs, V_n)

and the output adds its load (C1 at the pin, R to C2).  The input pin's
waveform is given; its dV/dt enters the right-hand side through its Miller
capacitance.  This is a small stiff ODE system M(V) dV/dt = f(t, V), solved
by scipy's LSODA with a bounded step.

This is the reference integrator, one case at a time.  The project computes
through ifstac.dcalc.batch (the same equations, compiled, many cases at once),
which tests/sim/test_batch_vs_lsoda.py and bench/check_batch.py hold to it.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from ..csm.direct import Load
from ..csm.extract import ArcModel
from ..errors import FitError


@dataclass
class CsmResult:
    t: np.ndarray
    v_in: np.ndarray
    nodes: dict            # node -> waveform (chain nodes and output)
    output: str


class Waveform:
    """A piecewise-linear waveform with its derivative."""

    def __init__(self, t, v):
        self.t = np.asarray(t, float)
        self.v = np.asarray(v, float)
        self.slope = np.diff(self.v) / np.diff(self.t)

    def __call__(self, x):
        return np.interp(x, self.t, self.v)

    def deriv(self, x):
        if x <= self.t[0] or x >= self.t[-1]:
            return 0.0
        i = np.searchsorted(self.t, x, side="right") - 1
        return float(self.slope[min(i, len(self.slope) - 1)])


def simulate(model: ArcModel, wave_t, wave_v, load: Load, t_end: float | None = None,
             max_step: float = 2e-12, drive=None, receivers=()) -> CsmResult:
    """drive: None for an ideal source at the pin, or (R, receiver) for the waveform
    behind a resistance R, whose pin node is charged through the receiver's C(V).
    receivers: the C(V) of the input pins the output drives (at the far end of a pi load,
    else at the output), added to the load."""
    w = Waveform(wave_t, wave_v)
    names = [s.node for s in model.stages] + [model.output]
    idx = {n: i for i, n in enumerate(names)}
    pi = load.is_pi
    n_state = len(names) + (1 if pi else 0) + (1 if drive else 0)
    ip = n_state - 1 if drive else None
    knots = model.knots()
    out = model.output
    stages = model.stages
    # constant parts of the mass matrix
    Mc = np.zeros((n_state, n_state))
    pin_miller = np.zeros(n_state)
    for s in stages:
        i = idx[s.node]
        for k, cm in s.miller.items():
            Mc[i, i] += cm
            if k == model.pin:
                pin_miller[i] += cm
            elif k in idx:
                Mc[i, idx[k]] -= cm
    io = idx[out]
    iv = idx.get(model.vint)              # None: the pin itself drives the output stage
    Mc[io, io] += load.c1
    cm_out = np.array(model.out_miller_v)
    if pi:
        Mc[len(names), len(names)] = load.c2
    if drive:
        r_drv, recv = drive
        rv, rc = np.array(recv.v), np.array(recv.c)
        Mc[:, ip] -= pin_miller            # the pin is a node now: its Miller current is on the left
        pin_miller = np.zeros(n_state)
    caps = [np.array(s.cap) for s in stages] + [np.array(model.out_cap)]
    recv = [(np.array(r.v), np.array(r.c)) for r in receivers]
    ir_node = len(names) if pi else io
    out_axes = model.out_table.names[:-1]      # vint, and a NAND's stack node where it has one

    def rhs(t, x):
        vin = x[ip] if drive else w(t)
        val = {model.pin: vin}
        for n in names:
            val[n] = x[idx[n]]
        f = np.zeros(n_state)
        for s in stages:
            f[idx[s.node]] = s.table(*[val[k] for k in s.inputs], val[s.node])
        f[io] = model.out_table(*[val[k] for k in out_axes], val[out])
        if pi:
            ir = (x[io] - x[len(names)]) / load.r
            f[io] -= ir
            f[len(names)] = ir
        if drive:
            f[ip] = (w(t) - vin) / r_drv
        else:
            f += pin_miller * w.deriv(t)
        M = Mc.copy()
        if drive:
            M[ip, ip] += np.interp(vin, rv, rc)             # the receiver's C(V)
        for j in range(len(names)):
            M[j, j] += np.interp(x[j], knots, caps[j])       # C(V): piecewise linear between knots
        for rv_, rc_ in recv:
            M[ir_node, ir_node] += np.interp(x[ir_node], rv_, rc_)
        cm = np.interp(x[io], knots, cm_out)                 # output Miller C(V(output))
        M[io, io] += cm
        if iv is not None:
            M[io, iv] -= cm
        elif drive:
            M[io, ip] -= cm
        else:
            f[io] += cm * w.deriv(t)
        return np.linalg.solve(M, f)

    x0 = np.array([model.v0[n] for n in names] + ([model.v0[out]] if pi else []) +
                  ([float(w.v[0])] if drive else []))
    t0 = float(w.t[0])
    t1 = t_end if t_end is not None else float(w.t[-1]) + 3e-9 * model.tscale
    sol = solve_ivp(rhs, (t0, t1), x0, method="LSODA", max_step=max_step * model.tscale, rtol=1e-5,
                    atol=1e-6 * model.vdd, dense_output=False)
    if not sol.success:
        raise FitError(f"CSM integration of {model.cell} {model.pin}->{model.output} failed: {sol.message}")
    nodes = {n: sol.y[idx[n]] for n in names}
    if pi:
        nodes["far"] = sol.y[len(names)]
    v_in = sol.y[ip] if drive else w(sol.t)
    if drive:
        nodes["source"] = w(sol.t)
    return CsmResult(sol.t, v_in, nodes, out)


def calc(model: ArcModel, thresholds: dict, wave_t, wave_v, load: Load, horizon: float = 100e-9, drive=None,
         receivers=()):
    """Delay and slew of the arc under this input waveform and load.  The integration runs
    3 ns past the waveform's end, and on (x4 each time, up to `horizon`) until the output
    has settled within 2% of its final rail.  Times (and the step limit of `simulate`) are
    those of a shipped corner, scaled by the model's tscale."""
    from ..measure import arc_timing
    span = float(wave_t[-1] - wave_t[0]) + 3e-9 * model.tscale
    horizon = horizon * model.tscale
    target = model.vdd if model.edge == "rise" else 0.0
    while True:
        res = simulate(model, wave_t, wave_v, load, t_end=float(wave_t[0]) + span, drive=drive, receivers=receivers)
        if abs(res.nodes[model.output][-1] - target) < 0.02 * model.vdd or span >= horizon:
            break
        span = min(4 * span, horizon)
    tm = arc_timing(res.t, res.v_in, res.nodes[model.output], model.vdd, thresholds,
                    model.pin_edge == "rise", model.edge == "rise")
    if tm is None:
        raise FitError(f"{model.cell} {model.pin}->{model.output}: the CSM output did not {model.edge} "
                       f"through its thresholds")
    return tm, res
