"""The batch CSM integrator on analytic cases (an RC charge, through a driver RC), its error
for a broken model, and the model's binary table copy."""
import json

import numpy as np
import pytest

from ifstac.csm.direct import Load
from ifstac.csm.extract import ArcModel
from ifstac.csm.model import CellModel, Receiver, binary_path, load, save
from ifstac.csm.tables import Table
from ifstac.dcalc.batch import Case, calc, calc_many
from ifstac.errors import FitError

VDD = 1.2
G = 1e-4                     # S: the output stage is a conductance to VDD, whatever the pin does
THR = {"input_threshold_rise": 0.5, "input_threshold_fall": 0.5, "output_threshold_rise": 0.5,
       "output_threshold_fall": 0.5, "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2,
       "slew_upper_fall": 0.8, "slew_derate": 1.0}


def rc_arc(c_out=0.0, values=None):
    ax = np.linspace(-0.18, 1.38, 53)
    a, y = np.meshgrid(ax, ax, indexing="ij")
    tab = Table(["A", "Y"], [ax, ax], G * (VDD - y) if values is None else values)
    return ArcModel("toy_cell", "typ", "A", "Y", "rise", "rise", "combinational", VDD, {}, "A", [], tab,
                    [c_out] * 5, 0.0, {"Y": 0.0}, {"Y": VDD}, [], {}, [0.0] * 5)


def recv(c):
    return Receiver("A", "rise", "", [0.0, 0.6, 1.2], [c, c, c], c)


def test_rc_charge_is_analytic():
    """I = G (VDD - Y) into C1 + the output's own C + a receiver's C: Y charges with tau = C/G;
    the pin's ramp crosses 50% at t = 0."""
    c1, co, cr = 10e-15, 3e-15, 2e-15
    tau = (c1 + co + cr) / G
    t = np.array([-5e-12, 5e-12])
    v = np.array([0.0, VDD])
    tm, res = calc(rc_arc(co), THR, t, v, Load(c1), receivers=[recv(cr)])
    assert tm.t_in == pytest.approx(0.0, abs=1e-15)
    assert tm.delay == pytest.approx(-5e-12 + tau * np.log(2), rel=1e-3)
    assert tm.slew == pytest.approx(tau * np.log(4), rel=1e-3)
    # the recorded waveform follows the exponential
    y = res.nodes["Y"]
    ref = VDD * (1 - np.exp(-(res.t - t[0]) / tau))
    assert np.max(np.abs(y - ref)) < 1e-3 * VDD


def test_pin_behind_a_resistance_is_analytic():
    """The waveform (a 1 ps ramp) behind R charges the pin's receiver C: the pin crosses 50%
    where the ramp's RC response does."""
    r, cp, T = 2e3, 5e-15, 1e-12
    tau = r * cp
    t = np.array([0.0, T])
    v = np.array([0.0, VDD])
    cs = Case(rc_arc(), t, v, Load(10e-15), drive=(r, recv(cp)))
    ((tm, _),) = calc_many([cs], THR)
    # after the ramp: v(t) = VDD - VDD tau/T (e^(T/tau) - 1) e^(-t/tau)
    t50 = tau * np.log(2 * tau / T * (np.exp(T / tau) - 1))
    assert tm.t_in == pytest.approx(t50, rel=1e-3)


def test_batch_equals_one_by_one():
    """Cases in one batch (threads) give what each gives alone."""
    arcs = [rc_arc(c) for c in (0.0, 2e-15, 5e-15)]
    cases = [Case(a, np.array([0.0, s]), np.array([0.0, VDD]), Load(c)) for a in arcs
             for s in (10e-12, 300e-12) for c in (1e-15, 20e-15)]
    together = [tm for tm, _ in calc_many(cases, THR, threads=3)]
    alone = [calc_many([c], THR)[0][0] for c in cases]
    assert [x.delay for x in together] == [x.delay for x in alone]
    assert len({round(x.delay, 15) for x in together}) == len(cases)


def test_broken_model_names_the_arc():
    bad = np.full((53, 53), np.nan)
    with pytest.raises(FitError, match=r"toy_cell A->Y"):
        calc(rc_arc(values=bad), THR, np.array([0.0, 1e-11]), np.array([0.0, VDD]), Load(1e-15))


def test_no_edge_is_none_when_asked():
    """A model whose output never reaches the thresholds: an error, or None with errors='none'."""
    flat = np.zeros((53, 53))
    cs = Case(rc_arc(values=flat), np.array([0.0, 1e-11]), np.array([0.0, VDD]), Load(1e-15))
    with pytest.raises(FitError, match="did not rise"):
        calc_many([cs], THR)
    assert calc_many([cs], THR, errors="none")[0][0] is None


def test_model_binary_copy(tmp_path):
    """load() writes <model>.npz beside the JSON and reads it back; a changed JSON is read
    again (the copy is keyed on its hash)."""
    p = tmp_path / "toy_cell_typ.csm.json"
    m = CellModel("toy_cell", {"name": "typ"}, THR, "sha", "key", [recv(1e-15)], [rc_arc()])
    save(m, p)
    a = load(p)
    assert binary_path(p).is_file()
    b = load(p)
    assert np.array_equal(a.arcs[0].out_table.values, b.arcs[0].out_table.values)
    assert b.arcs[0].out_table.names == ["A", "Y"] and b.receivers[0].cap == 1e-15
    d = json.loads(p.read_text())
    d["arcs"][0]["output_stage"]["table"]["values"][3][4] = 7.0
    p.write_text(json.dumps(d))
    assert load(p).arcs[0].out_table.values[3, 4] == 7.0
