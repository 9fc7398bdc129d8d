"""Timing checks through the CSM: the integrator of check models and the bisection.

The model (ifstac.csm.checkmodel.CheckModel) is an ODE over its integrated nodes V,

    M(V) dV/dt = F(V, P(t)) + sum over pins p of Cm_np(V_n - P_p) dP_p/dt,

F the sum of the group tables' currents (multilinear, each table on its own regular grid,
clamped at its edges: ifstac.csm.tables.Table), M the fitted C(V) on the diagonal
(piecewise linear on its knots, clamped), the loads, and the Miller capacitances, each a
piecewise-linear function of the voltage across it (on the diagonal of its node, and off
it, negated, towards an integrated neighbour), P the driven pins (ideal piecewise-linear
sources).  It is the equation of ifstac.dcalc.csm with several driven pins, N-D tables and
voltage-dependent Miller capacitances.

Scheme: that of ifstac/dcalc/kernel.c (TR-BDF2: a trapezoid stage to t + g h and a BDF2
stage to t + h, g = 2 - sqrt 2; each stage by Newton on the exact Jacobian of the tables,
C(V) and the Miller terms; local error from the step's three derivatives, relative RTOL
and absolute ATOL; steps end on every breakpoint of the pins' waveforms).  Crossings of the
judged output's threshold are found on each accepted step's cubic Hermite interpolant.
Two engines run it: `integrate` here in numpy over a batch of cases at once (each case
keeps its own time and step; every array operation runs over the live cases together: the
reference, and the only one that records waveforms), and ifstac.dcalc.checks_jit, the
same loops compiled by numba, one case at a time (the default where numba is installed:
about 7 ms per run on sg13g2_dfrbp_1 against 0.2-0.6 s, same steps and results to 1e-15).

A check run is judged as ifstac.constraint.CheckBench.outcome judges a transistor-level
run (the output's final level; its delay from the causing edge, or its largest excursion
where it must hold), and the bisection is ifstac.constraint.Search itself, fed by CSM runs
in lock step over many searches; the reference delay of the pushout criterion comes from
the CSM's own far-apart run.  A run that fails to integrate is a FitError naming the
cell, check, state, slews and separation.
"""
from __future__ import annotations

import time as _time
from dataclasses import dataclass

import numpy as np

from ..constraint import GLITCH, CheckBench, Search, _lvl, start_search
from ..errors import FitError

RTOL = 1e-3              # local error tolerances (reports/checks_typ.md, 'Integrator tolerance')
ATOL = 1e-4              # V
HMAX = 100e-12           # s
MAX_ITER = 12
NEWTON_TOL = 1e-2
NEWTON_FIRST = 1.0
GROW = 3.0
MAX_STEPS = 200000
GAMMA = 2.0 - np.sqrt(2.0)
A2 = 1.0 / (GAMMA * (2.0 - GAMMA))
B2 = (1.0 - GAMMA) ** 2 / (GAMMA * (2.0 - GAMMA))
LTE = abs((-3 * GAMMA ** 2 + 4 * GAMMA - 2) / (12 * (2 - GAMMA)))
try:
    import numba  # noqa: F401  (the compiled integrator's dependency)
    JIT = True
except ImportError:
    JIT = False
SETTLE_T = 2e-9          # the seed is relaxed this long with the pins at rest (s)


class Packed:
    """A check model as arrays: the tables' values back to back (each on its own grid), C(V),
    the Miller pairs and the scatters that sum them into the nodes."""

    def __init__(self, m):
        self.m = m
        nodes, pins = list(m.nodes), list(m.pins)
        self.nodes, self.pins = nodes, pins
        nn, npn = len(nodes), len(pins)
        self.nn, self.npn = nn, npn
        ext = {n: i for i, n in enumerate(nodes + pins)}
        vals, base, strides, axes, outs, dims, lo, step, npt = [], [], [], [], [], [], [], [], []
        off = 0
        for g in m.groups:
            for o, t in g.tables.items():
                d = len(t.axes)
                a0 = t.axes[0]
                n = len(a0)
                for a in t.axes:
                    if len(a) != n or not np.allclose(a, a0):
                        raise FitError(f"{m.cell}: a check table's axes differ")
                st = [n ** (d - 1 - k) for k in range(d)] + [0] * (3 - d)
                ai = [ext[a] for a in t.names] + [0] * (3 - d)
                vals.append(t.values.ravel())
                base.append(off)
                off += t.values.size
                strides.append(st)
                axes.append(ai)
                outs.append(ext[o])
                dims.append(d)
                lo.append(float(a0[0]))
                step.append(float(a0[1] - a0[0]))
                npt.append(n)
        self.TV = np.concatenate(vals)
        self.base = np.array(base)
        self.stride = np.array(strides)
        self.ax = np.array(axes)
        self.lo = np.array(lo)[:, None]
        self.step = np.array(step)[:, None]
        self.top = np.array(npt)[:, None] - 1.0
        self.dims, self.outs = np.array(dims, np.int64), np.array(outs, np.int64)
        G = len(base)
        self.G = G
        self.OFF = np.array([[sum(((c >> k) & 1) * self.stride[g, k] for k in range(3)) for c in range(8)]
                             for g in range(G)])
        # scatters (sums by index, no BLAS: its threads only contend on a shared machine):
        # table g's current into node out_g; its gradient along a real axis k that is an
        # integrated node into dF[out_g, ax_gk] (pins and padding axes: none)
        self.F_sc = _Scatter(np.array(outs), nn)
        src, dst = [], []
        for g in range(G):
            for k in range(dims[g]):
                if self.ax[g, k] < nn:
                    src.append(g * 3 + k)
                    dst.append(outs[g] * nn + self.ax[g, k])
        self.J_src = np.array(src, int)
        self.J_sc = _Scatter(np.array(dst, int), nn * nn)
        self.caps = np.array([m.cap[n] for n in nodes])          # (nn, knots)
        self.kstep = m.vdd / (self.caps.shape[1] - 1)
        # Miller capacitances: pairs (node n, neighbour k), each Cm(V_n - V_k) piecewise linear
        # on its knots from -VDD to VDD (clamped); k a node or a pin
        self.Mc = np.diag([m.load.get(n, 0.0) for n in nodes])
        pn, pk, pc = [], [], []
        for i, n in enumerate(nodes):
            for k, c in m.miller[n].items():
                pn.append(i)
                pk.append(ext[k])
                pc.append(np.atleast_1d(np.asarray(c, float)))
        mk = max((len(c) for c in pc), default=1)
        self.pn, self.pk = np.array(pn, int), np.array(pk, int)
        self.pcap = np.array([np.full(mk, c[0]) if len(c) == 1 else c for c in pc]).reshape(len(pn), mk)
        self.mstep = 2 * m.vdd / max(mk - 1, 1)
        self.mlo = -m.vdd
        dyn = self.pk < nn
        self.p_dyn = np.nonzero(dyn)[0]
        self.p_pin = np.nonzero(~dyn)[0]
        self.M_diag = _Scatter(self.pn * nn + self.pn, nn * nn)
        self.M_off = _Scatter(self.pn[self.p_dyn] * nn + self.pk[self.p_dyn], nn * nn)
        self.F_pin = _Scatter(self.pn[self.p_pin], nn)

    # --- pieces of the right-hand side ---------------------------------------
    def tables(self, E: np.ndarray, jac: bool = True):
        """Currents into the nodes F (K, nn) at the extended voltages E (K, nn + npn), and
        with `jac` dF/dV over the nodes (K, nn, nn)."""
        K = E.shape[0]
        V = E[:, self.ax]                                           # (K, G, 3)
        u = np.clip((V - self.lo) / self.step, 0.0, self.top)
        u[~np.isfinite(u)] = 0.0             # a diverged Newton iterate: never index with NaN
        i = np.minimum(u.astype(np.int64), (self.top - 1).astype(np.int64))
        f = u - i
        flat = self.base + (i * self.stride).sum(-1)
        v = self.TV[flat[..., None] + self.OFF].reshape(K, self.G, 2, 2, 2)   # [b2][b1][b0]
        f0, f1, f2 = f[..., 0, None, None], f[..., 1, None], f[..., 2]
        d0 = v[..., 1] - v[..., 0]                                 # (K, G, 2, 2)
        a = v[..., 0] + d0 * f0
        d1 = a[..., 1] - a[..., 0]                                 # (K, G, 2)
        bb = a[..., 0] + d1 * f1
        d2 = bb[:, :, 1] - bb[:, :, 0]
        Ig = bb[:, :, 0] + d2 * f2                                  # (K, G)
        F = self.F_sc(Ig)
        if not jac:
            return F, None
        g1 = d1[:, :, 0] + (d1[:, :, 1] - d1[:, :, 0]) * f2
        e0 = d0[..., 0] + (d0[..., 1] - d0[..., 0]) * f1          # (K, G, 2)
        g0 = e0[:, :, 0] + (e0[:, :, 1] - e0[:, :, 0]) * f2
        inside = (V > self.lo) & (V < self.lo + self.top * self.step)
        D = np.stack([g0, g1, d2], -1) * inside / self.step        # (K, G, 3)
        J = self.J_sc(D.reshape(K, -1)[:, self.J_src]).reshape(K, self.nn, self.nn)
        return F, J

    def jit_arrays(self) -> tuple:
        """The model as the compiled integrator (ifstac.dcalc.checks_jit) takes it."""
        if getattr(self, "_jit", None) is None:
            i64 = lambda a: np.ascontiguousarray(a, np.int64)
            f64 = lambda a: np.ascontiguousarray(a, float)
            self._jit = (f64(self.TV), i64(self.base), i64(self.stride), i64(self.ax), i64(self.dims),
                         f64(self.lo[:, 0]), f64(self.step[:, 0]), f64(self.top[:, 0]), i64(self.outs),
                         f64(self.caps), float(self.kstep), f64(np.diag(self.Mc)), i64(self.pn), i64(self.pk),
                         f64(self.pcap), float(self.mlo), float(self.mstep))
        return self._jit

    def miller(self, E):
        """Cm of every pair at the extended voltages (K, pairs), and dCm/dV_n."""
        if not len(self.pn):
            z = np.zeros((E.shape[0], 0))
            return z, z
        d = E[:, self.pn] - E[:, self.pk]
        top = self.pcap.shape[1] - 1
        if top == 0:
            c = np.broadcast_to(self.pcap[:, 0], d.shape)
            return c, np.zeros_like(d)
        u = (d - self.mlo) / self.mstep
        inside = (u > 0) & (u < top)
        u = np.clip(u, 0, top)
        u[~np.isfinite(u)] = 0.0
        i = np.minimum(u.astype(np.int64), top - 1)
        f = u - i
        r = np.arange(len(self.pn))
        c0, c1 = self.pcap[r, i], self.pcap[r, i + 1]
        return c0 + (c1 - c0) * f, (c1 - c0) / self.mstep * inside

    def capv(self, X):
        u = X / self.kstep
        top = self.caps.shape[1] - 1
        inside = (u > 0) & (u < top)
        u = np.clip(u, 0, top)
        u[~np.isfinite(u)] = 0.0
        i = np.minimum(u.astype(np.int64), top - 1)
        f = u - i
        r = np.arange(self.nn)
        c0, c1 = self.caps[r, i], self.caps[r, i + 1]
        return c0 + (c1 - c0) * f, (c1 - c0) / self.kstep * inside


class _Scatter:
    """y[:, dst[j]] += x[:, j] for every j, by sorted reduceat (dst may repeat)."""

    def __init__(self, dst: np.ndarray, n: int):
        self.order = np.argsort(dst, kind="stable")
        d = dst[self.order]
        self.starts = np.nonzero(np.r_[True, d[1:] != d[:-1]])[0] if len(d) else np.zeros(0, int)
        self.cols = d[self.starts] if len(d) else d
        self.n = n

    def __call__(self, x: np.ndarray) -> np.ndarray:
        y = np.zeros((x.shape[0], self.n))
        if len(self.cols):
            y[:, self.cols] = np.add.reduceat(x[:, self.order], self.starts, axis=1)
        return y


@dataclass
class Case:
    """One CSM run: pins as piecewise-linear waveforms from t0 to t1, the judged output."""
    x0: np.ndarray            # node voltages at t0
    t0: float
    t1: float
    pin_t: np.ndarray         # (npn, 4) breakpoint times (constant before the first, after the last)
    pin_v: np.ndarray         # (npn, 4) values
    out: int = 0              # judged node index
    level: float = 0.0        # its threshold (V)
    direction: int = 0        # +1 rising, -1 falling, 0 none
    before: float = 0.0       # its level before (V), for the excursion
    name: str = ""


@dataclass
class Run:
    t_cross: float            # last crossing of the level in the direction (NaN: none)
    x_end: np.ndarray
    max_dev: float
    steps: int
    wave: tuple | None = None  # (t, X) when recorded


def _pins(pt, pv, t, left: bool):
    """Pin values and slopes (K, npn) at times t (K,); slopes left- or right-continuous."""
    tt = t[:, None, None]
    seg_lo, seg_hi = pt[:, :, :-1], pt[:, :, 1:]
    v = pv[:, :, 0].copy()
    s = np.zeros_like(v)
    for j in range(pt.shape[2] - 1):
        a, b_ = pt[:, :, j], pt[:, :, j + 1]
        dt = np.where(b_ > a, b_ - a, 1.0)
        sl = np.where(b_ > a, (pv[:, :, j + 1] - pv[:, :, j]) / dt, 0.0)
        tc = t[:, None]
        frac = np.clip((tc - a) / dt, 0.0, 1.0)
        v = np.where(tc >= a, pv[:, :, j] + (pv[:, :, j + 1] - pv[:, :, j]) * np.where(b_ > a, frac, 1.0), v)
        on = (tc > a) & (tc <= b_) if left else (tc >= a) & (tc < b_)
        s = np.where(on, sl, s)
    return v, s


def integrate(P: Packed, cases: list[Case], rtol=RTOL, atol=ATOL, hmax=HMAX, record=False,
              engine: str | None = None) -> list[Run]:
    """Every case from its x0 at t0 to t1.  engine: "jit" (ifstac.dcalc.checks_jit, numba;
    the default where numba is installed and nothing is recorded) or "numpy" (here, the
    batch over cases; the reference)."""
    if engine is None:
        engine = "jit" if (JIT and not record) else "numpy"
    if engine == "jit":
        from . import checks_jit
        res = checks_jit.integrate(P, cases, rtol, atol, hmax * P.m.tscale, MAX_ITER, NEWTON_TOL, NEWTON_FIRST,
                                   GROW, MAX_STEPS)
        out = []
        for c, (st, steps, tc, md, xe) in zip(cases, res):
            if st != 0:
                why = {1: "Newton did not converge", 2: f"more than {MAX_STEPS} steps", 3: "non-finite state"}[st]
                raise FitError(f"CSM check run {c.name}: {why}")
            out.append(Run(tc, xe, md, steps))
        return out
    K, nn = len(cases), P.nn
    ts = P.m.tscale
    hmax = hmax * ts
    X = np.array([c.x0 for c in cases], float)
    t = np.array([c.t0 for c in cases], float)
    t1 = np.array([c.t1 for c in cases], float)
    pt = np.array([c.pin_t for c in cases], float)
    pv = np.array([c.pin_v for c in cases], float)
    # breakpoints: every pin breakpoint inside (t0, t1), then t1
    bps = []
    for c in cases:
        b = sorted({float(x) for x in c.pin_t.ravel() if c.t0 < x < c.t1} | {c.t1})
        bps.append(b)
    nb = max(len(b) for b in bps)
    BP = np.full((K, nb), np.inf)
    for k, b in enumerate(bps):
        BP[k, :len(b)] = b
    kb = np.zeros(K, int)
    out = np.array([c.out for c in cases])
    lvl = np.array([c.level for c in cases])
    dirn = np.array([c.direction for c in cases])
    before = np.array([c.before for c in cases])
    tcross = np.full(K, np.nan)
    maxdev = np.abs(X[np.arange(K), out] - before)
    h = np.full(K, 1e-13)
    hp = np.zeros(K)
    Z = np.zeros((K, nn))
    Zp = np.zeros((K, nn))
    fresh = np.ones(K, bool)
    alive = np.ones(K, bool)
    steps = np.zeros(K, int)
    rec = [([c.t0], [c.x0.copy()]) for c in cases] if record else None
    Mc = P.Mc
    eye = np.arange(nn)

    def parts(x, pvv, ps, jac=True):
        """F (table currents and the pins' Miller currents), dF/dx, M, dC/dV, Cm, dCm."""
        E = np.concatenate([x, pvv], axis=1)
        F, J = P.tables(E, jac)
        cm, dcm = P.miller(E)
        if len(P.p_pin):
            F = F + P.F_pin(cm[:, P.p_pin] * ps[:, P.pk[P.p_pin] - nn])
        c, dc = P.capv(x)
        M = np.repeat(Mc[None], len(x), axis=0)
        M[:, eye, eye] += c
        Mf = M.reshape(len(x), -1)
        Mf += P.M_diag(cm)
        if len(P.p_dyn):
            Mf -= P.M_off(cm[:, P.p_dyn])
        return F, J, M, dc, dcm

    def derivative(idx, x, tt):
        pvv, ps = _pins(pt[idx], pv[idx], tt, left=False)
        F, J, M, dc, dcm = parts(x, pvv, ps, jac=False)
        return np.linalg.solve(M, F[..., None])[..., 0]

    def newton(idx, x, B, ch, tt, wgt):
        """Solve M(x) (x - B)/ch = F(t, x) by Newton from the prediction x (in place), on the
        exact Jacobian: M/ch - dF/dx + d(M z)/dx."""
        pv_all, ps_all = _pins(pt[idx], pv[idx], tt, left=True)
        conv = np.zeros(len(idx), bool)
        bad = np.zeros(len(idx), bool)
        for it in range(MAX_ITER):
            a = np.nonzero(~conv & ~bad)[0]
            if not len(a):
                break
            xa = x[a]
            z = (xa - B[a]) / ch[a, None]
            F, Jt, M, dc, dcm = parts(xa, pv_all[a], ps_all[a])
            R = F - np.einsum("kij,kj->ki", M, z)
            Jn = M / ch[a, None, None] - Jt
            Jn[:, eye, eye] += dc * z
            if len(P.pn):                 # d(M z)/dx of the voltage-dependent Miller terms
                zk = np.concatenate([z, ps_all[a]], axis=1)[:, P.pk]
                q = dcm * (z[:, P.pn] - zk)
                Jf = Jn.reshape(len(a), -1)
                Jf += P.M_diag(q)
                if len(P.p_dyn):
                    Jf -= P.M_off(q[:, P.p_dyn])
            try:
                dx = np.linalg.solve(Jn, R[..., None])[..., 0]
            except np.linalg.LinAlgError:          # a singular case: the others go on, it fails
                dx = np.full_like(R, np.nan)       # (NaN) and its step is retried shorter
                for q in range(len(a)):
                    try:
                        dx[q] = np.linalg.solve(Jn[q], R[q])
                    except np.linalg.LinAlgError:
                        pass
            x[a] = xa + dx
            e = np.max(np.abs(dx) / wgt[a], axis=1)
            fin = np.isfinite(e)
            bad[a[~fin]] = True
            conv[a[fin & (e < (NEWTON_FIRST if it == 0 else NEWTON_TOL))]] = True
        ok = conv & ~bad
        return ok, (x - B) / ch[:, None]

    while alive.any():
        idx = np.nonzero(alive)[0]
        f = idx[fresh[idx]]
        if len(f):
            Z[f] = derivative(f, X[f], t[f])
            fresh[f] = False
            hp[f] = 0.0
        tb = BP[idx, kb[idx]]
        hh = np.minimum(h[idx], hmax)
        hit = t[idx] + 1.05 * hh >= tb
        hh = np.where(hit, tb - t[idx], hh)
        x, z, zp = X[idx], Z[idx], Zp[idx]
        wgt = atol + rtol * np.abs(x)
        ch = 0.5 * GAMMA * hh
        hg = GAMMA * hh
        h2 = (1 - GAMMA) * hh
        B = x + ch[:, None] * z
        hpi = hp[idx]
        corr = np.where((hpi > 0)[:, None], 0.5 * hg[:, None] ** 2 * (z - zp) / np.where(hpi > 0, hpi, 1.0)[:, None], 0.0)
        xg = x + hg[:, None] * z + corr
        ok1, zg = newton(idx, xg, B, ch, t[idx] + hg, wgt)
        B2 = A2 * xg - B2_ * x
        x1 = xg + h2[:, None] * zg + 0.5 * (h2 ** 2 / hg)[:, None] * (zg - z)
        ok2, z1 = newton(idx, x1, B2, ch, t[idx] + hh, wgt)
        ok = ok1 & ok2
        steps[idx] += 1
        if (steps[idx] > MAX_STEPS).any():
            k = idx[np.argmax(steps[idx])]
            raise FitError(f"CSM check run {cases[k].name}: more than {MAX_STEPS} steps")
        dd = (z1 - zg) / (1 - GAMMA) - (zg - z) / GAMMA
        err = np.max(2.0 * LTE * hh[:, None] * np.abs(dd) / wgt, axis=1)
        err = np.where(ok, err, np.inf)
        nf = ok & ~np.isfinite(err)
        if nf.any():
            raise FitError(f"CSM check run {cases[idx[np.argmax(nf)]].name}: non-finite state")
        acc = ok & (err <= 1.0)
        rej = ~acc
        # rejected: Newton failure -> h/4; error -> shrink
        hn = np.where(~ok, hh * 0.25, hh * np.maximum(0.2, 0.9 * np.power(np.maximum(err, 1e-30), -1 / 3)))
        small = rej & (hn < 1e-20)
        if small.any():
            k = idx[np.argmax(small)]
            raise FitError(f"CSM check run {cases[k].name}: Newton did not converge at t={t[k]:.4e} s")
        h[idx[rej]] = hn[rej]
        a = np.nonzero(acc)[0]
        if len(a):
            ia = idx[a]
            o = out[ia]
            v0, v1 = x[a, o], x1[a, o]
            d0, d1 = z[a, o], z1[a, o]
            L = lvl[ia]
            cr = ((dirn[ia] > 0) & (v0 < L) & (v1 >= L)) | ((dirn[ia] < 0) & (v0 > L) & (v1 <= L))
            if cr.any():
                th = _root(v0[cr], v1[cr], d0[cr], d1[cr], hh[a][cr], L[cr])
                tcross[ia[cr]] = t[ia[cr]] + hh[a][cr] * th
            maxdev[ia] = np.maximum(maxdev[ia], np.abs(v1 - before[ia]))
            Zp[ia] = z[a]
            X[ia] = x1[a]
            Z[ia] = z1[a]
            hp[ia] = hh[a]
            ht = hit[a]
            t[ia] = np.where(ht, tb[a], t[ia] + hh[a])
            kb[ia[ht]] += 1
            fresh[ia[ht]] = True
            fac = np.where(err[a] < 1e-6, GROW, np.minimum(GROW, 0.9 * np.power(np.maximum(err[a], 1e-30), -1 / 3)))
            h[ia] = hh[a] * np.maximum(fac, 0.2)
            done = t[ia] >= t1[ia]
            alive[ia[done]] = False
            if record:
                for q, k in enumerate(ia):
                    rec[k][0].append(t[k])
                    rec[k][1].append(X[k].copy())
    return [Run(tcross[k], X[k].copy(), maxdev[k], int(steps[k]),
                (np.array(rec[k][0]), np.array(rec[k][1])) if record else None) for k in range(K)]


B2_ = B2


def _root(v0, v1, d0, d1, h, level):
    a = np.zeros_like(v0)
    b = np.ones_like(v0)
    fa = v0 - level
    for _ in range(50):
        m = 0.5 * (a + b)
        t2, t3 = m * m, m * m * m
        fm = (2 * t3 - 3 * t2 + 1) * v0 + (t3 - 2 * t2 + m) * h * d0 + (-2 * t3 + 3 * t2) * v1 + (t3 - t2) * h * d1 - level
        same = ((fm < 0) == (fa < 0)) & (fm != 0)
        a = np.where(same, m, a)
        fa = np.where(same, fm, fa)
        b = np.where(same, b, m)
    return 0.5 * (a + b)


# --- check runs -------------------------------------------------------------------
class CsmBench:
    """One check at one (constrained, related) slew point, run through the CSM: the times,
    the wanted outcome and the judgement of ifstac.constraint.CheckBench."""

    def __init__(self, P: Packed, bench, check, slew_pin: float, slew_rel: float, parent):
        self.P, self.b, self.c = P, bench, check
        self.cb = CheckBench(bench, check, slew_pin, slew_rel, parent)
        m = P.m
        if list(m.pins) != [check.pin, check.related] and list(m.pins) != [check.related, check.pin]:
            raise FitError(f"{m.cell}: check model of pins {m.pins} cannot run {check.name}")
        vec = bench.vec(check.state)
        for p, lv in m.consts.items():
            if vec[p] != lv:
                raise FitError(f"{m.cell}: check model holds {p}={lv}, {check.name} is in {p}={vec[p]}")
        self.label = bench.state_label(check.state)
        self.vec = vec
        before, after, cause = self.cb.expected()
        self.before, self.after, self.cause = before, after, cause
        thr = self.cb.thr
        rise = after > before
        self.level = (thr["output_threshold_rise"] if rise else thr["output_threshold_fall"]) * m.vdd
        self.out = P.nodes.index(check.output)

    def case(self, x: float) -> Case:
        cb, c, m = self.cb, self.c, self.P.m
        tp, tr = cb.times(x)
        vdd = m.vdd
        edges = {c.pin: (tp - cb._mid(c.pin_edge == "rise", cb.fp), cb.fp, _lvl(c.pin_edge)),
                 c.related: (tr - cb._mid(c.related_edge == "rise", cb.fr), cb.fr, _lvl(c.related_edge))}
        pt = np.zeros((len(m.pins), 4))
        pv = np.zeros((len(m.pins), 4))
        for k, p in enumerate(m.pins):
            t0, full, lv = edges[p]
            pt[k] = [t0, t0 + full, t0 + full, t0 + full]
            pv[k] = [self.vec[p] * vdd, lv * vdd, lv * vdd, lv * vdd]
        start = min(pt[:, 0]) - 0.2e-9 * m.tscale
        t_end = max(tp, tr) + cb.fp + cb.fr + 2e-9 * m.tscale
        d = 0 if self.cause is None else (1 if self.after > self.before else -1)
        return Case(rest_point(self.P, self.label, {p: self.vec[p] * vdd for p in m.pins}), start, t_end, pt, pv, self.out, self.level, d,
                    self.before * vdd, f"{m.cell} {c.name} state {self.label} slews {cb.sp:.4g}/{cb.sr:.4g} s x={x:.4e} s")

    def outcome(self, run: Run, x: float) -> float | None:
        """As CheckBench.outcome, on the CSM run."""
        vdd = self.P.m.vdd
        v = run.x_end[self.out]
        if (v > vdd / 2) != bool(self.after) or abs(v - self.after * vdd) > GLITCH * vdd:
            return None
        if self.cause is None:
            return 0.0 if run.max_dev <= GLITCH * vdd else None
        if not np.isfinite(run.t_cross):
            return None
        tp, tr = self.cb.times(x)
        return run.t_cross - (tp if self.cause == "pin" else tr)


def rest_point(P: Packed, label: str, pins: dict) -> np.ndarray:
    """The model's own rest point in a state: the state's seed (transistor-level, settled)
    integrated SETTLE_T with the pins at rest (`pins`: pin -> V).  Every node but the stack
    nets (which float between off transistors and move by leakage alone) must stay within 5%
    of VDD of its seed: the model holds the state the transistors hold."""
    cache = P.__dict__.setdefault("_rest", {})
    if label in cache:
        return cache[label]
    m = P.m
    if label not in m.seeds:
        raise FitError(f"{m.cell}: the check model has no seed for state {label} (has {sorted(m.seeds)})")
    x0 = np.array([m.seeds[label][n] for n in P.nodes])
    pv = np.array([[pins[p]] * 4 for p in P.pins])
    pt = np.zeros_like(pv)
    (r,) = integrate(P, [Case(x0, 0.0, SETTLE_T * m.tscale, pt, pv, 0, 0.0, 0, 0.0, f"{m.cell} rest in {label}")])
    off = np.abs(r.x_end - x0) * np.array([n not in m.stacks for n in P.nodes])
    if off.max() > 0.05 * m.vdd:
        k = int(np.argmax(off))
        raise FitError(f"{m.cell}: the check model does not hold state {label}: {P.nodes[k]} moves from "
                       f"{x0[k]:.3f} V to {r.x_end[k]:.3f} V at rest")
    cache[label] = r.x_end.copy()
    return cache[label]


@dataclass
class Point:
    """A CSM bisection: its bench, the Search of ifstac.constraint, its cost."""
    cs: CsmBench
    search: Search
    seconds: float = 0.0


def start_point(P: Packed, bench, check, slew_pin, slew_rel, parent) -> Point:
    cs = CsmBench(P, bench, check, slew_pin, slew_rel, parent)
    return Point(cs, start_search(cs.cb))


def run_points(points: list[Point], rtol=RTOL, atol=ATOL) -> list[float]:
    """Every bisection in lock step: one CSM run per live search per round, each round one
    batch of the integrator (grouped by model).  Returns the values (s); each Point's
    search.runs and seconds (its share of each round's time) are its cost."""
    while True:
        live = [(p, p.search.next_x()) for p in points if p.search.stage != "done"]
        if not live:
            return [p.search.value for p in points]
        by: dict[int, list] = {}
        for p, x in live:
            by.setdefault(id(p.cs.P), []).append((p, x))
        for group in by.values():
            t0 = _time.perf_counter()
            cases = [p.cs.case(x) for p, x in group]
            runs = integrate(group[0][0].cs.P, cases, rtol=rtol, atol=atol)
            dt = (_time.perf_counter() - t0) / len(group)
            for (p, x), r, cs in zip(group, runs, cases):
                p.seconds += dt
                p.search.feed(x, p.cs.outcome(r, x), f"CSM run of {cs.name}")


def check_families(bench, states) -> tuple[dict, dict]:
    """The cell's candidate checks but pulse widths ({(kind, pin, edge): [Check]}) and the
    families one check model serves each ({family key: [Check]}, ifstac.csm.checkmodel.family_key),
    in the order `characterise` builds them (a family's model file is keyed by its checks)."""
    from ..constraint import candidate_checks
    from ..csm.checkmodel import family_key
    cands = {k: v for k, v in candidate_checks(bench, states).items() if k[0] != "mpw"}
    fams: dict = {}
    for v in cands.values():
        for c in v:
            fams.setdefault(family_key(c, bench), []).append(c)
    return cands, fams


def characterise(benches: list, runner, idx: list[float], build=None) -> dict:
    """Setup, hold, recovery and removal tables of every bench's cell through the CSM, the
    counterpart of ifstac.constraint.characterise for those kinds (pulse widths stay there):
    a check model per family of candidate checks (ifstac.csm.checkmodel.build_family); every
    candidate state is searched at every point of idx x idx and each entry is the largest of them
    (the worst state at one point need not be the worst at another), the table named by the
    worst state at the index's second point.  Returns {cell: [constraint.CheckTable]}."""
    from ..constraint import CheckTable, pick_point, table_check
    from ..csm.checkmodel import build_family
    from ..sim import side_by_side
    s = pick_point(idx)
    out: dict = {}
    per = []
    for b in benches:
        states, parent = b.explore()
        cands, fams = check_families(b, states)
        per.append((b, parent, cands, fams))
    # every family's model of every cell built side by side (each steps its own training searches)
    built = iter(side_by_side(*[lambda b=b, parent=parent, checks=checks: build_family(b, parent, checks, runner, build)
                                for b, parent, _, fams in per for checks in fams.values()]))
    for b, parent, cands, fams in per:
        packed = {}
        for fk, checks in fams.items():
            P = Packed(next(built))
            for c in checks:
                packed[c] = P
        # every candidate state at every index point (a CSM bisection is cheap): each entry the
        # largest over the states there, the table named by the worst at the second point
        pts = {k: [[start_point(packed[c], b, c, sp, sr, parent) for c in v] for sp in idx for sr in idx]
               for k, v in cands.items()}
        run_points([p for v in pts.values() for at in v for p in at])
        tables = []
        for k, v in pts.items():
            vals = [max(p.search.value for p in at) for at in v]
            at = v[idx.index(s) * len(idx) + idx.index(s)]
            w = max(range(len(at)), key=lambda i: at[i].search.value)
            tables.append(CheckTable(table_check(cands[k][w], cands[k]), list(idx), list(idx),
                                     np.array(vals).reshape(len(idx), len(idx)),
                                     sum(p.search.runs for at in v for p in at)))
        out[b.cell.name] = tables
    return out
