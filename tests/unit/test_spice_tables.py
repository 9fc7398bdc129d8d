"""The ngspice table files and C(V) expressions of `emit --spice` (pure: no simulator)."""
import re

import numpy as np
import pytest

from ifstac.csm.spice import charge_expr, pwl_expr, read_table, table_text
from ifstac.csm.tables import Table
from ifstac.errors import InputError


def _table(dims):
    rng = np.random.default_rng(dims)
    axes = [np.linspace(-0.18, 1.38, n) for n in (7, 5, 4)[:dims]]
    vals = rng.normal(0, 1e-4, tuple(len(a) for a in axes))
    return Table(["a", "b", "n"][-dims:], axes, vals)


@pytest.mark.parametrize("dims", [2, 3])
def test_table_file_reads_back(tmp_path, dims):
    t = _table(dims)
    p = tmp_path / "t.tbl"
    p.write_text(table_text(t, "test"))
    axes, vals = read_table(p.read_text(), str(p), dims)
    assert [len(a) for a in axes] == [len(a) for a in t.axes]
    for a, b in zip(axes, t.axes):
        np.testing.assert_allclose(a, b, rtol=0, atol=1e-9)
    np.testing.assert_allclose(vals, t.values, rtol=1e-9, atol=0)
    # the file's first data row is f(x_0..x_ix-1, y_0[, z_0]): x (the first axis) runs along the row
    rows = [l for l in p.read_text().splitlines() if l and not l.startswith("*")]
    first = [float(x) for x in rows[2 * dims].split()]
    np.testing.assert_allclose(first, t.values[(slice(None),) + (0,) * (dims - 1)], rtol=1e-9)


def test_table_file_errors_name_the_line(tmp_path):
    text = table_text(_table(2), "test").replace("\n5\n", "\n6\n", 1)
    with pytest.raises(InputError, match=r"t.tbl:\d+: expected 6 numbers"):
        read_table(text, "t.tbl", 2)


def _eval(expr, v):
    """Evaluate a B-source expression of V(node,VSS) (min, max, +, -, *) in Python."""
    return eval(re.sub(r"V\(\w+,\w+\)", "x", expr), {"min": np.minimum, "max": np.maximum, "x": v})


def test_charge_expression_is_the_integral_of_c():
    knots = np.linspace(0, 1.2, 5)
    caps = np.array([3.9, 3.7, 4.4, 0.1, 9.6]) * 1e-15
    q = charge_expr("V(n,VSS)", knots, caps)
    v = np.linspace(-0.4, 1.6, 2001)
    qv = _eval(q, v) * 1e-15                            # the expression is Q / 1 fF
    c = np.gradient(qv, v)
    np.testing.assert_allclose(c[1:-1], np.interp(v, knots, caps)[1:-1], rtol=0, atol=0.02e-15)
    assert _eval(q, np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-12)
    # the charge at VDD is the area under C(V)
    assert _eval(q, np.array([1.2]))[0] * 1e-15 == pytest.approx(float(np.sum((caps[1:] + caps[:-1]) / 2 * np.diff(knots))), rel=1e-9)


def test_pwl_expression_is_numpy_interp():
    knots = np.linspace(0, 1.2, 5)
    vals = np.array([1.2, 1.3, 0.9, 1.1, 1.0])
    v = np.linspace(-0.5, 1.7, 301)
    np.testing.assert_allclose(_eval(pwl_expr("V(q,VSS)", knots, vals), v), np.interp(v, knots, vals), atol=1e-9)
