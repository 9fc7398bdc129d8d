"""Planted Liberty faults as text edits (ifstac.lib_faults) and the per-arc outcomes of
ifstac.compare, on the committed one-cell sample."""
from pathlib import Path

import numpy as np
import pytest

from ifstac.compare import ArcPoint, ArcResult
from ifstac.errors import InputError
from ifstac.lib_faults import plant
from ifstac.liberty.reader import parse_liberty

SAMPLE = Path(__file__).resolve().parents[2] / "samples" / "ifstac_typ_sg13g2_dfrbp_1.lib"
CELL = ["sg13g2_dfrbp_1"]
TRS, LOADS = [0.0966, 0.3294], [0.0234, 0.0648]


def _table(lib, out, rel, kind):
    pin = lib.find_group("cell", CELL[0]).find_group("pin", out)
    tg = next(t for t in pin.find_groups("timing") if t.get("related_pin") == rel and t.find_group(kind))
    return np.array(tg.find_group(kind).get_attr("values").rows())


def test_swap_exchanges_rise_and_fall_tables_of_one_arc():
    text = SAMPLE.read_text()
    new, p = plant("rise-fall-swap", text, CELL, TRS, LOADS)
    a, b = parse_liberty(text), parse_liberty(new)
    c, pin, out, _ = p.arcs[0]
    assert {e for *_, e in p.arcs} == {"rise", "fall"}
    assert np.array_equal(_table(a, out, pin, "cell_rise"), _table(b, out, pin, "cell_fall"))
    assert np.array_equal(_table(a, out, pin, "fall_transition"), _table(b, out, pin, "rise_transition"))
    assert len(new.splitlines()) == len(text.splitlines())
    assert sum(x != y for x, y in zip(new.splitlines(), text.splitlines())) == 4      # four group heads


def test_x1000_scales_one_table_only():
    text = SAMPLE.read_text()
    new, p = plant("unit-x1000", text, CELL, TRS, LOADS)
    c, pin, out, edge = p.arcs[0]
    a, b = parse_liberty(text), parse_liberty(new)
    assert np.allclose(_table(b, out, pin, "cell_rise"), 1000 * _table(a, out, pin, "cell_rise"), rtol=1e-5)
    assert np.array_equal(_table(b, out, pin, "cell_fall"), _table(a, out, pin, "cell_fall"))


def test_wrong_sense_needs_a_combinational_arc():
    with pytest.raises(InputError, match="no unate combinational arc"):
        plant("wrong-sense", SAMPLE.read_text(), CELL, TRS, LOADS)


def _pt(lib_delay, err):
    return ArcPoint((0.1, 0.3), 0.02, 1e-10, 1e-10, 2e-11, lib_delay, None if lib_delay is None else 2e-11 * (1 + err),
                    "rise")


def test_outcomes_pass_fail_and_no_arc():
    ok = ArcResult("c", "A", "Y", "rise", "rise", [_pt(1.04e-10, 0.0), _pt(1e-10, -0.049)])
    bad = ArcResult("c", "A", "Y", "rise", "rise", [_pt(1e-10, 0.0), _pt(1.2e-10, 0.0)])
    none = ArcResult("c", "A", "Y", "rise", "rise", [_pt(1e-10, 0.0), _pt(None, 0.0)])
    assert ok.status == "pass" and bad.status == "fail" and none.status == "no arc"
    assert bad.worst == pytest.approx(0.2) and bad.worst_signed == ("delay", pytest.approx(0.2))
    assert np.isnan(none.worst)
