"""The check-model integrator of ifstac.dcalc.checks compiled with numba: the same equations,
scheme, tolerances and judgement, one case at a time in scalar loops.

ifstac.dcalc.checks.integrate (numpy over a batch of cases) is the reference; this module is
its fast path (tests/unit/test_check_integrator.py holds the two to each other and to the
analytic cases).  numba compiles on first use and caches the machine code beside this file
(`cache=True`); without numba, ifstac.dcalc.checks runs its numpy integrator.
"""
from __future__ import annotations

import numpy as np
from numba import njit

GAMMA = 2.0 - np.sqrt(2.0)
A2 = 1.0 / (GAMMA * (2.0 - GAMMA))
B2 = (1.0 - GAMMA) ** 2 / (GAMMA * (2.0 - GAMMA))
LTE = abs((-3 * GAMMA ** 2 + 4 * GAMMA - 2) / (12 * (2 - GAMMA)))

OK, NEWTON_FAIL, TOO_MANY_STEPS, NOT_FINITE = 0, 1, 2, 3


@njit(cache=True)
def _pins(pt, pv, t, left, pvv, ps):
    for p in range(pt.shape[0]):
        v = pv[p, 0]
        s = 0.0
        for j in range(pt.shape[1] - 1):
            a, b = pt[p, j], pt[p, j + 1]
            if t >= a:
                if b > a:
                    fr = (t - a) / (b - a)
                    fr = 0.0 if fr < 0.0 else (1.0 if fr > 1.0 else fr)
                    v = pv[p, j] + (pv[p, j + 1] - pv[p, j]) * fr
                else:
                    v = pv[p, j + 1]
            if b > a:
                on = (t > a and t <= b) if left else (t >= a and t < b)
                if on:
                    s = (pv[p, j + 1] - pv[p, j]) / (b - a)
        pvv[p] = v
        ps[p] = s


@njit(cache=True)
def _eval(x, pvv, ps, jac, TV, base, stride, ax, dims, lo, step, top, out, caps, kstep, load,
          pn, pk, pcap, mlo, mstep, F, J, M, dc, cm, dcm):
    """F (table and pin-Miller currents), J = dF/dx (if jac), M, dC/dV, Cm, dCm/dV_n."""
    nn = x.shape[0]
    E = np.empty(nn + pvv.shape[0])
    E[:nn] = x
    E[nn:] = pvv
    for r in range(nn):
        F[r] = 0.0
        for c in range(nn):
            M[r, c] = 0.0
            if jac:
                J[r, c] = 0.0
    ii = np.empty(3, np.int64)
    ff = np.empty(3)
    din = np.empty(3)
    for g in range(base.shape[0]):
        d = dims[g]
        for k in range(d):
            v = E[ax[g, k]]
            u = (v - lo[g]) / step[g]
            if not (u > 0.0):                      # NaN too: never index with it
                ii[k], ff[k], din[k] = 0, 0.0, 0.0
            elif u >= top[g]:
                ii[k], ff[k], din[k] = int(top[g]) - 1, 1.0, 0.0
            else:
                ii[k] = int(u)
                ff[k] = u - ii[k]
                din[k] = 1.0 / step[g]
        val = 0.0
        g0 = 0.0
        g1 = 0.0
        g2 = 0.0
        for c in range(1 << d):
            off = base[g]
            w0 = w1 = w2 = 1.0
            s0 = s1 = s2 = 1.0
            for k in range(d):
                bit = (c >> k) & 1
                off += (ii[k] + bit) * stride[g, k]
                wk = ff[k] if bit else 1.0 - ff[k]
                sk = 1.0 if bit else -1.0
                if k == 0:
                    w0, s0 = wk, sk
                elif k == 1:
                    w1, s1 = wk, sk
                else:
                    w2, s2 = wk, sk
            tv = TV[off]
            val += w0 * w1 * w2 * tv
            if jac:
                g0 += s0 * w1 * w2 * tv
                g1 += w0 * s1 * w2 * tv
                g2 += w0 * w1 * s2 * tv
        o = out[g]
        F[o] += val
        if jac:
            for k in range(d):
                a = ax[g, k]
                if a < nn:
                    gk = g0 if k == 0 else (g1 if k == 1 else g2)
                    J[o, a] += gk * din[k]
    # C(V) on its knots, the loads
    nk = caps.shape[1]
    for n in range(nn):
        u = x[n] / kstep
        if not (u > 0.0):
            c, s = caps[n, 0], 0.0
        elif u >= nk - 1:
            c, s = caps[n, nk - 1], 0.0
        else:
            i = int(u)
            s = (caps[n, i + 1] - caps[n, i]) / kstep
            c = caps[n, i] + (caps[n, i + 1] - caps[n, i]) * (u - i)
        M[n, n] += c + load[n]
        dc[n] = s
    # Miller pairs: Cm(V_n - V_k)
    mk = pcap.shape[1]
    for p in range(pn.shape[0]):
        n, k = pn[p], pk[p]
        u = (E[n] - E[k] - mlo) / mstep
        if mk == 1:
            c, s = pcap[p, 0], 0.0
        elif not (u > 0.0):
            c, s = pcap[p, 0], 0.0
        elif u >= mk - 1:
            c, s = pcap[p, mk - 1], 0.0
        else:
            i = int(u)
            s = (pcap[p, i + 1] - pcap[p, i]) / mstep
            c = pcap[p, i] + (pcap[p, i + 1] - pcap[p, i]) * (u - i)
        cm[p], dcm[p] = c, s
        M[n, n] += c
        if k < nn:
            M[n, k] -= c
        else:
            F[n] += c * ps[k - nn]


@njit(cache=True)
def _solve(A, b):
    """A x = b in place (b becomes x); partial pivoting.  False when singular."""
    n = A.shape[0]
    for k in range(n):
        p = k
        big = abs(A[k, k])
        for r in range(k + 1, n):
            if abs(A[r, k]) > big:
                big = abs(A[r, k])
                p = r
        if big == 0.0 or not np.isfinite(big):
            return False
        if p != k:
            for c in range(n):
                A[k, c], A[p, c] = A[p, c], A[k, c]
            b[k], b[p] = b[p], b[k]
        for r in range(k + 1, n):
            m = A[r, k] / A[k, k]
            if m != 0.0:
                for c in range(k + 1, n):
                    A[r, c] -= m * A[k, c]
                b[r] -= m * b[k]
    for k in range(n - 1, -1, -1):
        s = b[k]
        for c in range(k + 1, n):
            s -= A[k, c] * b[c]
        b[k] = s / A[k, k]
    return True


@njit(cache=True)
def _hermite(v0, v1, d0, d1, h, th):
    t2 = th * th
    t3 = t2 * th
    return (2 * t3 - 3 * t2 + 1) * v0 + (t3 - 2 * t2 + th) * h * d0 + (-2 * t3 + 3 * t2) * v1 + (t3 - t2) * h * d1


@njit(cache=True)
def _root(v0, v1, d0, d1, h, level):
    a, b = 0.0, 1.0
    fa = v0 - level
    for _ in range(60):
        m = 0.5 * (a + b)
        fm = _hermite(v0, v1, d0, d1, h, m) - level
        if (fm < 0) == (fa < 0) and fm != 0.0:
            a, fa = m, fm
        else:
            b = m
    return 0.5 * (a + b)


@njit(cache=True)
def run_case(x0, t0, t1, pt, pv, oi, level, direction, before, rtol, atol, hmax, max_iter, newton_tol,
             newton_first, grow, max_steps,
             TV, base, stride, ax, dims, lo, step, top, out, caps, kstep, load, pn, pk, pcap, mlo, mstep):
    """One case: returns (status, steps, t_cross, max_dev, x_end)."""
    nn = x0.shape[0]
    npn = pt.shape[0]
    npair = pn.shape[0]
    x = x0.copy()
    z = np.zeros(nn)
    zp = np.zeros(nn)
    xg = np.empty(nn)
    zg = np.empty(nn)
    x1 = np.empty(nn)
    z1 = np.empty(nn)
    B = np.empty(nn)
    wgt = np.empty(nn)
    F = np.empty(nn)
    J = np.empty((nn, nn))
    M = np.empty((nn, nn))
    Jn = np.empty((nn, nn))
    R = np.empty(nn)
    dc = np.empty(nn)
    cm = np.empty(npair)
    dcm = np.empty(npair)
    pvv = np.empty(npn)
    ps = np.empty(npn)
    # breakpoints: every pin breakpoint inside (t0, t1), then t1
    bp = np.sort(pt.ravel())
    nb = 0
    bps = np.empty(bp.shape[0] + 1)
    for q in range(bp.shape[0]):
        if bp[q] > t0 and bp[q] < t1 and (nb == 0 or bp[q] > bps[nb - 1]):
            bps[nb] = bp[q]
            nb += 1
    bps[nb] = t1
    nb += 1
    kb = 0
    t = t0
    h = 1e-13
    hp = 0.0
    steps = 0
    fresh = True
    tcross = np.nan
    maxdev = abs(x[oi] - before)
    status = OK

    while t < t1:
        tb = bps[kb]
        if fresh:
            _pins(pt, pv, t, False, pvv, ps)
            _eval(x, pvv, ps, False, TV, base, stride, ax, dims, lo, step, top, out, caps, kstep, load,
                  pn, pk, pcap, mlo, mstep, F, J, M, dc, cm, dcm)
            for r in range(nn):
                z[r] = F[r]
            if not _solve(M, z):
                status = NEWTON_FAIL
                break
            fresh = False
            hp = 0.0
        hh = min(h, hmax)
        hit = t + 1.05 * hh >= tb
        if hit:
            hh = tb - t
        for r in range(nn):
            wgt[r] = atol + rtol * abs(x[r])
        ch = 0.5 * GAMMA * hh
        hg = GAMMA * hh
        h2 = (1 - GAMMA) * hh
        ok = True
        for stage in range(2):
            if stage == 0:
                tt = t + hg
                for r in range(nn):
                    B[r] = x[r] + ch * z[r]
                    xg[r] = x[r] + hg * z[r] + (0.5 * hg * hg * (z[r] - zp[r]) / hp if hp > 0.0 else 0.0)
                xs, zs = xg, zg
            else:
                tt = t + hh
                for r in range(nn):
                    B[r] = A2 * xg[r] - B2 * x[r]
                    x1[r] = xg[r] + h2 * zg[r] + 0.5 * h2 * h2 * (zg[r] - z[r]) / hg
                xs, zs = x1, z1
            _pins(pt, pv, tt, True, pvv, ps)
            conv = False
            for it in range(max_iter):
                for r in range(nn):
                    zs[r] = (xs[r] - B[r]) / ch
                _eval(xs, pvv, ps, True, TV, base, stride, ax, dims, lo, step, top, out, caps, kstep, load,
                      pn, pk, pcap, mlo, mstep, F, J, M, dc, cm, dcm)
                for r in range(nn):
                    acc = F[r]
                    for c in range(nn):
                        acc -= M[r, c] * zs[c]
                        Jn[r, c] = M[r, c] / ch - J[r, c]
                    R[r] = acc
                    Jn[r, r] += dc[r] * zs[r]
                for p in range(npair):
                    n, k = pn[p], pk[p]
                    zk = zs[k] if k < nn else ps[k - nn]
                    q = dcm[p] * (zs[n] - zk)
                    Jn[n, n] += q
                    if k < nn:
                        Jn[n, k] -= q
                if not _solve(Jn, R):
                    break
                big = 0.0
                for r in range(nn):
                    xs[r] += R[r]
                    e = abs(R[r]) / wgt[r]
                    if e > big:
                        big = e
                if not np.isfinite(big):
                    break
                if big < (newton_first if it == 0 else newton_tol):
                    conv = True
                    break
            if not conv:
                ok = False
                break
            for r in range(nn):
                zs[r] = (xs[r] - B[r]) / ch
        steps += 1
        if steps > max_steps:
            status = TOO_MANY_STEPS
            break
        if not ok:
            h = hh * 0.25
            if h < 1e-20:
                status = NEWTON_FAIL
                break
            continue
        err = 0.0
        for r in range(nn):
            dd = (z1[r] - zg[r]) / (1 - GAMMA) - (zg[r] - z[r]) / GAMMA
            e = 2.0 * LTE * hh * abs(dd) / wgt[r]
            if e > err:
                err = e
        if not np.isfinite(err):
            status = NOT_FINITE
            break
        if err > 1.0:
            h = hh * max(0.2, 0.9 * err ** (-1.0 / 3.0))
            if h < 1e-20:
                status = NEWTON_FAIL
                break
            continue
        v0, v1 = x[oi], x1[oi]
        if (direction > 0 and v0 < level and v1 >= level) or (direction < 0 and v0 > level and v1 <= level):
            tcross = t + hh * _root(v0, v1, z[oi], z1[oi], hh, level)
        d = abs(v1 - before)
        if d > maxdev:
            maxdev = d
        for r in range(nn):
            zp[r] = z[r]
            x[r] = x1[r]
            z[r] = z1[r]
        hp = hh
        if hit:
            t = tb
            kb += 1
            fresh = True
        else:
            t += hh
        fac = grow if err < 1e-6 else min(grow, 0.9 * err ** (-1.0 / 3.0))
        h = hh * max(fac, 0.2)
    return status, steps, tcross, maxdev, x


def integrate(P, cases, rtol, atol, hmax, max_iter, newton_tol, newton_first, grow, max_steps):
    """Every case through run_case; returns [(status, steps, t_cross, max_dev, x_end)]."""
    T = P.jit_arrays()
    out = []
    for c in cases:
        pt = np.ascontiguousarray(c.pin_t, float)
        pv = np.ascontiguousarray(c.pin_v, float)
        out.append(run_case(np.asarray(c.x0, float), float(c.t0), float(c.t1), pt, pv, int(c.out), float(c.level),
                            int(c.direction), float(c.before), rtol, atol, hmax, max_iter, newton_tol, newton_first,
                            grow, max_steps, *T))
    return out
