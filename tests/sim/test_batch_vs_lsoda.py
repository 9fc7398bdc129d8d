"""The batch CSM integrator against the scipy LSODA integrator it replaced (ifstac.dcalc.csm,
2 ps steps) on built models: within 0.2% in delay and slew on every case.

Cases: the committed clock waveforms (tests/cases/*.csv) and one of each family of
ifstac.cases; capacitor and pi loads, with and without receivers, one behind a driver
resistance; arcs CLK->Q, CLK->Q_N and RESET_B->Q of sg13g2_dfrbp_1 and B->Y of
sg13g2_nand2_1 (whose output table has three axes: B, the stack node, Y)."""
from pathlib import Path

import pytest

from ifstac.cases import family_waves
from ifstac.csm.build import build_cells
from ifstac.csm.direct import Load
from ifstac.csm.model import load
from ifstac.dcalc import csm
from ifstac.dcalc.batch import Case, calc_many
from ifstac.waveform import read_wave

CASES = Path(__file__).resolve().parent.parent / "cases"
BAR = 0.002


@pytest.fixture(scope="module")
def models(kit, typ, runner, build_dir):
    paths = build_cells(kit, typ, ["sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_inv_1"], runner, build_dir)
    return {m.cell: m for m in map(load, paths)}


def _cases(models):
    ff, nand, inv = models["sg13g2_dfrbp_1"], models["sg13g2_nand2_1"], models["sg13g2_inv_1"]
    recv = (inv.receiver("A", "rise"), nand.receiver("B", "rise"))
    pi = Load(4e-15, 300.0, 12e-15)
    out = []
    for k, f in enumerate(sorted(CASES.glob("*.csv"))):
        t, v, _ = read_wave(f)
        out.append(Case(ff.arc("CLK", "Q", "rise"), t, v, [pi, Load(5e-15), pi][k % 3], None,
                        recv if k != 1 else ()))
    fam = {f: (t, v) for f, _, t, v in family_waves(1.2, 1)}
    picks = [(ff, ("CLK", "Q_N", "fall"), ["tail", "rc", "plateau", "ramp"]),
             (ff, ("RESET_B", "Q", "fall"), ["tail", "ramp"]),
             (nand, ("B", "Y", "fall"), ["rc", "plateau"]),
             (nand, ("B", "Y", "rise"), ["tail", "ramp"])]
    loads = [Load(2e-15), Load(10e-15, 1e3, 30e-15), pi, Load(20e-15)]
    k = 0
    for m, key, fams in picks:
        a = m.arc(*key)
        for f in fams:
            t, v = fam[f]
            if a.pin_edge == "fall":
                v = a.vdd - v
            drive = (2e3, m.receiver(a.pin, a.pin_edge, a.state)) if (m, key, f) == (ff, ("CLK", "Q_N", "fall"), "rc") \
                else None
            out.append(Case(a, t, v, loads[k % 4], drive, recv if k % 2 else ()))
            k += 1
    return out


def test_batch_agrees_with_lsoda(models):
    cases = _cases(models)
    thr = models["sg13g2_dfrbp_1"].thresholds
    got = calc_many(cases, thr, threads=2)
    assert len(got) == 13
    for cs, (tm, _) in zip(cases, got):
        ref, _ = csm.calc(cs.arc, thr, cs.wave_t, cs.wave_v, cs.load, drive=cs.drive, receivers=cs.receivers)
        what = f"{cs.arc.cell} {cs.arc.pin}->{cs.arc.output} {cs.arc.edge} {cs.load.label()}"
        assert tm.delay == pytest.approx(ref.delay, rel=BAR), what
        assert tm.slew == pytest.approx(ref.slew, rel=BAR), what
