"""The emitted Liberty checked by value: per arc against direct ngspice, and against the
kit's shipped file.

Per arc (the tight check).  For every CSM arc of the cells (ifstac.csm.arcs), OpenSTA's
report_dcalc with the emitted Liberty is set against a direct transistor-level ngspice
run of the kit netlist (ifstac.csm.direct: the arc's previous state, then a linear ramp
at the pin and a capacitor on the output).  The points lie on the delay template's index
(two input transitions x two loads), so OpenSTA does not interpolate: what is checked is
the table value itself.  The rise and fall input transitions are set apart
(set_input_transition -rise/-fall, both orders), so a table looked up with the wrong input
edge (a wrong timing_sense) gives a wrong value.  An arc is matched by its output pin and
output edge: of OpenSTA's lines for that output edge, the one from the input edge that
really causes it, else the one OpenSTA has.  Errors (Liberty - SPICE) / SPICE in delay and
in output slew; the bar, BAR, binds every point: the CSM's own validation bar (the tables
are CSM integrations under ramps).  An output edge OpenSTA does not time at all is
reported as "no arc", an outcome of its own.

State groups (ifstac.csm.states).  An arc built in several state groups is run directly in
each group's representative state, from the input edge that switches the output there, at
both checked transitions.  Its default group (no `when`) is timed by OpenSTA on a copy of
the library without the conditional groups (what a tool that ignores `when` reads): from
each input edge that causes the output edge (both, for a non-unate arc such as
sg13g2_mux2_1 S -> X), at the transition set for that edge, against the greatest of the
groups' runs at that transition.  Each conditional group's table is read at its own input
edge's transitions and set against the run in its own state.

Against the shipped file (the loose check).  report_dcalc with each library over every
arc at a few slews and loads; the median |delay error| over all points at most
SHIPPED_BAR (the kit's tables include effects its netlists lack, so they differ).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasureError

BAR = 0.05
SHIPPED_BAR = 0.25
SHIPPED_BAR_EXTRACTED = 0.10   # extracted netlists carry the wiring the kit's tables include
SHIPPED_SLEWS = (0.05, 0.3, 1.0)       # ns (the library's unit), both edges alike
SHIPPED_LOADS = (0.002, 0.02, 0.1)     # pF
STEP = 2e-12                           # direct runs' print step, as in validate (less at fast corners)


def cell_pins(kit, cells) -> dict[str, tuple[list[str], list[str]]]:
    """cell -> (inputs, outputs) from the kit's Verilog model."""
    from .logic import read_cell_logic
    out = {}
    for c in cells:
        lg = read_cell_logic(kit.cell_verilog, kit.udp_verilog, c)
        out[c] = (list(lg.inputs), list(lg.outputs))
    return out


def check_points(corner) -> tuple[list[tuple[float, float]], list[float]]:
    """(rise, fall) input transition pairs and loads, in Liberty units, on the delay
    template's index points: the 2nd and 4th transitions in both orders, the 2nd and 4th loads
    (0.0966/0.3294 ns and 0.0234/0.0648 pF at typ: inside the CSM's training range)."""
    from .emit import template_indices
    i1, i2 = template_indices(corner)["delay"]
    return [(i1[1], i1[3]), (i1[3], i1[1])], [i2[1], i2[3]]


@dataclass
class ArcPoint:
    tr: tuple[float, float]      # (rise, fall) input transitions set in OpenSTA (Liberty units)
    load: float                  # Liberty units
    pin_slew: float              # the ramp at the pin in the ngspice run (s)
    spice_delay: float           # s
    spice_slew: float            # s
    lib_delay: float | None      # s; None: OpenSTA has no such output edge
    lib_slew: float | None
    sta_from: str | None         # the input edge OpenSTA timed it from

    @property
    def delay_err(self) -> float:
        return np.nan if self.lib_delay is None else (self.lib_delay - self.spice_delay) / self.spice_delay

    @property
    def slew_err(self) -> float:
        return np.nan if self.lib_slew is None else (self.lib_slew - self.spice_slew) / self.spice_slew


@dataclass
class ArcResult:
    cell: str
    pin: str
    output: str
    edge: str                    # output edge
    pin_edge: str                # the input edge(s) that cause it (the cell's function): rise, fall or rise/fall
    points: list[ArcPoint] = field(default_factory=list)
    when: str = ""               # a conditional group's `when`; "" for the default group

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.cell, self.pin, self.output, self.edge)

    @property
    def name(self) -> str:
        return f"{self.cell} {self.pin}->{self.output} {self.edge}" + (f" when {self.when}" if self.when else "")

    @property
    def no_arc(self) -> bool:
        return any(p.lib_delay is None for p in self.points)

    @property
    def not_measured(self) -> bool:
        """A point whose delay or slew, in the library or in ngspice, is not a number: OpenSTA
        printed no slew for the edge, or a reference run gave none."""
        return any(not np.isfinite(e) for p in self.points for e in (p.delay_err, p.slew_err))

    @property
    def worst(self) -> float:
        """The largest |error| over delay and slew; NaN for no arc or a value not measured (which
        fails the gate, ifstac.leftout.judge), whatever the order of the points."""
        if self.no_arc or not self.points:
            return np.nan
        from .leftout import worst_abs
        return worst_abs([e for p in self.points for e in (p.delay_err, p.slew_err)])

    @property
    def worst_signed(self) -> tuple[str, float]:
        """('delay'|'slew', signed error) of the worst point."""
        best = ("delay", 0.0)
        for p in self.points:
            for kind, e in (("delay", p.delay_err), ("slew", p.slew_err)):
                if not np.isfinite(e):
                    return (kind, e)          # not measured: no value stands in for it
                if abs(e) > abs(best[1]):
                    best = (kind, e)
        return best

    @property
    def status(self) -> str:
        if self.no_arc:
            return "no arc"
        if not self.points or self.not_measured:
            return "not measured"
        return "fail" if self.worst > BAR else "pass"

    def line(self) -> str:
        if self.no_arc:
            return f"  {self.name:<36} ({self.pin} {self.pin_edge})  no arc: OpenSTA does not time this output edge"
        if self.status == "not measured":
            bad = sorted({k for p in self.points for k, e in (("delay", p.delay_err), ("slew", p.slew_err))
                          if not np.isfinite(e)})
            return (f"  {self.name:<36} ({self.pin} {self.pin_edge})  not measured: no {' and no '.join(bad)} "
                    "at some point (the library's or ngspice's)")
        d = max((p.delay_err for p in self.points), key=abs)
        s = max((p.slew_err for p in self.points), key=abs)
        via = sorted({p.sta_from for p in self.points})
        note = "" if via == sorted(self.pin_edge.split("/")) else f"  (OpenSTA timed it from {self.pin} {'/'.join(via)})"
        return (f"  {self.name:<36} ({self.pin} {self.pin_edge})  {len(self.points)} points  delay worst {d:+7.2%}  "
                f"slew worst {s:+7.2%}  {self.status}{note}")


def _ramp_for(bench, slew: float, rise: bool):
    from .csm.direct import ramp
    thr = bench.corner.header.thresholds()
    k = "rise" if rise else "fall"
    return ramp(bench.vdd, slew, rise, thr[f"slew_lower_{k}"], thr[f"slew_upper_{k}"], thr["slew_derate"])


def spice_reference(kit, corner, cells, runner, pairs, loads, view=None, models=None) -> dict:
    """{(cell, pin, output, edge): (Arc, [(model group, {(pin_slew s, load F): ArcTiming})])}: the
    direct ngspice run of every CSM arc of the cells (kit netlist) at the transitions its pin edge
    takes and every load, in each state group's representative state where `models` (cell ->
    CellModel) has several groups for it (the group None: the arc's own state alone).  A run with
    no output edge is an error naming its deck."""
    from .csm.arcs import find_arcs
    from .csm.direct import Load, direct_deck
    from .csm.states import in_state
    from .kit import reference_step
    from .measure import arc_timing
    from .sim import read_wrdata
    from .units import spice
    from .worst import open_bench
    tu, cu = corner.header.time_unit, corner.header.capacitance_unit
    thr = corner.header.thresholds()
    decks, meta = [], []
    step = reference_step(kit, corner, STEP)
    out = {}
    for c in cells:
        bench = open_bench(kit, corner, c, view)
        states, parent = bench.explore()
        by_label = {bench.state_label(st): st for st in states}
        for arc in find_arcs(bench, states):
            groups = models[c].groups(arc.pin, arc.output, arc.edge) if models and c in models else []
            variants = [(None, arc)] if len(groups) < 2 else [(g, in_state(bench, arc, by_label[g.states[0]]))
                                                                for g in groups]
            key = (c, arc.pin, arc.output, arc.edge)
            out[key] = (arc, [(g, a, {}) for g, a in variants])
            for k, (g, a) in enumerate(variants):
                st = "" if g is None else "_" + bench.state_label(a.state)
                rise = a.pin_edge == "rise"
                # every transition either input edge takes: a default group's table holds, at each
                # transition, the greatest over its groups, whichever input edge each switches from
                for s in sorted({x * tu for p in pairs for x in p}):
                    t, v = _ramp_for(bench, s, rise)
                    for ld in loads:
                        load = Load(ld * cu)
                        tag = (f"libcmp_{bench.cell.deck_name}_{corner.name}_{arc.pin}-{arc.output}-{arc.edge}{st}_"
                               f"s{spice(s)}_{load.label()}")
                        deck, t_edge = direct_deck(bench, parent, a, t, v, {arc.output: load}, tag, [], step=step)
                        decks.append(deck)
                        meta.append((key, k, a, s, ld * cu, t_edge))
    results = runner.run_all(decks, desc="direct ngspice (Liberty check)")
    for (key, k, arc, s, cap, t_edge), res in zip(meta, results):
        w = read_wrdata(res.wave)
        tm = arc_timing(w["time"], w[f"v({arc.pin.lower()})"], w[f"v({arc.output.lower()})"],
                        corner.voltage, thr, arc.pin_edge == "rise", arc.edge == "rise", t_edge - 1e-12)
        if tm is None:
            raise MeasureError(f"{res.deck}: the kit netlist's {arc.output} did not {arc.edge}")
        out[key][1][k][2][(s, cap)] = tm
    return out


def default_only(text: str) -> str:
    """The library without its conditional delay groups (`timing` groups with a `when` and a
    cell_rise or cell_fall table): what a tool that ignores `when` is left with."""
    lines, out, k = text.split("\n"), [], 0
    while k < len(lines):
        head = lines[k]
        if head.strip() == "timing () {":
            pad = head[:len(head) - len(head.lstrip())]
            end = next(j for j in range(k + 1, len(lines)) if lines[j] == pad + "}")
            body = lines[k:end + 1]
            if any(l.startswith(pad + "  when : ") for l in body) and \
                    any(l.strip().startswith(("cell_rise (", "cell_fall (")) for l in body):
                k = end + 1
                continue
        out.append(head)
        k += 1
    return "\n".join(out)


def default_dcalc(lib: Path, pins, arcs3, slews, loads):
    """OpenSTA report_dcalc (ifstac.sta.compare.run_dcalc) on `lib`'s default groups alone."""
    import tempfile
    from .sta.compare import run_dcalc
    with tempfile.TemporaryDirectory(prefix="ifstac-default-") as d:
        plain = Path(d) / Path(lib).name
        plain.write_text(default_only(Path(lib).read_text()))
        return run_dcalc(plain, pins, arcs3, slews, loads)


def conditional_tables(lib: Path) -> dict:
    """{(cell, pin, output, edge, when): (delay table Group, transition table Group)} of the
    library's conditional delay groups."""
    from .liberty.reader import read_liberty
    out = {}
    for cg in read_liberty(lib).find_groups("cell"):
        for pg in cg.find_groups("pin"):
            for tg in pg.find_groups("timing"):
                when = tg.get("when")
                if not when:
                    continue
                for e in ("rise", "fall"):
                    d, t = tg.find_group(f"cell_{e}"), tg.find_group(f"{e}_transition")
                    if d is not None:
                        out[(cg.args[0], tg.get("related_pin").strip('"'), pg.args[0], e, when.strip('"'))] = (d, t)
    return out


def _on_grid(t, x: float, y: float) -> float:
    """A table's value at index point (x, y), which must be on its index (no interpolation)."""
    i1, i2 = t.get_attr("index_1").floats(), t.get_attr("index_2").floats()
    return t.get_attr("values").rows()[i1.index(x)][i2.index(y)]


def default_points(runs: list[dict], froms: list[str], got: dict, pair, ld: float, tu: float, cu: float
                   ) -> list[ArcPoint]:
    """A default group's points at one (rise, fall) transition pair and load: for each input edge
    in `froms` that switches the output this way, at the transition set for that edge, OpenSTA's
    line from that edge (`got`: input edge -> (delay, slew) in Liberty units), else the line it
    has (a wrong timing_sense: a table looked up at the other edge's transition, off by value),
    against the greatest of the state groups' direct runs (`runs`: each {(pin slew s, load F):
    ArcTiming}) at that transition."""
    out = []
    for frm in froms:
        s = (pair[0] if frm == "rise" else pair[1]) * tu
        tms = [pts[(s, ld * cu)] for pts in runs]
        use = frm if frm in got else next(iter(sorted(got)), None)
        d, sl = got[use] if use else (None, None)
        out.append(ArcPoint(pair, ld, s, max(t.delay for t in tms), max(t.slew for t in tms),
                            None if d is None else d * tu, None if sl is None else sl * tu, use))
    return out


def compare_spice(kit, corner, lib: Path, cells: list[str], runner, view=None, models=None) -> list[ArcResult]:
    """Every CSM arc of `cells`: OpenSTA report_dcalc on `lib` (its default groups) against direct
    ngspice of the netlists of `view` (the kit's schematic by default), at check_points(corner);
    with `models` (cell -> CellModel), each arc's default group against the greatest of its state
    groups' runs and each conditional group against its own (see the module's text)."""
    pairs, loads = check_points(corner)
    tu, cu = corner.header.time_unit, corner.header.capacitance_unit
    ref = spice_reference(kit, corner, cells, runner, pairs, loads, view, models)
    arcs3 = sorted({k[:3] for k in ref})
    sta, _ = default_dcalc(lib, cell_pins(kit, cells), arcs3, pairs, loads)
    conds = conditional_tables(lib)
    out = []
    for key, (arc, variants) in ref.items():
        froms = sorted({a.pin_edge for _, a, _ in variants}, key=lambda e: e != "rise")
        r = ArcResult(*key, "/".join(froms))
        for pair in pairs:
            for ld in loads:
                got = {k[2]: v for k, v in sta.items()
                       if (k[0], k[1], k[3], k[4]) == key and k[5] == tuple(map(float, pair)) and k[6] == float(ld)}
                r.points += default_points([pts for _, _, pts in variants], froms, got, pair, ld, tu, cu)
        out.append(r)
        for g, a, pts in variants:
            if g is None or not g.when:
                continue
            dt, tt = conds.get(key + (g.when,), (None, None))
            c = ArcResult(*key, a.pin_edge, when=g.when)
            for pair in pairs:
                s = (pair[0] if a.pin_edge == "rise" else pair[1]) * tu
                for ld in loads:
                    tm = pts[(s, ld * cu)]
                    c.points.append(ArcPoint(pair, ld, s, tm.delay, tm.slew,
                                             None if dt is None else _on_grid(dt, s / tu, ld) * tu,
                                             None if tt is None else _on_grid(tt, s / tu, ld) * tu, a.pin_edge))
            out.append(c)
    return out


def spice_summary(results: list[ArcResult]) -> str:
    """One line: points, worst and median |error| of delay and slew over the timed arcs."""
    pts = [p for r in results if not r.no_arc for p in r.points]
    d = np.abs([p.delay_err for p in pts]) if pts else np.array([np.nan])
    s = np.abs([p.slew_err for p in pts]) if pts else np.array([np.nan])
    bad = [r for r in results if r.status != "pass"]
    return (f"Liberty vs direct ngspice (report_dcalc on the template's index points, rise/fall input transitions "
            f"apart): {len(results)} arcs, {len(pts)} points; |delay error| worst {np.max(d):.2%} median "
            f"{np.median(d):.2%}, |slew error| worst {np.max(s):.2%} median {np.median(s):.2%}; bar {BAR:.0%}: "
            + ("every arc passes" if not bad else f"{len(bad)} arcs do not pass"))


@dataclass
class ShippedResult:
    errs: dict              # "cell PIN pin_edge->OUT edge" -> ([delay errors %], [slew errors %])
    missing: list           # (cell, from, from_edge, to, to_edge) timed in ours, absent in the shipped file
    warnings: list
    bar: float = SHIPPED_BAR
    unmeasured: list = field(default_factory=list)   # "which library: cell from->to" with no delay or slew printed

    @property
    def delays(self) -> np.ndarray:
        return np.array([v for a in self.errs.values() for v in a[0]])

    @property
    def median(self) -> float:
        """Median |delay error| over every point, in %."""
        return float(np.median(np.abs(self.delays)))

    @property
    def ok(self) -> bool:
        """The median within the bar, over every point measured in both files: a point OpenSTA gave
        no delay or slew for, in either, fails the check."""
        return not self.unmeasured and len(self.delays) > 0 and self.median <= 100 * self.bar

    def lines(self) -> list[str]:
        a = self.delays
        out = [f"report_dcalc, emitted vs shipped: {len(a)} delays over {len(self.errs)} arc edges; delay error "
               f"median {np.median(a):+.1f}%, |median| {self.median:.1f}% (bar {self.bar:.0%}), spread (5-95%) "
               f"{np.percentile(a, 5):+.1f}..{np.percentile(a, 95):+.1f}%, worst {a[np.argmax(np.abs(a))]:+.1f}%"]
        for k, (d, s) in sorted(self.errs.items()):
            out.append(f"  {k:<40} delay median {np.median(d):+6.1f}% worst {max(d, key=abs):+6.1f}%   "
                       f"slew median {np.median(s):+6.1f}%")
        if self.unmeasured:
            out.append("  not measured (OpenSTA printed no delay or slew): " + ", ".join(self.unmeasured))
        if self.missing:
            out.append("  arcs the shipped file does not have: " +
                       ", ".join(f"{m[0]} {m[1]}->{m[3]} {m[4]}" for m in self.missing))
        return out


def compare_shipped(kit, corner, lib: Path, cells: list[str], arcs3=None, bar: float = SHIPPED_BAR) -> ShippedResult:
    """report_dcalc with `lib` (its default groups: the shipped file has no conditional delay
    groups) and with the kit's shipped file of the corner over every arc (cell, pin, output) of
    the cells (default: every CSM arc)."""
    from .sta.compare import run_dcalc
    if arcs3 is None:
        from .csm.arcs import find_arcs
        from .worst import open_bench
        arcs3 = sorted({(c, a.pin, a.output) for c in cells for a in find_arcs(open_bench(kit, corner, c))})
    pins = cell_pins(kit, cells)
    mine, w = default_dcalc(lib, pins, arcs3, SHIPPED_SLEWS, SHIPPED_LOADS)
    ship, _ = run_dcalc(corner.liberty, pins, arcs3, SHIPPED_SLEWS, SHIPPED_LOADS)
    errs, unmeasured = {}, []
    for k, (d, s) in sorted(mine.items()):
        if k in ship:
            ref_d, ref_s = ship[k]
            if None in (d, s, ref_d, ref_s):
                which = "ours" if None in (d, s) else "shipped"
                unmeasured.append(f"{which}: {k[0]} {k[1]} {k[2]}->{k[3]} {k[4]} at {k[5]}, {k[6]}")
                continue
            # each (input edge, output edge) pair apart: a non-unate arc has four
            e = errs.setdefault(f"{k[0]} {k[1]} {k[2]}->{k[3]} {k[4]}", ([], []))
            e[0].append(100 * (d - ref_d) / ref_d)
            e[1].append(100 * (s - ref_s) / ref_s)
    missing = sorted({k[:5] for k in mine} - {k[:5] for k in ship})
    return ShippedResult(errs, missing, w, bar, unmeasured)
