"""The written library's input pin capacitances against direct ngspice runs of their own: for
every input pin and edge of the cells the session's typ library writes, the written
`rise/fall_capacitance_range` ends within 10% of the least and greatest capacitance measured by
separate direct decks (the pin's ramp after a walk into the state, 2 ps steps, the charge from
the waveform), in every state for sg13g2_nand2_1 and in the states where the library's tour
found the least and the greatest for the others."""
import numpy as np
import pytest

from ifstac.csm.build import _PinProbe
from ifstac.csm.direct import Load, direct_deck, ramp
from ifstac.liberty.reader import read_liberty
from ifstac.liberty.templates import template_indices
from ifstac.pincap import HI, LO, PIN_SLEW, cap_misses, pin_caps_many, written_caps
from ifstac.sim import read_wrdata
from ifstac.worst import open_bench

EVERY_STATE = {"sg13g2_nand2_1"}


@pytest.fixture(scope="module")
def measured(emitted, kit, typ, runner):
    lib = read_liberty(emitted)
    cells = [g.args[0] for g in lib.groups if g.kind == "cell"]
    tours = pin_caps_many(kit, typ, cells, runner)
    cmin = template_indices(typ)["delay"][1][0] * typ.header.capacitance_unit
    h = typ.header
    jobs = []
    for c in cells:
        b = open_bench(kit, typ, c)
        states, parent = b.explore()
        by_when = {b.when(b.vec(s), b.expected_outputs(s)): s for s in states}
        for pin in b.logic.inputs:
            for edge in ("rise", "fall"):
                xs = [x for x in tours[c] if x.pin == pin and x.edge == edge]
                pick = xs if c in EVERY_STATE else [min(xs, key=lambda x: x.cap), max(xs, key=lambda x: x.cap)]
                for x in {x.state: x for x in pick}.values():
                    t, v = ramp(b.vdd, PIN_SLEW * b.ts, edge == "rise", h.slew_lower_rise, h.slew_upper_rise,
                                h.slew_derate)
                    deck, t_edge = direct_deck(b, parent, _PinProbe(pin, by_when[x.state]), t, v,
                                               {o: Load(cmin) for o in b.logic.outputs},
                                               f"{b.cell.deck_name}_typ_pincap_{pin}_{edge}_{b.state_label(by_when[x.state])}",
                                               [], step=2e-12, tail=0.3e-9, extra=(f"i(v_{pin})",))
                    jobs.append((c, pin, edge, b.vdd, float(t[-1] - t[0]), deck, t_edge))
    res = runner.run_all([j[5] for j in jobs], desc="pin capacitance, direct")
    out: dict = {}
    for (c, pin, edge, vdd, full, _, t_edge), r in zip(jobs, res):
        w = read_wrdata(r.wave)
        tt = np.linspace(t_edge + LO * full, t_edge + HI * full, 2001)
        i = np.interp(tt, w["time"], w[f"i(v_{pin.lower()})"])
        q = -np.trapezoid(i, tt)
        cap = q / ((HI - LO) * vdd) * (1 if edge == "rise" else -1) / typ.header.capacitance_unit
        lo, hi = out.get((c, pin, edge), (np.inf, -np.inf))
        out[(c, pin, edge)] = (min(lo, cap), max(hi, cap))
    return lib, cells, out


def test_written_ranges_against_direct_runs(measured):
    lib, cells, meas = measured
    pins = sum(1 for c in lib.find_groups("cell") for q in c.find_groups("pin") if q.get("direction") == "input")
    assert len(cells) >= 4 and pins >= 8 and len(meas) == 2 * pins     # every input pin of the written cells, both edges
    assert cap_misses(written_caps(lib, cells), meas) == []


def test_nand2_switching_state_draws_more_than_the_holding_one(measured):
    """sg13g2_nand2_1 A: the least (B low, Y holds) and the greatest (B high, Y switches) differ
    by more than 10%, so a single value could not meet both ends."""
    _, _, meas = measured
    for pin in ("A", "B"):
        for edge in ("rise", "fall"):
            lo, hi = meas[("sg13g2_nand2_1", pin, edge)]
            assert hi > 1.1 * lo, (pin, edge, lo, hi)


def test_a_library_without_a_range_fails(measured, tmp_path):
    lib, cells, meas = measured
    bad = written_caps(lib, cells)
    del bad[("sg13g2_nand2_1", "B", "fall")]
    assert cap_misses(bad, meas) == ["sg13g2_nand2_1:B:fall: measured, but no capacitance range written"]
