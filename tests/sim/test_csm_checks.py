"""Setup through the CSM (ifstac.csm.checkmodel, ifstac.dcalc.checks) against the
transistor-level bisection (ifstac.constraint): sg13g2_dfrbp_1, setup of D rising against
CLK rising, at two points of the kit's constraint index, same state and slews, bar
max(5%, 2 ps).  The check model is the one `emit --checks csm` builds for the check's family
(ifstac.dcalc.checks.check_families; the same model file the default-grid emit of
tests/sim/test_default_emit.py reads from the session's build folder): its training is the
transistor bisections of the family's checks at the model's training slews, none an index point."""
import pytest

from ifstac.constraint import CheckBench, candidate_checks, run_searches, start_search
from ifstac.csm.checkmodel import TRAIN_SLEWS, build_family
from ifstac.csm.checkmodel import family_key
from ifstac.dcalc.checks import Packed, check_families, run_points, start_point
from ifstac.emit import template_indices
from ifstac.worst import open_bench

POINTS = [(0, 0), (1, 1)]          # (constrained, related) index positions


@pytest.fixture(scope="module")
def setup_rise(kit, typ, runner, build_dir):
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    check = candidate_checks(b, states)[("setup", "D", "rise")][0]
    model = build_family(b, parent, check_families(b, states)[1][family_key(check, b)], runner, build_dir)
    idx = [x * typ.header.time_unit for x in template_indices(typ)["constraint"][0]]
    return b, parent, check, model, idx


def test_setup_by_csm_matches_transistor_bisection(setup_rise, runner):
    b, parent, check, model, idx = setup_rise
    P = Packed(model)
    slews = [(idx[i], idx[j]) for i, j in POINTS]
    assert not set(slews) & set(TRAIN_SLEWS)           # compared where it was not trained
    spice = run_searches([start_search(CheckBench(b, check, sp, sr, parent)) for sp, sr in slews], runner)
    pts = [start_point(P, b, check, sp, sr, parent) for sp, sr in slews]
    csm = run_points(pts)
    for (sp, sr), v_s, v_c, p in zip(slews, spice, csm, pts):
        assert abs(v_c - v_s) <= max(0.05 * abs(v_s), 2e-12), (sp, sr, v_c, v_s)
        assert p.search.ref is not None and p.search.runs <= 20    # the CSM's own far-apart reference


def test_model_holds_its_state_and_fits(setup_rise):
    """The seed state is the model's own rest point (checked when a run starts) and the C(V)
    and Miller fit of every node that holds state (all but the stack nets, whose currents are
    leakage while they float) explains its table currents to within 5% rms."""
    b, parent, check, model, idx = setup_rise
    from ifstac.dcalc.checks import rest_point
    P = Packed(model)
    x = rest_point(P, b.state_label(check.state), {p: b.vec(check.state)[p] * b.vdd for p in model.pins})
    assert x[P.nodes.index("Q")] < 0.05 * b.vdd                 # Q = 0 in the check's state
    assert max(v for n, v in model.fit_rms.items() if n not in model.stacks) < 0.05
