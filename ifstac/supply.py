"""`ifstac supply`: the lowest VDD at which a design's critical register-to-register path
still meets a clock (Subthreshold CMOS Cell Library by 22 nm FDSOI Technology,
section 4.4, "Deriving a supply voltage").

The seed estimates the delay of a ripple-carry adder's carry path from its gates' worst
delays (its equations 18-20), chooses a VDD, and checks it by simulating the path under the
worst-case input.  Here the path is timed at each probed VDD, and VDD is bisected:

- **Probe.** A VDD is a custom corner (the base corner's model section and temperature,
  that VDD): every cell of the design gets CSMs built there (`ifstac build`; the bench times
  scaled by the corner's time scale, `Kit.time_scale`).  Every candidate path edge (launch
  flop's CLK->Q, then each stage, waveforms propagated as `ifstac path` does, side inputs at
  the values that sensitise the path: for the adder's carry chain a_i != b_i at every full
  adder, the seed's worst case) gives an arrival at the capture pin; the capture flop's setup
  for that edge and slew comes from a transistor-level bisection (`ifstac.constraint`, the
  10% CLK->Q pushout criterion: a check model, ifstac.csm.checkmodel, costs about three such
  bisections to build, and each probed VDD needs its own).  Slack = clock -
  arrival - setup, ideal clock (no skew), one ramp of `clock_slew` at both flops.
- **Candidates.** At the first probe (the top of the range) every flop-to-flop path edge is
  timed; those whose arrival is within KEEP of the longest stay candidates at every other
  probe, where the critical one is taken again (the order may change with VDD).
- **Search.** VDD on a grid of GRID (5 mV): the top must pass and the floor (FLOORS: the
  lowest VDD at which the adders' path arcs pass validation) must fail, then bisection to one
  grid step.  VDD_min
  is the lowest passing grid point.
- **Against SPICE.** The same bisection with the path timed as one transistor-level
  ngspice deck (`ifstac.path.spice_deck`) and the setup bisected on the SPICE slew.

A failed run is an error naming its deck, as everywhere; nothing is defaulted.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError, MeasureError

GRID = 5e-3              # V: the search's resolution
KEEP = 0.8               # candidate path edges: arrival at least this fraction of the longest's
# The lowest VDD at which the adders' path arcs (CLK->Q and the gates on the paths of
# tests/cases/rca*.v) pass validation against ngspice (5% bar on delay and slew), per model
# section and temperature (`python3 bench/supply_floor.py`, reports/supply_floor_typ.md).  It
# bounds the search's probes; it is not a floor for a library: other arcs of the same cells miss
# above it (sg13g2_dfrbp_1's Q_N below 1.00 V), and a library written at a custom VDD leaves out
# what misses there (UNMET.md, 'Left out of the written libraries').
FLOORS = {("mos_tt", 25.0): 0.55}
DRIVER = "sg13g2_inv_1"  # the worst bench's driver and load: its CSM is built at every probe too


@dataclass
class EdgeTiming:
    """One path edge at one VDD."""
    pe: object               # ifstac.path.PathEdge
    arrival: float           # s, launch clock crossing -> capture pin crossing
    slew: float              # s, Liberty transition at the capture pin
    setup: float = math.nan  # s
    hops: list = field(default_factory=list)   # each hop's output crossing (s, from the clock)

    @property
    def need(self) -> float:
        return self.arrival + self.setup


@dataclass
class Probe:
    vdd: float
    corner: object
    method: str              # 'csm' | 'spice'
    timings: list[EdgeTiming]
    clock: float

    @property
    def crit(self) -> EdgeTiming:
        return max(self.timings, key=lambda e: e.need)

    @property
    def slack(self) -> float:
        return self.clock - self.crit.need

    @property
    def meets(self) -> bool:
        return self.slack >= 0

    def line(self, tag: str) -> str:
        c = self.crit
        return (f"  {tag:<5} {self.vdd:.3f} V  {c.pe.path.name} ({c.pe.launch_edge[0]}->{c.pe.end_edge[0]}): "
                f"arrival {c.arrival * 1e9:.4f} ns + setup {c.setup * 1e9:.4f} ns = {c.need * 1e9:.4f} ns, "
                f"slack {self.slack * 1e9:+.4f} ns {'meets' if self.meets else 'fails'}")


@dataclass
class Search:
    method: str
    vdd_min: float | None           # None: the floor itself passes (VDD_min below it)
    probes: list[Probe]

    def at(self, vdd: float) -> Probe:
        return next(p for p in self.probes if abs(p.vdd - vdd) < GRID / 10)


def floor_of(corner, vdd_min: float | None) -> float:
    """The lowest VDD the search may probe: --vdd-min, checked against the measured floor."""
    f = FLOORS.get((corner.section, float(corner.temperature)))
    if vdd_min is None:
        if f is None:
            raise InputError(f"no validated VDD floor (FLOORS: where the adders' path arcs pass) for "
                             f"{corner.section} at {corner.temperature:g} C; give "
                             f"--vdd-min after checking it with `ifstac validate --corner SECTION:VOLTS:TEMP`")
        return f
    if f is not None and vdd_min < f - 1e-9:
        raise InputError(f"--vdd-min {vdd_min:g} V is below {f:g} V, the lowest VDD at which the adders' path "
                         f"arcs validate for {corner.section} at {corner.temperature:g} C "
                         f"(reports/supply_floor_typ.md)")
    return vdd_min


class Supply:
    """The search on one design, clock and base corner."""

    def __init__(self, kit, base, design, runner, build: Path, clock: float, clock_slew: float, view=None,
                 threads: int | None = None):
        from .path import design_paths
        self.kit, self.base, self.d, self.runner = kit, base, design, runner
        self.build, self.clock, self.clock_slew, self.view = Path(build), clock, clock_slew, view
        self.threads = threads
        self.paths = design_paths(design)
        if not self.paths:
            raise InputError(f"{design.netlist.source}: no register-to-register path")
        self.cells = sorted({i.cell for i in design.netlist.instances} | {DRIVER})
        self.candidates = None        # the paths kept after the first CSM probe
        self._models: dict[str, dict] = {}
        self._setups: dict[tuple, float] = {}
        self.worst: dict[str, dict] = {}      # corner name -> cell -> `ifstac worst` report (supply_report)

    # --- corners and models ---------------------------------------------------
    def corner_at(self, vdd: float):
        """The shipped corner when it is this section, VDD and temperature (typ at 1.2 V);
        else the custom corner SECTION:VDD:TEMP."""
        b = self.base
        if abs(vdd - b.voltage) < 1e-9 and not b.custom:
            return b
        return self.kit.custom_corner(f"{b.section[4:]}:{vdd:.3f}V:{b.temperature:g}C")

    def models(self, corner) -> dict:
        if corner.name not in self._models:
            from .csm.build import build_cells
            from .csm.model import load
            paths = build_cells(self.kit, corner, self.cells, self.runner, self.build, view=self.view)
            self._models[corner.name] = {m.cell: m for m in (load(p) for p in paths)}
        return self._models[corner.name]

    def clock_edge(self, corner):
        from .path import clock_edge
        return clock_edge(corner.voltage, corner.header.thresholds(), self.clock_slew)

    # --- setup ------------------------------------------------------------------
    def setups(self, corner, ends: list[tuple]) -> list[float]:
        """Setup of each (cell, pin, clock pin, edge, slew): the capture flop's `pin` `edge` of
        Liberty transition `slew` against a clock ramp of clock_slew, by bisection on ngspice
        runs in the worst stable state; all of them searched together, one pool per round."""
        from .constraint import CheckBench, candidate_checks, run_worst_searches, start_search
        from .worst import open_bench
        todo, groups = [], []
        for cell, pin, clock_pin, edge, slew in ends:
            key = (corner.name, cell, pin, clock_pin, edge, round(slew, 15))
            if key in self._setups or key in todo:
                continue
            bench = open_bench(self.kit, corner, cell, self.view)
            states, parent = bench.explore()
            cands = [c for c in candidate_checks(bench, states).get(("setup", pin, edge), []) if c.related == clock_pin]
            if not cands:
                raise InputError(f"{cell}: no setup check of {pin} ({edge}) against {clock_pin}")
            todo.append(key)
            groups.append([start_search(CheckBench(bench, c, slew, self.clock_slew, parent)) for c in cands])
        if groups:
            for key, (_, v) in zip(todo, run_worst_searches(groups, self.runner, desc=f"setup at {corner.name}")):
                self._setups[key] = v
        return [self._setups[(corner.name, c, p, k, e, round(sl, 15))] for c, p, k, e, sl in ends]

    def _with_setups(self, corner, timings: list[EdgeTiming]) -> None:
        """Setup of each edge, at the slew of the latest-arriving edge of each end (capture cell,
        pin, clock pin, edge): one bisection per end and probe."""
        worst = {}
        for et in timings:
            p = et.pe.path
            k = (p.end.cell, p.end_pin, p.clock_pin, et.pe.end_edge)
            if k not in worst or et.arrival > worst[k].arrival:
                worst[k] = et
        keys = list(worst)
        val = dict(zip(keys, self.setups(corner, [k + (worst[k].slew,) for k in keys])))
        for et in timings:
            p = et.pe.path
            et.setup = val[(p.end.cell, p.end_pin, p.clock_pin, et.pe.end_edge)]

    # --- probes -----------------------------------------------------------------
    def csm_probe(self, vdd: float) -> Probe:
        from .measure import transition_time
        from .path import csm_arrivals, path_edges
        corner = self.corner_at(vdd)
        models = self.models(corner)
        thr = corner.header.thresholds()
        paths = self.paths if self.candidates is None else self.candidates
        edges = [pe for p in paths for pe in path_edges(self.d, p, models) if not pe.blocked]
        if not edges:
            raise InputError(f"{self.d.netlist.source}: every register-to-register path is blocked by a constant")
        arr = csm_arrivals(edges, self.d, models, thr, self.clock_edge(corner), None, threads=self.threads)
        out = []
        for pe, a in zip(edges, arr):
            rise = pe.end_edge == "rise"
            s = transition_time(pe.slew["csm_t"], pe.slew["csm_v"], vdd, thr["slew_lower_rise" if rise else
                                "slew_lower_fall"], thr["slew_upper_rise" if rise else "slew_upper_fall"],
                                1 if rise else -1, thr["slew_derate"])
            if s is None:
                raise MeasureError(f"CSM path {pe.path.name} at {vdd:.3f} V: no transition at the capture pin")
            out.append(EdgeTiming(pe, a, s, hops=list(pe.hop_cross)))
        if self.candidates is None:
            top = max(e.arrival for e in out)
            keep = {id(e.pe.path) for e in out if e.arrival >= KEEP * top}
            self.candidates = [p for p in self.paths if id(p) in keep]
            out = [e for e in out if id(e.pe.path) in keep]
        self._with_setups(corner, out)
        return Probe(vdd, corner, "csm", out, self.clock)

    def spice_probe(self, vdd: float, path, edge_models: dict, settle: float | None = None) -> Probe:
        """The path as one transistor-level deck per side-input setting (both launch edges);
        `edge_models` only name the arcs and their sensitising side inputs.  The deck's clock
        period is twice the clock under search, so that a path that misses it still settles
        before the next launch; `settle` (an arrival known to be far below the clock, as at
        the top of the range) shortens it to four times that arrival."""
        from .path import PERIOD, path_edges, spice_deck
        corner = self.corner_at(vdd)
        thr = corner.header.thresholds()
        edges = [pe for pe in path_edges(self.d, path, edge_models) if not pe.blocked]
        groups: dict[tuple, list] = {}
        for pe in edges:
            key = tuple(sorted((h.inst, k, v) for h in pe.hops for k, v in h.side.items()))
            groups.setdefault(key, []).append(pe)
        period = max(PERIOD * corner.tscale, 2.0 * self.clock if settle is None else 4.0 * settle)
        decks, meta = [], []
        for k, grp in enumerate(groups.values()):
            name = (f"supply_{self.d.netlist.name}{self.view.model_suffix if self.view else ''}_{corner.name}_"
                    f"{path.start.name}-{path.end.name}-{path.end_pin}_{k}")
            dk, info = spice_deck(self.kit, corner, self.d, path, grp, self.clock_edge(corner), None, name,
                                  self.view, period=period)
            decks.append(dk)
            meta.append((grp, info))
        out = []
        for (grp, info), res in zip(meta, self.runner.run_all(decks, desc=f"path deck {vdd:.3f} V")):
            out += spice_timings(res, info, grp, thr, vdd)
        self._with_setups(corner, out)
        return Probe(vdd, corner, "spice", out, self.clock)

    # --- the search ----------------------------------------------------------------
    def search(self, probe, lo: float, hi: float, method: str, log=None) -> Search:
        """Bisection on the GRID between `lo` (must fail) and `hi` (must pass)."""
        ilo, ihi = round(lo / GRID), round(hi / GRID)
        probes = []

        def run(i):
            p = probe(i * GRID)
            probes.append(p)
            if log:
                log(p)
            return p

        top = run(ihi)
        if not top.meets:
            c = top.crit
            raise InputError(f"{self.d.netlist.source}: the clock {self.clock * 1e9:g} ns is not met even at "
                             f"{hi:.3f} V ({method}: {c.pe.path.name} needs {c.need * 1e9:.3f} ns); nothing to search")
        if run(ilo).meets:
            return Search(method, None, probes)
        while ihi - ilo > 1:
            mid = (ilo + ihi) // 2
            if run(mid).meets:
                ihi = mid
            else:
                ilo = mid
        return Search(method, ihi * GRID, probes)


def spice_timings(res, info, edges, thr: dict, vdd: float) -> list[EdgeTiming]:
    """Arrival, capture-pin slew and each hop's output crossing of every edge in a path deck."""
    from .measure import crossings, transition_time
    from .path import spice_arrivals
    from .sim import read_wrdata
    spice_arrivals(res, info, edges, thr, vdd)
    w = read_wrdata(res.wave)
    t = w["time"]
    tc = [x for x, s in crossings(t, w["v(clk)"], thr["input_threshold_rise"] * vdd) if s > 0]
    out = []
    for pe in edges:
        k = 0 if pe.launch_edge == "rise" else 1
        lo_t, hi_t = tc[k], tc[k + 1] if k + 1 < len(tc) else t[-1]
        rise = pe.end_edge == "rise"
        v = w[f"v({info['end_net'].lower()})"]
        s = transition_time(t, v, vdd, thr["slew_lower_rise" if rise else "slew_lower_fall"],
                            thr["slew_upper_rise" if rise else "slew_upper_fall"], 1 if rise else -1,
                            thr["slew_derate"], lo_t, hi_t)
        if s is None:
            raise MeasureError(f"{res.deck}: no transition at {info['end_net']} after clock edge {k + 1}")
        hops = []
        for h in pe.hops:
            lvl = (thr["input_threshold_rise"] if h.edge == "rise" else thr["input_threshold_fall"]) * vdd
            xs = [x for x, sg in crossings(t, w[f"v({h.net_out.lower()})"], lvl, lo_t, hi_t)
                  if sg == (1 if h.edge == "rise" else -1)]
            hops.append(xs[-1] - lo_t if xs else None)
        out.append(EdgeTiming(pe, pe.spice, s, hops=hops))
    return out
