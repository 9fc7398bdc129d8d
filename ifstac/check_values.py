"""The timing-check and leakage entries of a written Liberty file, each judged by value against
transistor-level runs made here for the purpose (not the runs the entries came from).

Checks.  Every entry `v` of every setup, hold, recovery, removal and min_pulse_width table is
*bracketed* at the index point it stands at: the check's decks (ifstac.constraint.CheckBench,
each walking into its state by input steps, where `emit` starts its decks from a snapshot by
`.ic`; no search) run at x = v + d and x = v - d, d = max(CHECK_ABS, CHECK_REL * |v|), in every
stable state the check exists in, each judged by the README's criterion against its own
reference run (edges far apart).  The entry passes when every state passes at v + d (the value
is enough in the worst state) and some state fails at v - d (it is not more than d too large).
The runs at v - d in a check's other states are made only where the verdict turns on them (the
first state passed there and every state passed at v + d), so the verdict is the same as with
every state run at both values.
That is |v - x*| < d for the smallest passing x* of the worst state, where the criterion is
monotone in x.  So a factor of 2 or 1/2, a unit off, setup written for hold, a flipped sign,
a swapped edge or the least state taken for the greatest fails on the entry it touches wherever
it moves the entry by more than d.  The entry's `when` must be the condition its states share.

Leakage.  Each `leakage_power` group's `when` names one stable state of the cell (its inputs,
outputs and, where the outputs leave it open, stored bits); that state's own `.op`
(decks/op_state.sp: ideal DC inputs, one sg13g2_inv_1 on each output as the leakage bench has,
the stored state seeded from a check deck's walk into it) gives the reference, VDD times the
cell's supply current.  Every written value must lie within LEAK_REL of its state's, every
state of the cell must have its group, and `cell_leakage_power` must be within LEAK_REL of the
mean of the states' references (the mean is what `emit` writes there).

A run that fails, a table or group that cannot be read, or a `when` that names no state (or
more than one) is an error or a failed entry, never a pass.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from .constraint import CheckBench, candidate_checks, logic_when
from .decks import render
from .emit import when_terms
from .errors import InputError, MeasureError
from .liberty.reader import parse_liberty, read_header
from .search import start_search
from .sim import Deck
from .worst import open_bench

CHECK_ABS = 5e-12       # s: the bracket's half-width is the larger of this
CHECK_REL = 0.05        # and this fraction of the entry
LEAK_REL = 0.05         # a leakage entry within this fraction of its state's .op reference

_TT = re.compile(r"^(setup|hold|recovery|removal)_(rising|falling)$")


@dataclass
class CheckEntry:
    cell: str
    pin: str
    related: str
    timing_type: str
    pin_edge: str               # rise_constraint -> rise (for min_pulse_width: a high pulse)
    when: str
    i: int                      # index_1 position (the constrained pin's transition)
    j: int                      # index_2 position (the related pin's; 0 for min_pulse_width)
    slew_pin: float             # s
    slew_rel: float             # s
    value: float                # s
    line: int                   # the values attribute's line in the file

    @property
    def kind(self) -> str:
        return "mpw" if self.timing_type == "min_pulse_width" else _TT.match(self.timing_type).group(1)

    @property
    def name(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.pin} {self.timing_type} {self.pin_edge} (related {self.related}{w}) "
                f"[{self.i},{self.j}]")


@dataclass
class CheckResult:
    entry: CheckEntry
    half: float = 0.0                                   # d (s)
    above: list = field(default_factory=list)           # per state: passes at v + d
    below: list = field(default_factory=list)           # passes at v - d: the first state, then the
                                                        # others where the verdict turns on them
    states: list = field(default_factory=list)          # the states' labels
    why: str = ""                                       # set: the entry fails for this reason

    @property
    def ok(self) -> bool:
        return not self.why

    def line(self) -> str:
        e = self.entry
        head = f"{e.name}: {e.value * 1e12:+.1f} ps, bracket +-{self.half * 1e12:.1f} ps over {len(self.states)} states"
        return head + (": pass" if self.ok else f": FAIL ({self.why})")


def _tu(path) -> float:
    h = read_header(path)
    if not h.time_unit:
        raise InputError(f"{path}: no time_unit in the header")
    return h.time_unit


def check_entries(path, cells: list[str] | None = None) -> list[CheckEntry]:
    """Every entry of every timing-check table of `cells` (default: every cell) in the file."""
    text = open(path).read()
    lib = parse_liberty(text, str(path))
    tu = _tu(path)
    out = []
    for cg in lib.find_groups("cell"):
        cell = cg.args[0]
        if cells is not None and cell not in cells:
            continue
        for pg in cg.find_groups("pin"):
            for tg in pg.find_groups("timing"):
                tt = tg.get("timing_type")
                if tt != "min_pulse_width" and not (tt and _TT.match(tt)):
                    continue
                rel = (tg.get("related_pin") or "").strip('"')
                when = (tg.get("when") or "").strip('"')
                for kind in ("rise_constraint", "fall_constraint"):
                    g = tg.find_group(kind)
                    if g is None:
                        continue
                    va = g.get_attr("values")
                    i1 = g.get_attr("index_1")
                    if va is None or i1 is None:
                        raise InputError(f"{path}:{g.line}: {cell} {pg.args[0]} {tt} {kind}: expected index_1 and values")
                    idx1 = [x * tu for x in i1.floats()]
                    if tt == "min_pulse_width":
                        idx2 = [None]
                        rows = [[x] for x in va.floats()]
                    else:
                        i2 = g.get_attr("index_2")
                        if i2 is None:
                            raise InputError(f"{path}:{g.line}: {cell} {pg.args[0]} {tt} {kind}: expected index_2")
                        idx2 = [x * tu for x in i2.floats()]
                        flat = va.floats()
                        if len(flat) != len(idx1) * len(idx2):
                            raise InputError(f"{path}:{va.line}: {cell} {pg.args[0]} {tt} {kind}: expected "
                                             f"{len(idx1)}x{len(idx2)} values, found {len(flat)}")
                        rows = [flat[k * len(idx2):(k + 1) * len(idx2)] for k in range(len(idx1))]
                    if len(rows) != len(idx1):
                        raise InputError(f"{path}:{va.line}: {cell} {pg.args[0]} {tt} {kind}: expected "
                                         f"{len(idx1)} values, found {len(rows)}")
                    for i, sp in enumerate(idx1):
                        for j, sr in enumerate(idx2):
                            out.append(CheckEntry(cell, pg.args[0], rel, tt, "rise" if kind[0] == "r" else "fall",
                                                  when, i, j, sp, sp if sr is None else sr, rows[i][j] * tu, va.line))
    return out


def missing_tables(kit, corner, path, cells: list[str], view=None) -> list[str]:
    """The checks of `cells` (ifstac.constraint.candidate_checks) that have no table in the file."""
    have = {(e.cell, e.kind, e.pin, e.pin_edge) for e in check_entries(path, cells)}
    out = []
    for c in cells:
        for kind, pin, edge in candidate_checks(open_bench(kit, corner, c, view)):
            if (c, kind, pin, edge) not in have:
                out.append(f"{c} {kind} {pin} {edge}")
    return out


def half_width(v: float) -> float:
    return max(CHECK_ABS, CHECK_REL * abs(v))


def undecided(r: CheckResult) -> bool:
    """After v + d in every state and v - d in the first: the verdict still turns on the other
    states at v - d (every state passed at v + d and the first passed at v - d)."""
    return (not r.why and len(r.states) > 1 and len(r.above) == len(r.states) and all(r.above)
            and len(r.below) == 1 and r.below[0])


def judge(r: CheckResult) -> None:
    """Set r.why from the runs made: too small when some state fails at v + d; too large when
    every state passes at v - d.  A state's run at v - d that was not made counts as neither."""
    if r.why:
        return
    d = r.half * 1e12
    if len(r.above) != len(r.states) or not r.below:
        r.why = "not every run of the bracket was made"
        return
    failing = [st for st, ok in zip(r.states, r.above) if not ok]
    if failing:
        r.why = f"fails at the value +{d:.1f} ps in {', '.join(failing)}: the value is too small"
    elif len(r.below) == len(r.states) and all(r.below):
        r.why = f"passes at the value -{d:.1f} ps in every state: the value is too large"
    elif all(r.below):
        r.why = f"passes at the value -{d:.1f} ps in the states run, and the others were not run"


def _run_wave(runner, wave, desc):
    """Run (result, side, Search) at the entry's value +-d; append the verdict to that side's list."""
    runs, decks = [], []
    for r, side, s in wave:
        x = r.entry.value + (r.half if side == "above" else -r.half)
        if r.entry.kind == "mpw" and x <= 0:
            runs.append((r, side, None))      # no pulse at all: it cannot switch the output
            continue
        dk, info = s.cb.deck(x)
        runs.append((r, side, (s, info)))
        decks.append(dk)
    res_iter = iter(runner.run_all(decks, desc=desc)) if decks else iter(())
    for r, side, si in runs:
        if si is None:
            getattr(r, side).append(False)
            continue
        s, info = si
        res = next(res_iter)
        getattr(r, side).append(s.passes(s.cb.outcome(res.wave, info)))


def bracket(kit, corner, entries: list[CheckEntry], runner, view=None) -> list[CheckResult]:
    """Each entry bracketed (see the module's text); all runs of all entries in one pool per
    round (references; v + d in every state and v - d in the first; v - d in the others where
    the verdict turns on them)."""
    benches, cands = {}, {}
    results, work = [], []           # work: (result, state index, Search)
    for e in entries:
        if e.cell not in benches:
            b = benches[e.cell] = open_bench(kit, corner, e.cell, view)
            states, parent = b.explore()
            cands[e.cell] = (candidate_checks(b, states), parent)
        b = benches[e.cell]
        cc, parent = cands[e.cell]
        r = CheckResult(e, half=half_width(e.value))
        results.append(r)
        cs = cc.get((e.kind, e.pin, e.pin_edge), [])
        if not cs:
            r.why = f"the cell has no {e.kind} check of {e.pin} {e.pin_edge}"
            continue
        want_tt = cs[0].timing_type
        if (e.kind != "mpw" and cs[0].related != e.related) or want_tt != e.timing_type:
            r.why = f"the cell's check is {want_tt} against {cs[0].related}"
            continue
        if e.kind != "mpw" and when_terms(logic_when(cs))[0] != e.when:
            r.why = f"when {e.when!r}: the check's states share {when_terms(logic_when(cs))[0]!r}"
            continue
        for k, c in enumerate(cs):
            cb = CheckBench(b, c, e.slew_pin, e.slew_rel, parent)
            r.states.append(b.state_label(c.state))
            work.append((r, k, start_search(cb)))
    # round 1: every state's reference (edges far apart)
    decks = [s.cb.deck(s.next_x()) for _, _, s in work]
    for (r, k, s), (dk, info), res in zip(work, decks, runner.run_all([d for d, _ in decks], desc="check references")):
        s.feed(s.hi, s.cb.outcome(res.wave, info), str(res.deck))
    # round 2: v + d in every state, v - d in each entry's first state; round 3: v - d in the
    # other states, only for the entries whose verdict still turns on them (every state passed
    # at v + d and the first passed at v - d: a failure anywhere at v - d makes the entry pass).
    # The verdict is the one that running every state at both values gives.
    for r in results:
        r.above, r.below = [], []
    others = {}
    wave = []
    for r, k, s in work:
        wave.append((r, "above", s))
        if k == 0:
            wave.append((r, "below", s))
        else:
            others.setdefault(id(r), []).append(s)
    _run_wave(runner, wave, "check brackets")
    _run_wave(runner, [(r, "below", s) for r in results if undecided(r) for s in others[id(r)]],
              "check brackets, the other states below")
    for r in results:
        judge(r)
    return results


# --- leakage -----------------------------------------------------------------
@dataclass
class LeakEntry:
    cell: str
    when: str                   # '' for cell_leakage_power
    value: float                # W
    line: int


@dataclass
class LeakResult:
    entry: LeakEntry
    reference: float = float("nan")     # W
    why: str = ""

    @property
    def ok(self) -> bool:
        return not self.why

    @property
    def error(self) -> float:
        return self.entry.value / self.reference - 1

    def line(self) -> str:
        e = self.entry
        what = f"leakage_power when {e.when}" if e.when else "cell_leakage_power (mean of the states)"
        head = f"{e.cell} {what}: {e.value * 1e12:.4g} pW against {self.reference * 1e12:.4g} pW"
        return head + (f" ({self.error:+.2%}): pass" if self.ok else f": FAIL ({self.why})")


def leakage_entries(path, cells: list[str] | None = None) -> dict[str, list[LeakEntry]]:
    """cell -> its cell_leakage_power (when '') and every leakage_power group, in W."""
    lib = parse_liberty(open(path).read(), str(path))
    h = read_header(path)
    if not h.leakage_power_unit:
        raise InputError(f"{path}: no leakage_power_unit in the header")
    pu = h.leakage_power_unit
    out = {}
    for cg in lib.find_groups("cell"):
        cell = cg.args[0]
        if cells is not None and cell not in cells:
            continue
        es = []
        a = cg.get_attr("cell_leakage_power")
        if a is not None:
            es.append(LeakEntry(cell, "", float(a.value) * pu, a.line))
        for g in cg.find_groups("leakage_power"):
            v, w = g.get_attr("value"), g.get("when")
            if v is None or w is None:
                raise InputError(f"{path}:{g.line}: {cell} leakage_power: expected value and when")
            es.append(LeakEntry(cell, w.strip('"'), float(v.value) * pu, v.line))
        out[cell] = es
    return out


def _literals(when: str) -> dict[str, int]:
    out = {}
    for t in when.split("&"):
        t = t.strip()
        if not re.fullmatch(r"!?[A-Za-z_]\w*", t):
            raise InputError(f"when {when!r}: expected literals joined by '&', found {t!r}")
        out[t.lstrip("!")] = 0 if t.startswith("!") else 1
    return out


def state_of(bench, states, when: str):
    """The one state of `states` whose inputs, outputs and stored bits agree with `when`."""
    lit = _literals(when)
    L = bench.logic
    hit = []
    for st in states:
        vec, regs = bench.vec(st), bench.regs(st)
        known = dict(vec)
        known.update(L.outputs_of(vec, regs))
        known.update({r.replace("int_fwire_", ""): v for r, v in regs.items()})
        if any(n not in known for n in lit):
            raise InputError(f"when {when!r}: {', '.join(n for n in lit if n not in known)} is no pin or stored "
                             f"bit of {bench.cell.name}")
        if all(known[n] == v for n, v in lit.items()):
            hit.append(st)
    if len(hit) != 1:
        raise InputError(f"{bench.cell.name} when {when!r}: names {len(hit)} stable states, expected one")
    return hit[0]


def op_deck(bench, state, volts: dict[str, float]) -> Deck:
    vec = bench.vec(state)
    ports = " ".join({"power": "vcell", "ground": "0"}.get(bench.cell.role(p), p) for p in bench.cell.ports)
    inputs = "\n".join(f"V_{p} {p} 0 {bench.vdd * vec[p]:g}" for p in bench.logic.inputs)
    loads = "\n".join(f"XLD_{o} ld_{o} {o} vload 0 sg13g2_inv_1" for o in bench.logic.outputs)
    nodeset = ".nodeset " + " ".join(f"v({n})={v:.6g}" if n in bench.logic.outputs else f"v(xdut.{n})={v:.6g}"
                                     for n, v in volts.items())
    common = bench.common()
    text = render("op_state.sp", title=f"{bench.cell.name} {bench.corner.name} in {bench.state_label(state)}",
                  corner_lib=common["corner_lib"], section=common["section"], cell_spice=common["cell_spice"],
                  view_subckt=common["view_subckt"], temp=common["temp"], vdd=common["vdd"], cell=common["cell"],
                  dut_ports=ports, inputs=inputs, loads=loads, nodeset=nodeset,
                  prints=" ".join(["i(vcell)"] + [f"v({o})" for o in bench.logic.outputs]))
    return Deck(f"{bench.cell.deck_name}_{bench.corner.name}_opref_{bench.state_label(state)}", text)


def leakage_check(kit, corner, entries: dict[str, list[LeakEntry]], runner, view=None) -> list[LeakResult]:
    """Each leakage entry against its state's own `.op` (see the module's text)."""
    from .constraint import snapshots
    cells = sorted(entries)
    benches = [open_bench(kit, corner, c, view) for c in cells]
    explored = [b.explore()[0] for b in benches]
    snaps = snapshots(benches, [set(st) for st in explored], runner)
    decks, where = [], []
    for c, b, sts, snap in zip(cells, benches, explored, snaps):
        for st in sts:
            decks.append(op_deck(b, st, snap[st]))
            where.append((c, st))
    ref = {}
    for (c, st), res in zip(where, runner.run_all(decks, desc="leakage references")):
        if "i(vcell)" not in res.prints:
            raise MeasureError(f"{res.deck}: no i(vcell) printed")
        ref[(c, st)] = -res.prints["i(vcell)"] * float(benches[cells.index(c)].vdd)
    out = []
    for c, b, sts in zip(cells, benches, explored):
        seen = set()
        mean = float(np.mean([ref[(c, st)] for st in sts]))
        for e in entries[c]:
            r = LeakResult(e)
            out.append(r)
            if not e.when:
                r.reference = mean
            else:
                try:
                    st = state_of(b, sts, e.when)
                except InputError as x:
                    r.why = str(x)
                    continue
                if st in seen:
                    r.why = "a second group of the same state"
                    continue
                seen.add(st)
                r.reference = ref[(c, st)]
            if not (np.isfinite(e.value) and abs(e.value - r.reference) <= LEAK_REL * abs(r.reference)):
                r.why = f"{e.value / r.reference - 1:+.2%} off (bar {LEAK_REL:.0%})" if r.reference else "no reference"
        missing = [b.state_label(st) for st in sts if st not in seen]
        if missing or not any(not e.when for e in entries[c]):
            r = LeakResult(LeakEntry(c, "(the cell)", float("nan"), 0))
            r.why = (f"no leakage_power group for {', '.join(missing)}" if missing else "no cell_leakage_power")
            out.append(r)
    return out
