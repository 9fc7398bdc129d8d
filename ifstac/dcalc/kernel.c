/* The inner loop of the batch CSM integrator (ifstac/dcalc/batch.py builds, loads and calls it).

One case is the ODE of ifstac/dcalc/csm.py, M(x) dx/dt = F(t, x), over the state
x = [chain nodes..., output, far end of the pi load, input pin]:

- node rows: the table current into the node; C(V) on the diagonal plus the constant
  Miller capacitances (Mc); the output row adds the output's Miller C(V(out)) to its
  driver's input (ivcol: vint, or the pin where the pin drives the output stage), C1,
  and the pi resistor to the far row (C2); the load's receivers' C(V) sit on the far
  row (pi) or the output row.  Without a pi load the far row is a dummy (M = 1, F = 0).
- the pin row: an ideal source (x_pin = w(t); its slope enters through the Miller
  columns), or the source behind R charging the pin's receiver C(V).

Scheme: TR-BDF2 (trapezoid to t + g h, BDF2 to t + h, g = 2 - sqrt 2: L-stable, second
order).  Each stage is solved by Newton with the exact Jacobian of the piecewise-linear
tables and C(V).  The local error C h^3 x''' is estimated from the step's three
derivatives, and the step adapted to it.  Steps end on every breakpoint of the input
waveform.  Crossings of monitored levels are found on each accepted step's cubic
Hermite interpolant; the state can be recorded (Hermite samples at most rec_dt apart
while it moves).

Table lookup is that of ifstac/csm/tables.py Table.__call__: multilinear, each axis
clamped to its grid (constant outside); C(V) is numpy.interp (clamped).

Packed layout (the constants must match batch.py):
  AI[a]  int64:  n nodes, ivcol, then per node j at 2 + 4 j: table, axis state indices x3
  AF[a]  double: kstep, Mc (NS x NS), C(V) knots (NMAX + 1 rows; row NMAX: output Miller)
  TI[t]  int64:  dim, offset into TV, n0, n1, n2;   TF[t]: lo0..2, step0..2;   TV: values
  CI[c]  int64:  arc, woff, wlen, roff, rlen, doff, dlen, settle, mon_var x4, mon_dir x4
  CF[c]  double: c1, r, c2, rdrv, t0, span0, horizon, target, settle_tol, mon_lvl x4, x0 x NS
  PW     2 x m:  the waveforms' (t, v) and the receivers' (v, C), back to back
  P      rtol, atol, hmax, rec_dt, rec_dv
  OI[c]  status, steps, recorded, Newton iterations;  OF[c]: t_end, crossing x4 (NaN: none)
*/
#include <math.h>
#include <stdint.h>
#include <string.h>

#define NMAX 8
#define NS (NMAX + 2)
#define NK 5
#define NMON 4
#define AF_MC 1
#define AF_CAP (1 + NS * NS)
#define AF_LEN (AF_CAP + (NMAX + 1) * NK)
#define AI_LEN (2 + 4 * NMAX)
#define CI_LEN (8 + 2 * NMON)
#define CF_X0 (9 + NMON)
#define CF_LEN (CF_X0 + NS)
#define MAX_STEPS 2000000
#define MAX_ITER 12
#define NEWTON_TOL 1e-2   /* Newton stops when its update is below this fraction of the error weights */
#define NEWTON_FIRST 1.0  /* ... or its first update below this: what is left is of second order */
#define GROW 3.0          /* step growth at most x3 */

enum { OK = 0, NEWTON_FAIL = 1, TOO_MANY_STEPS = 2, REC_FULL = 3, NOT_FINITE = 4 };

typedef struct {
    const int64_t *AI, *TI, *CI;
    const double *AF, *TF, *TV, *CF, *PWx, *PWy, *P;
    int64_t *OI;
    double *OF, *rec_t, *rec_x;
    int64_t cap;
} Data;

static const double GAMMA = 0.58578643762690485;          /* 2 - sqrt 2 */

static inline void cell(double x, double lo, double step, int64_t n, int64_t *i, double *f, double *df)
{
    double u = (x - lo) / step;
    int64_t top = n - 1;
    if (!(u > 0.0)) { *i = 0; *f = 0.0; *df = 0.0; return; }      /* NaN too: never index with it */
    if (u >= (double)top) { *i = top - 1; *f = 1.0; *df = 0.0; return; }
    *i = (int64_t)u;
    *f = u - (double)*i;
    *df = 1.0 / step;
}

/* table ti at (x0, x1[, x2]); g: its gradient */
static inline double table(const Data *d, int64_t ti, double x0, double x1, double x2, double *g)
{
    const int64_t *T = d->TI + 5 * ti;
    const double *F = d->TF + 6 * ti;
    const double *V = d->TV + T[1];
    int64_t i, j, k;
    double f, df, gg, dg, h, dh;
    cell(x0, F[0], F[3], T[2], &i, &f, &df);
    cell(x1, F[1], F[4], T[3], &j, &gg, &dg);
    int64_t n1 = T[3];
    if (T[0] == 2) {
        double a0 = V[i * n1 + j], a1 = V[i * n1 + j + 1];
        double b0 = V[(i + 1) * n1 + j], b1 = V[(i + 1) * n1 + j + 1];
        double ra = a0 * (1 - gg) + a1 * gg, rb = b0 * (1 - gg) + b1 * gg;
        g[0] = (rb - ra) * df;
        g[1] = ((a1 - a0) * (1 - f) + (b1 - b0) * f) * dg;
        g[2] = 0.0;
        return ra * (1 - f) + rb * f;
    }
    cell(x2, F[2], F[5], T[4], &k, &h, &dh);
    int64_t n2 = T[4];
    double out = 0.0, g0 = 0.0, g1 = 0.0, g2 = 0.0;
    for (int ii = 0; ii < 2; ii++) {
        double wi = ii ? f : 1 - f, dwi = ii ? 1.0 : -1.0;
        for (int jj = 0; jj < 2; jj++) {
            double wj = jj ? gg : 1 - gg, dwj = jj ? 1.0 : -1.0;
            const double *r = V + ((i + ii) * n1 + (j + jj)) * n2 + k;
            double rv = r[0] * (1 - h) + r[1] * h;
            out += wi * wj * rv;
            g0 += dwi * wj * rv;
            g1 += wi * dwj * rv;
            g2 += wi * wj * (r[1] - r[0]);
        }
    }
    g[0] = g0 * df;
    g[1] = g1 * dg;
    g[2] = g2 * dh;
    return out;
}

/* numpy.interp of a C(V) on its uniform knots 0, kstep, ... ; slope in *ds */
static inline double knots(const double *af, int row, double x, double *ds)
{
    double step = af[0];
    const double *c = af + AF_CAP + row * NK;
    double u = x / step;
    if (!(u > 0.0)) { *ds = 0.0; return c[0]; }
    if (u >= NK - 1) { *ds = 0.0; return c[NK - 1]; }
    int i = (int)u;
    double dd = c[i + 1] - c[i];
    *ds = dd / step;
    return c[i] + dd * (u - i);
}

/* numpy.interp on (xs, ys)[off:off+n] at x, and the slope of the segment [x, next) */
static inline double pwl(const double *xs, const double *ys, int64_t off, int64_t n, double x, double *ds)
{
    if (n == 0) { *ds = 0.0; return 0.0; }
    xs += off;
    ys += off;
    if (x < xs[0]) { *ds = 0.0; return ys[0]; }
    if (x >= xs[n - 1]) { *ds = 0.0; return ys[n - 1]; }
    int64_t a = 0, b = n - 1;
    while (b - a > 1) {
        int64_t m = (a + b) / 2;
        if (xs[m] <= x) a = m; else b = m;
    }
    double s = (ys[b] - ys[a]) / (xs[b] - xs[a]);
    *ds = s;
    return ys[a] + s * (x - xs[a]);
}

/* Solve A x = b in place (b becomes x); Gaussian elimination, partial pivoting. */
static int lu_solve(double A[NS][NS], double *b, int ns)
{
    for (int k = 0; k < ns; k++) {
        int p = k;
        double big = fabs(A[k][k]);
        for (int r = k + 1; r < ns; r++)
            if (fabs(A[r][k]) > big) { big = fabs(A[r][k]); p = r; }
        if (big == 0.0 || !isfinite(big)) return 0;
        if (p != k) {
            for (int c = 0; c < ns; c++) { double t = A[k][c]; A[k][c] = A[p][c]; A[p][c] = t; }
            double t = b[k]; b[k] = b[p]; b[p] = t;
        }
        for (int r = k + 1; r < ns; r++) {
            double m = A[r][k] / A[k][k];
            if (m != 0.0) {
                for (int c = k + 1; c < ns; c++) A[r][c] -= m * A[k][c];
                b[r] -= m * b[k];
            }
        }
    }
    for (int k = ns - 1; k >= 0; k--) {
        double s = b[k];
        for (int c = k + 1; c < ns; c++) s -= A[k][c] * b[c];
        b[k] = s / A[k][k];
    }
    return 1;
}

/* mode 0: z = M(x)^-1 F(t, x) (an ideal pin's z is its segment's slope).
   mode 1: solve M(x) (x - B)/ch = F(t, x) for x by Newton, in place from its prediction;
   z = (x - B)/ch.  Returns the iterations taken, 0 when it failed.
   Only the active rows enter the linear solves: the nodes, the far end of a pi load, a pin
   behind R.  An ideal pin is set to w(t) and a dummy far end stays put (z = 0). */
static int solve(const Data *d, int64_t c, int mode, double t, double *x, double *z, const double *B, double ch,
                 const double *wgt)
{
    const int64_t *ci = d->CI + CI_LEN * c;
    const double *cf = d->CF + CF_LEN * c;
    int64_t a = ci[0];
    const int64_t *ai = d->AI + AI_LEN * a;
    const double *af = d->AF + AF_LEN * a;
    int n = (int)ai[0], iv = (int)ai[1];
    int far = n, pin = n + 1, ns = n + 2, io = n - 1;
    double c1 = cf[0], rr = cf[1], c2 = cf[2], rdrv = cf[3];
    int pi = rr > 0.0 && c2 > 0.0, drv = rdrv > 0.0;
    int ir = pi ? far : io;
    int act[NS], na = 0;
    for (int i = 0; i < n; i++) act[na++] = i;
    if (pi) act[na++] = far;
    if (drv) act[na++] = pin;
    double M[NS][NS], K[NS][NS], J[NS][NS], F[NS], R[NS], g[3], ds, s;
    double w = pwl(d->PWx, d->PWy, ci[1], ci[2], t, &s);
    if (!drv) x[pin] = w;
    for (int it = 0; it < (mode ? MAX_ITER : 1); it++) {
        if (mode)
            for (int i = 0; i < ns; i++) z[i] = (x[i] - B[i]) / ch;
        else {
            if (!drv) z[pin] = s;
            if (!pi) z[far] = 0.0;
        }
        /* M(x), F(t, x), K = dF/dx - d(M z)/dx at fixed z */
        for (int r = 0; r < ns; r++) {
            F[r] = 0.0;
            for (int q = 0; q < ns; q++) {
                M[r][q] = r < n ? af[AF_MC + r * NS + q] : 0.0;
                K[r][q] = 0.0;
            }
        }
        for (int j = 0; j < n; j++) {
            double cv = knots(af, j, x[j], &ds);                    /* C(V) of the node */
            M[j][j] += cv;
            K[j][j] -= ds * z[j];
            const int64_t *o = ai + 2 + 4 * j;                      /* table current into the node */
            int64_t ti = o[0];
            int dim = (int)d->TI[5 * ti];
            F[j] += table(d, ti, x[o[1]], x[o[2]], dim == 3 ? x[o[3]] : 0.0, g);
            K[j][o[1]] += g[0];
            K[j][o[2]] += g[1];
            if (dim == 3) K[j][o[3]] += g[2];
        }
        double cm = knots(af, NMAX, x[io], &ds);                    /* output Miller C(V(out)) */
        M[io][io] += cm + c1;
        M[io][iv] -= cm;
        K[io][io] -= ds * (z[io] - z[iv]);
        if (pi) {
            double cur = (x[io] - x[far]) / rr;
            F[io] -= cur;
            F[far] += cur;
            K[io][io] -= 1.0 / rr;
            K[io][far] += 1.0 / rr;
            K[far][far] -= 1.0 / rr;
            K[far][io] += 1.0 / rr;
            M[far][far] += c2;
        }
        double cr = pwl(d->PWx, d->PWy, ci[3], ci[4], x[ir], &ds);  /* the load's receivers */
        M[ir][ir] += cr;
        K[ir][ir] -= ds * z[ir];
        if (drv) {
            double cd = pwl(d->PWx, d->PWy, ci[5], ci[6], x[pin], &ds);   /* the pin behind R */
            M[pin][pin] += cd;
            F[pin] += (w - x[pin]) / rdrv;
            K[pin][pin] -= ds * z[pin] + 1.0 / rdrv;
        }
        if (mode == 0) {
            /* M_aa z_a = F_a - M_a,inactive z_inactive */
            for (int r = 0; r < na; r++) {
                int i = act[r];
                double acc = F[i];
                if (!drv) acc -= M[i][pin] * z[pin];
                R[r] = acc;
                for (int q = 0; q < na; q++) J[r][q] = M[i][act[q]];
            }
            if (!lu_solve(J, R, na)) return 0;
            for (int r = 0; r < na; r++) {
                if (!isfinite(R[r])) return 0;
                z[act[r]] = R[r];
            }
            return 1;
        }
        for (int r = 0; r < na; r++) {
            int i = act[r];
            double acc = -F[i];
            for (int q = 0; q < ns; q++) acc += M[i][q] * z[q];
            R[r] = -acc;
            for (int q = 0; q < na; q++) J[r][q] = M[i][act[q]] / ch - K[i][act[q]];
        }
        if (!lu_solve(J, R, na)) return 0;
        double big = 0.0;
        for (int r = 0; r < na; r++) {
            x[act[r]] += R[r];
            double e = fabs(R[r]) / wgt[act[r]];
            if (e > big) big = e;
        }
        if (!isfinite(big)) return 0;
        if (big < (it == 0 ? NEWTON_FIRST : NEWTON_TOL)) {
            for (int i = 0; i < ns; i++) z[i] = (x[i] - B[i]) / ch;
            return it + 1;
        }
    }
    return 0;
}

static inline double hermite(double v0, double v1, double d0, double d1, double h, double th)
{
    double t2 = th * th, t3 = t2 * th;
    return (2 * t3 - 3 * t2 + 1) * v0 + (t3 - 2 * t2 + th) * h * d0 + (-2 * t3 + 3 * t2) * v1 + (t3 - t2) * h * d1;
}

/* theta in [0, 1] where the step's Hermite cubic meets level (the ends lie on either side) */
static double root(double v0, double v1, double d0, double d1, double h, double level)
{
    double a = 0.0, b = 1.0, fa = v0 - level;
    for (int k = 0; k < 60 && b - a >= 1e-12; k++) {
        double m = 0.5 * (a + b);
        double fm = hermite(v0, v1, d0, d1, h, m) - level;
        if ((fm < 0) == (fa < 0) && fm != 0.0) { a = m; fa = fm; } else b = m;
    }
    return 0.5 * (a + b);
}

static void one_case(const Data *d, int64_t c)
{
    const int64_t *ci = d->CI + CI_LEN * c;
    const double *cf = d->CF + CF_LEN * c;
    const double *P = d->P;
    double rtol = P[0], atol = P[1], hmax = P[2], rec_dt = P[3], rec_dv = P[4];
    int n = (int)d->AI[AI_LEN * ci[0]];
    int ns = n + 2;
    int64_t wo = ci[1], wn = ci[2];
    int settle = (int)ci[7];
    double t0 = cf[4], span = cf[5], horizon = cf[6], target = cf[7], stol = cf[8];
    int64_t cap = d->cap;
    double *rt = d->rec_t + cap * c, *rx = d->rec_x + cap * NS * c;
    double *of = d->OF + (1 + NMON) * c;
    double x[NS], z[NS], zp[NS], xg[NS], zg[NS], x1[NS], z1[NS], B[NS], wgt[NS];
    const double *wt = d->PWx;
    for (int i = 0; i < ns; i++) x[i] = cf[CF_X0 + i];
    for (int k = 0; k < NMON; k++) of[1 + k] = NAN;
    double t = t0, tstop = t0 + span, h = 1e-13, hp = 0.0;
    int64_t steps = 0, iters = 0, nr = 0;
    if (cap > 1) {
        rt[0] = t;
        for (int i = 0; i < ns; i++) rx[i] = x[i];
        nr = 1;
    }
    int fresh = 1, st = OK;
    int64_t kb = wo;                                   /* the next breakpoint of the input waveform */
    while (kb < wo + wn && wt[kb] <= t) kb++;
    for (;;) {
        if (t >= tstop) {
            if (fabs(x[settle] - target) < stol || span >= horizon) break;
            span = fmin(4 * span, horizon);            /* not settled: on, as csm.calc does */
            tstop = t0 + span;
        }
        double tb = tstop;
        if (kb < wo + wn && wt[kb] < tb) tb = wt[kb];
        if (fresh) {
            if (!solve(d, c, 0, t, x, z, B, 1.0, wgt)) { st = NEWTON_FAIL; break; }
            fresh = 0;
            hp = 0.0;                                  /* the derivative may jump here: no history */
        }
        h = fmin(h, hmax);
        int hit = t + 1.05 * h >= tb;
        if (hit) h = tb - t;
        for (int i = 0; i < ns; i++) wgt[i] = atol + rtol * fabs(x[i]);
        double ch = 0.5 * GAMMA * h, hg = GAMMA * h, h2 = (1 - GAMMA) * h;
        for (int i = 0; i < ns; i++) {                 /* stage 1: trapezoid to t + g h */
            B[i] = x[i] + ch * z[i];
            xg[i] = x[i] + hg * z[i] + (hp > 0.0 ? 0.5 * hg * hg * (z[i] - zp[i]) / hp : 0.0);
        }
        int got = solve(d, c, 1, t + hg, xg, zg, B, ch, wgt);
        if (got) {
            iters += got;
            const double a2 = 1.0 / (GAMMA * (2.0 - GAMMA)), b2 = (1.0 - GAMMA) * (1.0 - GAMMA) / (GAMMA * (2.0 - GAMMA));
            for (int i = 0; i < ns; i++) {             /* stage 2: BDF2 to t + h */
                B[i] = a2 * xg[i] - b2 * x[i];
                x1[i] = xg[i] + h2 * zg[i] + 0.5 * h2 * h2 * (zg[i] - z[i]) / hg;
            }
            got = solve(d, c, 1, t + h, x1, z1, B, ch, wgt);
            iters += got;
        }
        if (++steps > MAX_STEPS) { st = TOO_MANY_STEPS; break; }
        if (!got) {
            h *= 0.25;
            if (h < 1e-20) { st = NEWTON_FAIL; break; }
            continue;
        }
        /* local error C h^3 x''', x''' from the step's three derivatives */
        const double lte = fabs((-3 * GAMMA * GAMMA + 4 * GAMMA - 2) / (12 * (2 - GAMMA)));
        double err = 0.0;
        for (int i = 0; i < ns; i++) {
            double dd = (z1[i] - zg[i]) / (1 - GAMMA) - (zg[i] - z[i]) / GAMMA;
            double e = 2.0 * lte * h * fabs(dd) / wgt[i];
            if (e > err) err = e;
        }
        if (!isfinite(err)) { st = NOT_FINITE; break; }
        if (err > 1.0) {
            h *= fmax(0.2, 0.9 * pow(err, -1.0 / 3.0));
            if (h < 1e-20) { st = NEWTON_FAIL; break; }
            continue;
        }
        for (int k = 0; k < NMON; k++) {               /* accepted: crossings on the Hermite cubic */
            int64_t dr = ci[8 + NMON + k];
            if (dr == 0) continue;
            int vi = (int)ci[8 + k];
            double lv = cf[9 + k], d0 = x[vi] - lv, d1 = x1[vi] - lv;
            if ((dr > 0 && d0 < 0 && d1 >= 0) || (dr < 0 && d0 > 0 && d1 <= 0))
                of[1 + k] = t + h * root(x[vi], x1[vi], z[vi], z1[vi], h, lv);
        }
        if (cap > 1) {
            double big = 0.0;
            for (int i = 0; i < ns; i++) big = fmax(big, fabs(x1[i] - x[i]));
            int64_t nsub = big > rec_dv ? (int64_t)ceil(h / rec_dt) : 1;
            if (nr + nsub > cap) { st = REC_FULL; break; }
            for (int64_t q = 1; q <= nsub; q++) {
                double th = (double)q / (double)nsub;
                rt[nr] = t + th * h;
                for (int i = 0; i < ns; i++)
                    rx[nr * NS + i] = q < nsub ? hermite(x[i], x1[i], z[i], z1[i], h, th) : x1[i];
                nr++;
            }
        }
        for (int i = 0; i < ns; i++) { x[i] = x1[i]; zp[i] = z[i]; z[i] = z1[i]; }
        hp = h;
        if (hit) {
            t = tb;
            while (kb < wo + wn && wt[kb] <= t) kb++;
            fresh = 1;
        } else {
            t += h;
        }
        double fac = err < 1e-6 ? GROW : fmin(GROW, 0.9 * pow(err, -1.0 / 3.0));
        h *= fmax(fac, 0.2);
    }
    int64_t *oi = d->OI + 4 * c;
    oi[0] = st;
    oi[1] = steps;
    oi[2] = nr;
    oi[3] = iters;
    of[0] = t;
}

int ifstac_layout(int64_t *out)
{
    out[0] = NMAX; out[1] = NS; out[2] = NK; out[3] = NMON;
    out[4] = AI_LEN; out[5] = AF_LEN; out[6] = CI_LEN; out[7] = CF_LEN;
    out[8] = AF_MC; out[9] = AF_CAP; out[10] = CF_X0;
    return 11;
}

/* Cases c0 .. c1-1 (threads call this on disjoint ranges). */
void ifstac_run(const int64_t *AI, const double *AF, const int64_t *TI, const double *TF, const double *TV,
                const int64_t *CI, const double *CF, const double *PW, int64_t pw_len, const double *P,
                int64_t *OI, double *OF, double *rec_t, double *rec_x, int64_t cap, int64_t c0, int64_t c1)
{
    Data d = {AI, TI, CI, AF, TF, TV, CF, PW, PW + pw_len, P, OI, OF, rec_t, rec_x, cap};
    for (int64_t c = c0; c < c1; c++) one_case(&d, c);
}
