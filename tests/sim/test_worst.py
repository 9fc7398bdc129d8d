"""`ifstac worst` on sg13g2_dfrbp_1 at typ, checked against physics and the kit's function."""
import json
import subprocess
import sys

import pytest

from ifstac.worst import State, open_bench, run_worst, simulate_pair


@pytest.fixture(scope="module")
def report(kit, typ, runner):
    return run_worst(kit, typ, "sg13g2_dfrbp_1", runner)


def test_states_and_leakage(report):
    assert len(report.states) == 12
    whens = [s.when for s in report.states]
    assert len(set(whens)) == 12
    # RESET_B low forces Q low: 4 states; RESET_B high holds either: 8
    assert sum("!RESET_B" in w for w in whens) == 4
    assert all(("!RESET_B" not in w) or ("!Q&Q_N" in w) for w in whens)
    assert "CLK&!D&RESET_B&Q&!Q_N" in whens
    assert all(s.stable and not s.notes for s in report.states)
    # leakage of a 34-transistor flop at 1.2 V, 25 C: hundreds of pW
    assert all(100e-12 < s.leakage < 5e-9 for s in report.states)
    worst = [s for s in report.states if s.worst]
    assert len(worst) == 1 and worst[0].leakage == max(s.leakage for s in report.states)


def test_transitions(report):
    assert len(report.transitions) == 84
    assert not [t.notes for t in report.transitions if t.notes]
    # every transition that the model says switches Q did switch it, and no other
    for t in report.transitions:
        switched = {s.pin for s in t.switches}
        for o in ("Q", "Q_N"):
            assert (o in switched) == (t.before[o] != t.expected[o])
    # CLK rising with D=1 from Q=0: Q rises; the delay does not depend on the previous D or RESET_B
    clk_q = [s.delay for t in report.transitions for s in t.switches
             if s.pin == "Q" and s.edge == "rise" and s.cause == ["CLK"]]
    assert clk_q and 80e-12 < min(clk_q) and max(clk_q) < 400e-12
    assert max(clk_q) - min(clk_q) < 2e-12
    # reset: Q falls when RESET_B falls, from any state with Q=1
    rst = [t for t in report.transitions if t.before["Q"] == 1 and t.after["RESET_B"] == 0]
    assert rst and all(any(s.pin == "Q" and s.edge == "fall" for s in t.switches) for t in rst)
    # energies are positive and a switching transition costs more than a quiet one
    quiet = [t.energy for t in report.transitions if not t.switches]
    loud = [t.energy for t in report.transitions if t.switches]
    assert min(loud) > 0 and sorted(loud)[len(loud) // 2] > sorted(quiet)[len(quiet) // 2]
    wd = report.worst_delay()
    assert wd.delay == max(t.delay for t in report.transitions if t.switches)


def test_leakage_nodeset_matches_plain_op(kit, typ, runner, report):
    """Where the inputs force the state (RESET_B low) a plain .op needs no nodeset:
    the nodeset leakage must agree with it."""
    from ifstac.sim import Deck
    from ifstac.decks import render
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    s = next(s for s in report.states if s.when == "CLK&D&!RESET_B&!Q&Q_N")
    text = render("leakage.sp", title="plain op", stimulus=b.dc_stimulus(s.inputs), nodeset="",
                  prints="i(vdut) v(Q)", **b.common())
    plain = runner.run(Deck("dfrbp_plain_op", text))
    assert -plain.prints["i(vdut)"] * typ.voltage == pytest.approx(s.leakage, rel=0.01)


def test_leakage_tour_matches_the_transition_decks(kit, typ, runner, report):
    """emit's leakage map (ifstac.leakage: one tour of all 12 states at a 20 ps step seeds the
    .nodeset of each .op) against worst's (one 5 ps transition deck per state): the same states,
    stable and named alike, leakage within 0.1%; and the tour is one deck."""
    from ifstac.leakage import leakage_many, tour
    runs = runner.runs
    (got,) = leakage_many(kit, typ, ["sg13g2_dfrbp_1"], runner).values()
    assert [s.when for s in got] == [s.when for s in report.states]
    assert [s.stable for s in got] == [True] * 12
    for a, b in zip(got, report.states):
        assert a.leakage == pytest.approx(b.leakage, rel=1e-3)
    assert runner.runs - runs <= 1 + 12                       # the tour and the .op decks, at most
    b = open_bench(kit, typ, "sg13g2_dfrbp_1")
    states, parent = b.explore()
    start, events, visits, t_end = tour(b, states, parent)
    assert {st for st, _ in visits} == set(states) and len(visits) == 12
    assert all(len(ch) == 1 for _, ch in events)              # single changes only: no jump was needed
    assert len(events) < sum(len(b.path_to(s, parent)[1]) + 1 for s in states)   # shorter than the walks


def test_time_step_converged(kit, typ, tmp_path):
    """The print step used (STEP) against a 1 ps one, on CLK->Q rise and a reset fall."""
    from ifstac.worst import STEP
    from ifstac.sim import Runner
    r = Runner(kit, tmp_path, progress=False)
    out = {}
    for step in (STEP, 1e-12):
        b = open_bench(kit, typ, "sg13g2_dfrbp_1", step=step)
        states, parent = b.explore()
        t1 = simulate_pair(b, r, State((0, 1, 1), (0,)), (1, 1, 1), parent)
        t2 = simulate_pair(b, r, State((0, 1, 1), (1,)), (0, 1, 0), parent)
        out[step] = [(s.delay, s.slew) for s in t1.switches + t2.switches]
    for (d10, s10), (d2, s2) in zip(out[STEP], out[1e-12]):
        assert abs(d10 - d2) < 1e-12
        assert abs(s10 - s2) < 0.03 * s2


def test_thresholds_from_header_change_measurements(kit, typ, tmp_path):
    """A header with 40/60 delay and 10/90 slew thresholds moves the numbers as it should."""
    from ifstac.kit import Corner
    from ifstac.sim import Runner
    text = typ.liberty.read_text().split("cell (", 1)[0]
    for key, val in [("input_threshold_pct_rise", 40), ("input_threshold_pct_fall", 60),
                     ("output_threshold_pct_rise", 60), ("output_threshold_pct_fall", 40),
                     ("slew_lower_threshold_pct_rise", 10), ("slew_upper_threshold_pct_rise", 90),
                     ("slew_lower_threshold_pct_fall", 10), ("slew_upper_threshold_pct_fall", 90)]:
        import re
        text, n = re.subn(rf"{key}\s*:\s*[\d.]+\s*;", f"{key} : {val};", text)
        assert n == 1
    hdr = tmp_path / "other_thresholds.lib"
    hdr.write_text(text + "\n}\n")
    other = Corner("typ", hdr, typ.section, typ.voltage, typ.temperature)
    r = Runner(kit, tmp_path, progress=False)
    res = {}
    for c in (typ, other):
        b = open_bench(kit, c, "sg13g2_dfrbp_1")
        states, parent = b.explore()
        t = simulate_pair(b, r, State((0, 1, 1), (0,)), (1, 1, 1), parent)
        res[c is typ] = {s.pin: s for s in t.switches}
    assert r.runs == 1            # the same deck: only the measurement changed
    base, moved = res[True], res[False]
    # Q rises: its 60% point is later than its 50% point, and CLK's 40% is earlier: delay grows
    assert moved["Q"].delay > base["Q"].delay + 2e-12
    # Q_N falls: its 40% point is later than 50%, so its delay grows too
    assert moved["Q_N"].delay > base["Q_N"].delay + 1e-12
    # 10-90 vs 20-80: between a ramp's 4/3 and an RC edge's ln9/ln4 = 1.585, with some margin
    for pin in ("Q", "Q_N"):
        ratio = moved[pin].slew / base[pin].slew
        assert 1.25 < ratio < 1.8, (pin, ratio)


def test_cli_json(kit, build_dir, tmp_path):
    csv_path = tmp_path / "worst.csv"
    out = subprocess.run([sys.executable, "-m", "ifstac.cli", "worst", "--cell", "sg13g2_dfrbp_1", "--json",
                          "--csv", str(csv_path), "--build", str(build_dir)], capture_output=True, text=True,
                         timeout=900)
    assert out.returncode == 0, out.stderr
    d = json.loads(out.stdout)
    assert d["counts"]["stable_states"] == 12 and d["counts"]["transitions"] == 84
    assert d["worst_leakage_state"] in [s["when"] for s in d["states"]]
    sw = [t for t in d["transitions"] if t["switches"]]
    assert all(set(s) >= {"pin", "delay", "slew"} for t in sw for s in t["switches"])
    assert all("energy" in t for t in d["transitions"])
    # the CSV: one row per transition and switching output (a quiet transition has one row)
    import csv
    rows = list(csv.DictReader(csv_path.open()))
    assert len(rows) == sum(max(1, len(t["switches"])) for t in d["transitions"])
    q_rows = [r for r in rows if r["pin"] == "Q"]
    assert q_rows and all(float(r["delay_s"]) > 0 and float(r["slew_s"]) > 0 for r in q_rows)
