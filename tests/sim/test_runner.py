"""The ngspice runner: failures name the deck, the cache never runs a deck twice."""
import pytest

from ifstac.errors import MeasureError, SimulationError
from ifstac.sim import Deck, Runner

RC = """* RC step
V1 in 0 PWL(0 0 10p 1)
R1 in out 1k
C1 out 0 100f
.options num_threads=1
.tran 1p 1n
.measure tran tmid when v(out)=0.5 rise=1
.end
"""


def test_measure_and_cache(kit, tmp_path):
    r = Runner(kit, tmp_path, jobs=2, progress=False)
    res = r.run(Deck("rc_step", RC, measures=["tmid"]))
    # RC = 100 ps: 50% at 5 ps (half the ramp) + RC ln 2 = 74.3 ps, within the 1 ps step
    assert res.measures["tmid"] == pytest.approx(5e-12 + 100e-12 * 0.6931, abs=1.5e-12)
    again = r.run_all([Deck("rc_step", RC, measures=["tmid"])])
    assert again[0].cached and r.runs == 1 and r.hits == 1
    # the same new deck twice in one batch runs once and answers both
    twice = r.run_all([Deck("rc_step2", RC.replace("100f", "50f"), measures=["tmid"])] * 2)
    assert r.runs == 2 and twice[0].measures == twice[1].measures
    assert (res.deck.parent / ".spiceinit").is_file()


def test_failed_run_names_deck(kit, tmp_path):
    r = Runner(kit, tmp_path, progress=False)
    with pytest.raises(SimulationError) as e:
        r.run(Deck("broken", RC.replace("R1 in out 1k", "R1 in out 1k\nXU1 a b nosuchcell")))
    assert "broken-" in str(e.value) and "deck.sp" in str(e.value) and "\n" not in str(e.value)
    # nothing is cached for a failed run
    assert not list(tmp_path.glob("runs/broken-*/result.json"))


def test_failed_measure_is_an_error(kit, tmp_path):
    r = Runner(kit, tmp_path, progress=False)
    deck = RC.replace("v(out)=0.5", "v(out)=2.0")     # never reached
    with pytest.raises(MeasureError, match="tmid"):
        r.run(Deck("nomeas", deck, measures=["tmid"]))
    with pytest.raises(MeasureError, match="missing"):
        r.run(Deck("nomeas2", RC, measures=["missing"]))


def test_run_that_simulates_nothing_is_an_error(kit, tmp_path):
    # batch mode with nothing to print or measure: ngspice says "no simulations run!"
    r = Runner(kit, tmp_path, progress=False)
    with pytest.raises(SimulationError, match="empty netlist|no simulations run"):
        r.run(Deck("empty", RC.replace(".measure tran tmid when v(out)=0.5 rise=1\n", "")))
