"""The check-model integrator (ifstac.dcalc.checks, numpy; and its compiled twin
ifstac.dcalc.checks_jit) against analytic cases: an RC driven by a ramp through a 2-D table,
the same RC through a 3-D table with a second pin that carries no current, and a pure
Miller divider (a linear ramp scaled by Cm / (C + Cm)); the two engines against each other."""
import numpy as np
import pytest

from ifstac.csm.checkmodel import CheckModel, Group, axis_values
from ifstac.csm.tables import Table
from ifstac.dcalc.checks import JIT, Case, Packed, integrate

ENGINES = ["numpy", "jit"]          # numba is a declared dependency: the compiled engine is always tested

VDD = 1.2
R, C = 10e3, 5e-15            # tau = 50 ps
TAU = R * C
TR = 200e-12                  # ramp 0 -> VDD


def _model(three_d=False, miller=0.0, r=R):
    ax = axis_values(VDD)
    if three_d:
        p, q, v = np.meshgrid(ax, ax, ax, indexing="ij")
        tab = Table(["P", "Q", "n"], [ax] * 3, (p - v) / r)
        pins = ["P", "Q"]
    else:
        p, v = np.meshgrid(ax, ax, indexing="ij")
        tab = Table(["P", "n"], [ax] * 2, (p - v) / r)
        pins = ["P", "Q"]
    g = Group("g0", [], list(tab.names), {}, ["n"], {"n": tab})
    m = CheckModel("rc", "typ", VDD, 1.0, pins, {}, ["n"], {}, [g])
    m.cap = {"n": [C] * 5}
    m.miller = {"n": {"P": miller} if miller else {}}
    return m


def _ramp_case(t1=1e-9, level=0.5 * VDD):
    pt = np.array([[100e-12, 100e-12 + TR, 100e-12 + TR, 100e-12 + TR], [0, 0, 0, 0]])
    pv = np.array([[0, VDD, VDD, VDD], [0, 0, 0, 0]])
    return Case(np.array([0.0]), 0.0, t1, pt, pv, 0, level, 1, 0.0, "rc")


def _rc_exact(t):
    """V(t) of C dV/dt = (Vp - V)/R under the ramp from 100 ps, 0 -> VDD in TR."""
    s = np.clip(t - 100e-12, 0, None)
    k = VDD / TR
    on = k * (s - TAU * (1 - np.exp(-s / TAU)))
    end = k * (TR - TAU * (1 - np.exp(-TR / TAU)))
    after = VDD - (VDD - end) * np.exp(-(s - TR) / TAU)
    return np.where(s <= TR, on, after)


def _crossing_exact(level):
    from scipy.optimize import brentq
    return brentq(lambda t: _rc_exact(t) - level, 100e-12, 1e-9, xtol=1e-18, rtol=1e-14)


@pytest.mark.parametrize("engine", ENGINES)
@pytest.mark.parametrize("three_d", [False, True])
@pytest.mark.parametrize("tol, dv, dt", [(None, 1e-3 * VDD, 0.1e-12), ((1e-5, 1e-6), 1e-4 * VDD, 0.005e-12)])
def test_rc_ramp_matches_analytic(three_d, tol, dv, dt, engine):
    """At the default tolerances every accepted step is within 1.2 mV and the 50% crossing
    within 0.1 ps; at rtol 1e-5 within 0.12 mV and 0.005 ps: the scheme converges to it."""
    P = Packed(_model(three_d))
    kw = {} if tol is None else {"rtol": tol[0], "atol": tol[1]}
    (r,) = integrate(P, [_ramp_case()], record=engine == "numpy", engine=engine, **kw)
    if r.wave is not None:
        t, x = r.wave
        assert np.max(np.abs(x[:, 0] - _rc_exact(t))) < dv
    assert abs(r.t_cross - _crossing_exact(0.5 * VDD)) < dt
    assert abs(r.x_end[0] - _rc_exact(np.array(1e-9))) < dv


def test_engines_agree():
    """The compiled integrator takes the numpy one's steps: same crossings and end states."""
    assert JIT                      # installed (pyproject.toml), so the default engine is the compiled one
    P = Packed(_model(True, miller=1e-15))
    cases = [_ramp_case(t1=0.6e-9), _ramp_case(t1=1.5e-9, level=0.3 * VDD)]
    for a, b in zip(integrate(P, cases, engine="numpy"), integrate(P, cases, engine="jit")):
        assert a.steps == b.steps
        assert a.t_cross == pytest.approx(b.t_cross, abs=1e-18)
        assert np.allclose(a.x_end, b.x_end, atol=1e-12)


def test_miller_divider_is_a_scaled_ramp():
    cm = 2e-15
    P = Packed(_model(miller=cm, r=1e30))
    case = _ramp_case(level=0.5 * VDD * cm / (C + cm))
    (r,) = integrate(P, [case], record=True, engine="numpy")
    t, x = r.wave
    exact = np.interp(t, [100e-12, 100e-12 + TR], [0, VDD]) * cm / (C + cm)
    assert np.max(np.abs(x[:, 0] - exact)) < 1e-4
    assert abs(r.t_cross - (100e-12 + 0.5 * TR)) < 0.1e-12


def test_batch_is_case_by_case():
    """Cases of different lengths in one batch give what each gives alone."""
    P = Packed(_model())
    a, b = _ramp_case(t1=0.6e-9), _ramp_case(t1=1.5e-9, level=0.3 * VDD)
    both = integrate(P, [a, b], engine="numpy")
    one = integrate(P, [a], engine="numpy") + integrate(P, [b], engine="numpy")
    for x, y in zip(both, one):
        assert x.t_cross == pytest.approx(y.t_cross, abs=1e-16)
        assert np.allclose(x.x_end, y.x_end, atol=1e-9)
