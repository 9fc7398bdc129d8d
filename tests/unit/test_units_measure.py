import math

import numpy as np
import pytest

from ifstac.errors import InputError
from ifstac.measure import crossings, integrate, last_crossing, transition_time
from ifstac.units import eng, parse_spice, spice


@pytest.mark.parametrize("text,value", [("4f", 4e-15), ("300", 300.0), ("1.5meg", 1.5e6), ("80p", 80e-12),
                                        ("2e-12", 2e-12), ("10k", 1e4), ("1M", 1e-3), ("5fF", 5e-15), ("2ns", 2e-9)])
def test_parse_spice(text, value):
    assert parse_spice(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("bad", ["", "f4", "4x", "1.2.3", "4 f f"])
def test_parse_spice_rejects(bad):
    with pytest.raises(InputError):
        parse_spice(bad)


def test_spice_round_trip():
    for v in (2.5e-11, 1e-15, 3.3e-9, 1.2, 4.7e3):
        assert parse_spice(spice(v)) == pytest.approx(v, rel=1e-6)
    assert eng(1.234e-10, "s") == "123.4 ps"


def test_ramp_crossing_and_slew():
    # a linear ramp 0 -> 1.2 V from 1 ns to 2 ns: 50% at 1.5 ns, 20-80% in 0.6 ns
    t = np.linspace(0, 3e-9, 301)
    v = np.clip((t - 1e-9) / 1e-9, 0, 1) * 1.2
    assert last_crossing(t, v, 0.6, +1) == pytest.approx(1.5e-9, rel=1e-9)
    assert transition_time(t, v, 1.2, 0.2, 0.8, +1) == pytest.approx(0.6e-9, rel=1e-9)
    assert transition_time(t, v, 1.2, 0.1, 0.9, +1) == pytest.approx(0.8e-9, rel=1e-9)
    # slew_derate_from_library: table value = measured / derate
    assert transition_time(t, v, 1.2, 0.3, 0.7, +1, derate=0.5) == pytest.approx(0.8e-9, rel=1e-9)


def test_rc_step_slew():
    # RC charging: 20-80% takes RC ln 4, 10-90% RC ln 9
    rc = 50e-12
    t = np.linspace(0, 1e-9, 20001)
    v = 1.2 * (1 - np.exp(-t / rc))
    assert transition_time(t, v, 1.2, 0.2, 0.8, +1) == pytest.approx(rc * math.log(4), rel=1e-3)
    assert transition_time(t, v, 1.2, 0.1, 0.9, +1) == pytest.approx(rc * math.log(9), rel=1e-3)
    # falling: the same on the mirror image
    assert transition_time(t, 1.2 - v, 1.2, 0.2, 0.8, -1) == pytest.approx(rc * math.log(4), rel=1e-3)


def test_crossings_direction_and_integral():
    t = np.linspace(0, 2 * np.pi, 2001)
    v = np.sin(t)
    c = crossings(t, v, 0.5)
    assert [s for _, s in c] == [1, -1]
    assert c[0][0] == pytest.approx(np.pi / 6, abs=1e-5)
    assert integrate(t, v, 0, np.pi) == pytest.approx(2.0, rel=1e-5)
    assert integrate(t, np.ones_like(t), 0.25, 1.75) == pytest.approx(1.5, rel=1e-12)


def test_tstop_abort_is_recognised_only_at_tstop():
    from ifstac.sim import Deck, _tstop_abort, _with_tmax
    deck = "* x\n.tran 5p 25.1975n\n.end\n"
    assert _tstop_abort("Timestep too small; time = 2.51975e-08, timestep = 6.25e-24", deck)
    assert not _tstop_abort("Timestep too small; time = 2.1e-08, timestep = 6.25e-24", deck)   # mid-run: an error
    assert not _tstop_abort("Timestep too small; time = 2.51975e-08", "* x\n.tran 5p 25.1975n 0 4p\n")  # once only
    alt = _with_tmax(Deck("d", deck, wave="w.txt"))
    assert ".tran 5p 25.1975n 0 4p" in alt.text and alt.name == "d_tmax" and alt.wave == "w.txt"
