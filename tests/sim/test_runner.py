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


def test_threads_share_one_pool(kit, tmp_path, monkeypatch):
    """Several threads on one runner (ifstac.sim.side_by_side): never more ngspice processes at
    once than `jobs`, and a deck two threads ask for at the same time runs once; each thread gets
    its own results, in its order."""
    import threading
    import time

    import ifstac.sim as sim
    from ifstac.sim import side_by_side
    now, most, lock = [0], [0], threading.Lock()
    real = sim.execute

    def counted(*a, **k):
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
        try:
            time.sleep(0.05)                 # long enough for the other threads to ask for slots
            return real(*a, **k)
        finally:
            with lock:
                now[0] -= 1
    monkeypatch.setattr(sim, "execute", counted)
    r = Runner(kit, tmp_path, jobs=2, progress=False)
    decks = [Deck(f"rc_{k}", RC.replace("100f", f"{50 + 10 * k}f"), measures=["tmid"]) for k in range(6)]
    a, b, c = side_by_side(lambda: r.run_all(decks[:4]), lambda: r.run_all(decks[2:]),
                           lambda: r.run_all(decks[::-1]))
    assert most[0] == 2 and r.runs == 6                  # six distinct decks, two at a time
    assert [x.measures for x in a] == [x.measures for x in c[::-1][:4]]
    assert [x.measures for x in b] == [x.measures for x in c[::-1][2:]]
    assert len({x.measures["tmid"] for x in c}) == 6


def test_side_by_side_raises_the_error_of_a_call():
    from ifstac.sim import side_by_side

    def bad():
        raise SimulationError("deck.sp: planted")
    with pytest.raises(SimulationError, match="planted"):
        side_by_side(lambda: 1, bad)
    assert side_by_side(lambda: 1, lambda: 2) == [1, 2] and side_by_side(lambda: 3) == [3]


def test_processes_sharing_a_build_folder_run_a_deck_once(kit, tmp_path):
    """Four processes on one build folder ask for the same slow deck at the same moment: it runs
    once (the others wait on its folder's lock and read the cache) and all get its value."""
    import json
    import subprocess
    import sys
    slow = RC.replace(".tran 1p 1n", ".tran 0.01p 1n")          # ~1 s of ngspice: the asks overlap
    go = tmp_path / "go"
    code = f"""
import json, os, sys, time
from pathlib import Path
from ifstac.kit import Kit
from ifstac.sim import Deck, Runner
r = Runner(Kit({str(kit.root.parent)!r}, "ihp-sg13g2"), Path({str(tmp_path / 'b')!r}), jobs=1, progress=False)
while not os.path.exists({str(go)!r}):
    time.sleep(0.005)
res = r.run(Deck("slow_rc", {slow!r}, measures=["tmid"]))
print(json.dumps([r.runs, res.measures["tmid"]]))
"""
    procs = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
             for _ in range(4)]
    import time
    time.sleep(2.0)                       # all four imported and waiting
    go.write_text("")
    got = []
    for p in procs:
        out, err = p.communicate(timeout=300)
        assert p.returncode == 0, err
        got.append(json.loads(out))
    assert sum(n for n, _ in got) == 1, got
    assert len({v for _, v in got}) == 1
