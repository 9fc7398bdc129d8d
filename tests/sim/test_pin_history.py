"""The related pin's history.  Each row of tests/fixtures/c-pin-history (copied from the issue's
case folder) run by the project's own decks (the pin held from the operating point,
`held_events`; toggled once x before, `lead_events`) gives the case's figure within 0.5%; and
`validate`'s second history, the state settled (`direct_deck(nodeset=...)`), gives its held rows
within 0.5%: the references that judge a model are drawn from a history other than the one it was
built from.  The CSM's own answers to the case are judged in tests/sim/test_calc_cases.py."""
import re
import shlex

import numpy as np
import pytest
from test_calc_cases import FIXTURES, calc_rows

from ifstac.csm.arcs import find_arcs
from ifstac.csm.direct import Load, direct_deck, held_events, lead_events, moves_pin, settled_deck
from ifstac.measure import arc_timing
from ifstac.sim import read_wrdata
from ifstac.waveform import read_wave
from ifstac.worst import open_bench

CASE = FIXTURES / "c-pin-history"
STEP = 1e-12        # print and maximum step, as the case's
AGREE = 0.005       # our reference against the case's (both direct ngspice of the kit netlist): measured 0.02% at most


def history_walk(bench, parent, arc, history: str, where: str):
    """The walk of a README history: 'held' (a trailing '*' marks a row run again finer) or 'L x ns'."""
    h = history.rstrip(" *")
    if h == "held":
        walk = held_events(bench, arc)
        assert walk is not None, f"{where}: {arc.name} cannot be entered with {arc.pin} held"
        return walk
    m = re.fullmatch(r"L ([0-9.]+) ns", h)
    if not m:
        raise AssertionError(f"{where}: column history: expected 'held' or 'L x ns', got {history!r}")
    return lead_events(bench, parent, arc, float(m.group(1)) * 1e-9)


def _case(kit, row: dict):
    """The row's cell, arc and waveform: (corner, bench, parent, arc, t, v, loads, tag, where)."""
    w = shlex.split(row["command"])
    opt = lambda k: w[w.index(k) + 1]
    corner = kit.corner(opt("--corner"))
    bench = open_bench(kit, corner, opt("--cell"))
    states, parent = bench.explore()
    name = f"{opt('--arc')}:{opt('--edge')}"
    arc = {a.name: a for a in find_arcs(bench, states)}[name]
    where = f"{CASE / 'README.md'}:{row['line']}"
    t, v, _ = read_wave(CASE / opt("--wave"))
    assert opt("--load") == "c:1f", where
    tag = re.sub(r"[^A-Za-z0-9]+", "_", f"pinhist_{opt('--cell')}_{name}_{row['cols']['history']}")
    return corner, bench, parent, arc, t, v, {arc.output: Load(1e-15)}, tag, where


def history_deck(kit, row: dict, step: float = STEP):
    """The row's deck under its README history: (deck, (bench, arc, corner, t_edge))."""
    corner, bench, parent, arc, t, v, ld, tag, where = _case(kit, row)
    walk = history_walk(bench, parent, arc, row["cols"]["history"], where)
    deck, t_edge = direct_deck(bench, parent, arc, t, v, ld, tag, [], step=step, walk=walk)
    return deck, (bench, arc, corner, t_edge)


def settled_decks(kit, row: dict, step: float = STEP):
    """`validate`'s second history of the row's arc: the model's own walk recording every node,
    and a function of its result giving the settled deck (`settled_deck`)."""
    corner, bench, parent, arc, t, v, ld, tag, where = _case(kit, row)
    own, te = direct_deck(bench, parent, arc, t, v, ld, tag + "_own", list(bench.cell.internal_nets), step=step)

    def then(res):
        deck, t_edge = settled_deck(bench, parent, arc, t, v, ld, tag, read_wrdata(res.wave), te, step=step)
        return deck, (bench, arc, corner, t_edge)
    return own, then


def timing(res, meta):
    bench, arc, corner, t_edge = meta
    wr = read_wrdata(res.wave)
    tm = arc_timing(wr["time"], wr[f"v({arc.pin.lower()})"], wr[f"v({arc.output.lower()})"], bench.vdd,
                    corner.header.thresholds(), arc.pin_edge == "rise", arc.edge == "rise", t_edge - 1e-12)
    assert tm is not None, f"{res.deck}: {arc.output} did not {arc.edge}"
    return tm.delay, tm.slew


@pytest.fixture(scope="module")
def refs(kit, runner):
    """{row index: (delay, slew)} under each row's own history, and {held row index: (delay,
    slew)} from the state settled: every deck in one pool (the settled ones after their seeds)."""
    rows = calc_rows(CASE / "README.md")
    hist = [history_deck(kit, r) for r in rows]
    owns = [settled_decks(kit, rows[k]) for k in HELD]
    res = runner.run_all([d for d, _ in hist] + [o for o, _ in owns], desc="pin histories")
    second = [then(r) for (_, then), r in zip(owns, res[len(hist):])]
    res2 = runner.run_all([d for d, _ in second], desc="pin histories, settled")
    return ({k: timing(r, m) for k, ((_, m), r) in enumerate(zip(hist, res))},
            {k: timing(r, m) for k, ((_, m), r) in zip(HELD, zip(second, res2))})


def test_case_rows_are_read():
    rows = calc_rows(CASE / "README.md")
    assert len(rows) == 8
    assert sorted({r["cols"]["history"].rstrip(" *") for r in rows}) == ["L 0.3 ns", "L 0.5 ns", "L 3 ns",
                                                                        "L 50 ns", "held"]


@pytest.mark.parametrize("k", range(8))
def test_our_reference_reproduces_each_history(refs, k):
    """Each row of the case: the project's deck for its history gives the case's delay and slew
    within 0.5% (the case: 1 ps print and maximum step; so here)."""
    row = calc_rows(CASE / "README.md")[k]
    got = np.array(refs[0][k])
    want = np.array([row["delay"], row["slew"]])
    err = got / want - 1
    assert np.all(np.abs(err) <= AGREE), (row["line"], row["cols"]["history"], got * 1e12, want * 1e12)


def test_a_wrong_history_is_told_apart(kit, refs):
    """The check above tells the histories apart: sg13g2_dllrq_1 RESET_B:Q:rise run held and
    judged against the L 0.5 ns row's values (and the other way round) misses by far more than
    AGREE; a history the README does not name is an error naming its line."""
    rows = list(enumerate(calc_rows(CASE / "README.md")))
    mine = [(k, r) for k, r in rows if "RESET_B" in r["command"]]
    (kh, held), (kl, lead) = sorted(mine, key=lambda x: not x[1]["cols"]["history"].startswith("held"))
    for k, judged in ((kh, lead), (kl, held)):
        s = refs[0][k][1]
        assert abs(s / judged["slew"] - 1) > 10 * AGREE, (k, s, judged["slew"])
    bad = dict(held, cols={**held["cols"], "history": "toggled"})
    with pytest.raises(AssertionError, match=r"README.md:28: column history: expected 'held' or 'L x ns'"):
        history_deck(kit, bad)


HELD = [k for k, r in enumerate(calc_rows(CASE / "README.md")) if r["cols"]["history"].startswith("held")]


@pytest.mark.parametrize("k", HELD)
def test_validate_settled_history_is_the_held_pin(refs, k):
    """`validate`'s second history of each of the case's arcs (the state's DC solution, seeded by
    the model's own walk) gives the case's held row within AGREE: for a state the inputs force
    it is the pin held from the operating point."""
    row = calc_rows(CASE / "README.md")[k]
    got = np.array(refs[1][k])
    err = got / np.array([row["delay"], row["slew"]]) - 1
    assert np.all(np.abs(err) <= AGREE), (row["line"], got * 1e12, row["delay"] * 1e12, row["slew"] * 1e12)


def test_validate_runs_a_second_history_where_the_walk_moves_the_pin(kit, typ):
    """The case's three arcs are entered by their pin's own edge (so `validate` runs each case
    settled too); sg13g2_dllrq_1 GATE_N:Q:rise is not (GATE_N stood still in its walk already)."""
    for cell, names in (("sg13g2_dllrq_1", ("RESET_B:Q:rise", "D:Q:rise")), ("sg13g2_slgcp_1", ("CLK:GCLK:rise",))):
        bench = open_bench(kit, typ, cell)
        states, parent = bench.explore()
        arcs = {a.name: a for a in find_arcs(bench, states)}
        for n in names:
            assert moves_pin(bench, parent, arcs[n]), (cell, n)
    bench = open_bench(kit, typ, "sg13g2_dllrq_1")
    states, parent = bench.explore()
    assert not moves_pin(bench, parent, {a.name: a for a in find_arcs(bench, states)}["GATE_N:Q:rise"])
