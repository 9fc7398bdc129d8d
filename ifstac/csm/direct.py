"""Direct transistor-level transients of one arc: the reference the CSM is fitted to
(training ramps) and checked against (validation waveforms it never saw).

The previous state is set as in `worst`: from a state the inputs force, one
input step every TSEP (ideal 20 ps ramps on the pins), the related pin's own
previous edge last where the cell allows (`arc_events`), then the related pin
follows the waveform under test from `t_edge` on.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import InputError
from ..units import spice

# ifstac.worst (and the deck and run machinery) load only when a deck is made: a
# Load or a ramp for `ifstac calc` must not pay for them.

PIN_EDGE = 20e-12       # steps that set the state (s)
SETTLE = 1.5e-9         # after the last state step, before the edge (s)
SETTLE_OUT = 3e-9       # ... where that step is the related pin's own edge and switched an output,
                        # at typ, longer at slower corners (ifstac.kit.delay_ratio): sg13g2_a21oi_1
                        # A2:Y:fall, 20 ps ramp, 100 fF: 14% early with Y's rise 1.5 ns before, within
                        # 0.3% of the settled delay from 3 ns on (typ), 4 ns on at slow (28% at 2 ns)
IC_LEAD = 0.2e-9        # from t = 0 to the edge when the state is set by .ic (s)


@dataclass(frozen=True)
class Load:
    """An output load: a capacitor, or a pi section C1 - R - C2 (C1 at the pin)."""
    c1: float
    r: float = 0.0
    c2: float = 0.0

    @property
    def total(self) -> float:
        return self.c1 + self.c2

    @property
    def is_pi(self) -> bool:
        return self.r > 0 and self.c2 > 0

    def label(self) -> str:
        if self.is_pi:
            return f"pi{spice(self.c1)}-{spice(self.r)}-{spice(self.c2)}"
        return f"c{spice(self.c1)}"

    def netlist(self, node: str) -> str:
        if self.is_pi:
            return (f"CL1_{node} {node} 0 {spice(self.c1)}\nRL_{node} {node} far_{node} {spice(self.r)}\n"
                    f"CL2_{node} far_{node} 0 {spice(self.c2)}")
        return f"CL_{node} {node} 0 {spice(self.c1)}" if self.c1 > 0 else ""


def parse_load(spec: str) -> Load:
    from ..units import parse_spice
    kind, _, rest = spec.partition(":")
    vals = rest.split(",") if rest else []
    if kind == "c" and len(vals) == 1:
        c = parse_spice(vals[0], f"--load {spec}")
        if not 0 <= c < 1e-9:
            raise InputError(f"--load {spec}: capacitance must be between 0 and 1n")
        return Load(c)
    if kind == "pi" and len(vals) == 3:
        c1, r, c2 = (parse_spice(v, f"--load {spec}") for v in vals)
        if min(c1, r, c2) < 0 or max(c1, c2) >= 1e-9 or r == 0:
            raise InputError(f"--load {spec}: expected C1,R,C2 with C below 1n and R above 0")
        return Load(c1, r, c2)
    raise InputError(f"--load {spec!r}: expected c:C or pi:C1,R,C2 with SPICE suffixes (e.g. c:5f, pi:4f,300,12f)")


def node_vectors(bench) -> list[str]:
    """The wrdata vectors of every node of the cell: its internal nets and its outputs."""
    return [f"v(xdut.{n})" for n in bench.cell.internal_nets] + [f"v({o})" for o in bench.logic.outputs]


def node_voltages(bench, w: dict, t: float) -> dict[str, float]:
    """{internal net or output: V} at time t, from a wrdata of `node_vectors`."""
    return {n: float(np.interp(t, w["time"], w[v.lower()]))
            for n, v in zip(bench.cell.internal_nets + bench.logic.outputs, node_vectors(bench))}


def ic_line(bench, volts: dict[str, float], card: str = ".ic") -> str:
    """`.ic` (or `.nodeset`) on every node of the cell: {internal net or output: V}."""
    return card + " " + " ".join(f"v({n})={v:.6g}" if n in bench.logic.outputs else f"v(xdut.{n})={v:.6g}"
                             for n, v in volts.items())


def previous_edge(bench, parent, state, pin):
    """The stable state from which `pin`'s own change leads into `state`, or None: the state with
    the pin at its other level (same stored state first), reachable, whose change of the pin
    alone gives `state` back."""
    from ..worst import State
    L = bench.logic
    vec, regs = bench.vec(state), bench.regs(state)
    flipped = tuple((1 - vec[p]) if p == pin else vec[p] for p in L.inputs)
    cands = sorted((s for s in parent if s.inputs == flipped), key=lambda s: (s.regs != state.regs, s.regs))
    for s in cands:
        v2, r2 = L.apply(bench.vec(s), bench.regs(s), pin, vec[pin])
        if State(tuple(v2[p] for p in L.inputs), tuple(r2[r] for r in L.regs)) == state:
            return s
    return None


def arc_events(bench, parent, arc):
    """Steps that set the arc's previous state: (start state, [(t, {pin: v})], t_edge).

    The related pin's own previous edge comes last, SETTLE before the edge, wherever the cell
    has a stable state from which that change leads into the arc's state: a node that only
    the pin's edges drive and only leakage moves in between (sg13g2_slgcp_1's NAND stack node
    net2, charged in weak inversion after CLK falls) holds what a clocked cell holds, not its
    settled value of microseconds later.  Where that edge switched an output (a combinational
    arc, the clock gate's CLK falling with GCLK), the edge comes SETTLE_OUT after it, time for
    the largest load to settle.  Elsewhere (a clear arc, whose pin's other level forces another
    stored state) the shortest walk from a forced state."""
    prev = previous_edge(bench, parent, arc.state, arc.pin)
    settle = SETTLE
    if prev is not None:
        start, path = bench.path_to(prev, parent)
        path = path + [(arc.pin, bench.vec(arc.state)[arc.pin])]
        if bench.expected_outputs(prev) != bench.expected_outputs(arc.state):
            settle = _settle_out(bench)
    else:
        start, path = bench.path_to(arc.state, parent)
    return _timed(bench, start, path, settle)


def held_events(bench, arc):
    """The arc's previous state entered with its related pin held at its pre-edge level from the
    operating point on: (start state, [(t, {pin: v})], t_edge), the shortest walk from a state
    the inputs force in which the pin never moves, or None where the state cannot be reached so
    (its stored state needs the pin's own edge: a flop's Q = 1).  Every node then holds its
    settled value, that of a pin that has stood still, not what the pin's own previous edge
    left (`arc_events`).  The edge comes SETTLE_OUT after the last step (scaled as there),
    SETTLE where the walk is empty."""
    _, parent = bench.explore(hold=(arc.pin, bench.vec(arc.state)[arc.pin]))
    if arc.state not in parent:
        return None
    start, path = bench.path_to(arc.state, parent)
    return _timed(bench, start, path, _settle_out(bench) if path else SETTLE)


def _settle_out(bench) -> float:
    from ..kit import delay_ratio
    return SETTLE_OUT * max(1.0, delay_ratio(bench.kit, bench.corner) / bench.ts)


def _timed(bench, start, path, settle: float):
    """(start, [(t, {pin: v})], t_edge): one step every TSEP from T0, the edge `settle` after the
    last (scaled by tscale)."""
    from ..worst import TSEP, T0
    ts = bench.ts
    events, t = [], T0 * ts
    for p, v in path:
        events.append((t, {p: v}))
        t += TSEP * ts
    return start, events, t + (settle - TSEP) * ts if path else (T0 + settle) * ts


def moves_pin(bench, parent, arc, walk: tuple | None = None) -> bool:
    """Does the model's own walk into the arc's state (`arc_events`, or `walk` where the caller
    has it already) move the related pin?  Where it does, the pin's edge under test follows one
    of its own a few ns before; a pin that has stood still ('settled', `settled_deck`) is another
    history of it, which the direct references that judge the model try too (ifstac.validate)."""
    _, events, _ = walk if walk is not None else arc_events(bench, parent, arc)
    return any(arc.pin in ch for _, ch in events)


def settled_deck(bench, parent, arc, wave_t, wave_v, loads: dict, name: str, own_wave: dict, own_edge: float,
                 record: list[str] = (), step: float = 2e-12):
    """The case's deck from the state settled (`direct_deck(nodeset=...)`, named NAME_settled),
    seeded by the node voltages its own-walk deck held 1 ps before its edge (`own_wave`: that
    deck's wrdata, recording every internal net; `own_edge`: its t_edge).  Returns (Deck, t_edge)."""
    seed = node_voltages(bench, own_wave, own_edge - 1e-12)
    return direct_deck(bench, parent, arc, wave_t, wave_v, loads, name + "_settled", list(record), step=step,
                       nodeset=seed)


def lead_events(bench, parent, arc, lead: float):
    """The model's own walk (`arc_events`) with the edge `lead` (s) after the end of its last
    step (the related pin's own previous edge where the cell has one): that pin toggled once,
    then stood still for `lead`."""
    start, events, _ = arc_events(bench, parent, arc)
    if not events:
        raise InputError(f"{bench.cell.name} {arc.name}: the state is forced, no step to lead from")
    return start, events, events[-1][0] + PIN_EDGE * bench.ts + lead


def direct_deck(bench, parent, arc, wave_t, wave_v, loads: dict, name: str, record: list[str],
                step: float = 2e-12, tail: float = 2.5e-9, extra: tuple[str, ...] = (),
                netlist=None, drive_r: float | None = None, ic: dict | None = None, ic_lead: float = IC_LEAD,
                walk: tuple | None = None, nodeset: dict | None = None):
    """Deck of the arc with pin `arc.pin` following (wave_t - wave_t[0] + t_edge, wave_v).
    netlist: a Cell to simulate in place of the kit's (a run-time copy, e.g. a planted fault).
    ic: the settled node voltages of the arc's previous state ({internal net or output: V},
    measured in a deck that walked there): the pins start at the state's levels and `.ic`
    sets every node, in place of the steps (the operating point is solved with the nodes held
    there, then released), and the edge comes `ic_lead` after t = 0.
    walk: (start state, [(t, {pin: v})], t_edge) in place of `arc_events` (another history into
    the same state: bench/clock_history.py).
    nodeset: node voltages of the arc's previous state as a walk left them: the pins start at the
    state's levels and `.nodeset` seeds every node, so that the operating point is the state's
    own DC solution (every node settled, the cell stood still since: the 'settled' history; the
    seed picks the stored state), and the edge comes `ic_lead` after t = 0.
    `step` and `tail` are times at a shipped corner: both are scaled by the corner's tscale.
    Returns (Deck, t_edge)."""
    from ..decks import render
    from ..sim import Deck
    vdd = bench.vdd
    step, tail = step * bench.ts, tail * bench.ts
    if walk is not None:
        start, events, t_edge = walk
    elif ic is None and nodeset is None:
        start, events, t_edge = arc_events(bench, parent, arc)
    else:
        start, events, t_edge = arc.state, [], ic_lead * bench.ts
    wave_t = np.asarray(wave_t, float) - float(wave_t[0]) + t_edge
    lines = []
    init = bench.vec(start)
    for p in bench.logic.inputs:
        cur = init[p]
        pts = [(0.0, cur * vdd)]
        for t, ch in events:
            if p in ch and ch[p] != cur:
                pts += [(t, cur * vdd), (t + PIN_EDGE * bench.ts, ch[p] * vdd)]
                cur = ch[p]
        if p == arc.pin:
            if abs(wave_v[0] - cur * vdd) > 0.05 * vdd:
                raise InputError(f"waveform starts at {wave_v[0]:.3g} V but {p} is at {cur * vdd:.3g} V before the edge")
            pts = [x for x in pts if x[0] < wave_t[0]] + list(zip(wave_t, wave_v))
        pwl = " ".join(f"{t:.9e} {v:.6g}" for t, v in pts)
        if p == arc.pin and drive_r:
            lines.append(f"V_{p} src_{p} 0 PWL({pwl})\nR_{p} src_{p} {p} {spice(drive_r)}")
        else:
            lines.append(f"V_{p} {p} 0 PWL({pwl})")
    if ic is not None:
        lines.append("* the previous state, set by .ic (settled voltages of a deck that walked there)")
        lines.append(ic_line(bench, ic))
    if nodeset is not None:
        lines.append("* the previous state settled: its DC solution, seeded by .nodeset from a deck that walked there")
        lines.append(ic_line(bench, nodeset, ".nodeset"))
    tstop = float(wave_t[-1]) + tail
    tstop = np.ceil(tstop / step) * step + 10 * step    # past the last breakpoint by whole steps
    vectors = " ".join([f"v({arc.pin})"] + [f"v({o})" for o in bench.logic.outputs] +
                       [f"v(xdut.{n})" for n in record] + ["i(vdut)"] + list(extra))
    common = {k: v for k, v in bench.common().items() if k != "loads"}
    subckt = common.pop("subckt")
    common.pop("view_subckt")
    if netlist is not None and netlist.text != bench.cell.text:
        from ..cells import exposed
        common["cell"] = f"{netlist.name}_ifstac_alt"
        subckt = exposed(netlist, [], common["cell"])
    text = render("direct.sp", title=name, stimulus="\n".join(lines), subckt=subckt,
                  loads="\n".join(loads[o].netlist(o) for o in bench.logic.outputs if o in loads),
                  step=spice(step), tstop=spice(tstop), wave="wave.txt", vectors=vectors, **common)
    return Deck(name, text, wave="wave.txt"), t_edge


def ramp(vdd: float, slew: float, rise: bool, lower: float, upper: float, derate: float = 1.0):
    """A linear ramp whose Liberty transition (lower..upper, derated) is `slew`."""
    full = slew * derate / (upper - lower)
    t = np.array([0.0, full])
    v = np.array([0.0, vdd]) if rise else np.array([vdd, 0.0])
    return t, v
