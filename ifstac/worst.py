"""`ifstac worst`: every (previous state, next input) pair of a cell, simulated.

States: a state is an input vector plus the stored state of the cell (the
sequential UDP outputs of the kit's Verilog model).  The stable states are the
ones reachable from a state that the inputs alone force (a reset, a
transparent latch) by single-input changes; the model predicts each, ngspice
confirms it.  For every stable state A and every input vector B != A.inputs,
one transient deck drives the cell from a forced state to A (one input change
every `tsep`), holds A, then applies B and measures what switches.

Simultaneous changes: when B changes a clock pin (CLK, GATE_N) and other pins
too, the other pins switch first and the clock pin `tsep` later, so that setup
and recovery are met; each output edge is timed from the group of input edges
that caused it (the earliest input crossing of that group at the cell's pin).

Leakage: for each stable state, the cell's node voltages in the settled state A
(measured in the transient) seed a `.nodeset`, and `.op` gives the static
current of the cell's own supply; power = VDD * I.
"""
from __future__ import annotations

import itertools
from collections import deque
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from .cells import CLOCK_ROLES, Cell, load_cell
from .decks import render
from .errors import InputError, MeasureError
from .logic import CellLogic, read_cell_logic
from .measure import crossings, integrate, last_crossing, transition_time
from .sim import Deck, Runner, read_wrdata
from .units import spice

TSEP = 2e-9        # time between input events (s): covers CLK->Q of these cells at every corner
T0 = 0.5e-9        # first event (s)
SRC_EDGE = 20e-12  # edge of the ideal source ahead of the shaping inverter (s)
STEP = 5e-12       # .tran print step, which caps the internal step (s): see test_time_step_converged
CLOAD = 5e-15      # capacitor after each output's load inverter (F)
SETTLED = 0.1      # an output is settled when within 10% of VDD of a rail


@dataclass(frozen=True)
class State:
    inputs: tuple[int, ...]
    regs: tuple[int, ...]


@dataclass
class Switch:
    pin: str
    edge: str            # 'rise' | 'fall'
    cause: list[str]     # input pins of the group that caused it
    delay: float
    slew: float
    glitches: int = 0


@dataclass
class Transition:
    before: dict
    after: dict
    switches: list[Switch]
    energy: float
    expected: dict        # output -> expected level after B, from the Verilog model
    measured: dict        # output -> measured level after B
    notes: list[str] = field(default_factory=list)
    deck: str = ""

    @property
    def delay(self) -> float | None:
        return max((s.delay for s in self.switches), default=None)


@dataclass
class StaticState:
    inputs: dict
    outputs: dict
    when: str
    leakage: float        # W
    current: float        # A from the cell's supply
    stable: bool
    notes: list[str] = field(default_factory=list)
    worst: bool = False
    deck: str = ""


def view_subckt(text: str) -> str:
    """A view's subckt(s) for the line after a template's `.include` (nothing for the kit's
    own netlist, so that schematic decks stay byte for byte what they were)."""
    return "\n" + text.rstrip("\n") if text else ""


class Bench:
    """Builds the decks of one cell at one corner."""

    def __init__(self, kit, corner, cell: Cell, logic: CellLogic, cload: float = CLOAD, step: float | None = None):
        self.kit, self.corner, self.cell, self.logic = kit, corner, cell, logic
        self.ts = corner.tscale          # every time of the bench is scaled by the corner's (1 when shipped)
        self.step = STEP * self.ts if step is None else step
        self.vdd = corner.voltage
        self.cload = cload
        missing = [p for p in logic.inputs + logic.outputs if p not in cell.ports]
        if missing:
            raise InputError(f"{cell.name}: Verilog model pins {missing} not in the SPICE subckt")

    # --- netlist pieces -------------------------------------------------
    def common(self) -> dict:
        return dict(corner_lib=self.kit.corner_lib, section=self.corner.section, cell_spice=self.kit.cell_spice,
                    temp=f"{self.corner.temperature:g}", vdd=f"{self.vdd:g}", cell=self.cell.deck_name, options="",
                    subckt=self.cell.deck_text, view_subckt=view_subckt(self.cell.deck_text),
                    dut_ports=" ".join(self._dut_net(p) for p in self.cell.ports), loads=self.loads())

    def _dut_net(self, port: str) -> str:
        role = self.cell.role(port)
        return {"power": "vdut", "ground": "0"}.get(role, port)

    def loads(self) -> str:
        lines = []
        for o in self.logic.outputs:
            lines.append(f"XLD_{o} ld_{o} {o} vbench 0 sg13g2_inv_1")
            lines.append(f"CLD_{o} ld_{o} 0 {spice(self.cload)}")
        return "\n".join(lines)

    def stimulus(self, initial: dict[str, int], events: list[tuple[float, dict[str, int]]]) -> str:
        lines = []
        for p in self.logic.inputs:
            level = lambda v: f"{self.vdd * (1 - v):g}"   # the driver inverts
            cur = initial[p]
            pts = [(0.0, level(cur))]
            for t, change in events:
                if p in change and change[p] != cur:
                    pts += [(t, level(cur)), (t + SRC_EDGE * self.ts, level(change[p]))]
                    cur = change[p]
            pwl = " ".join(f"{spice(t)} {v}" for t, v in pts)
            lines.append(f"V_{p} src_{p} 0 PWL({pwl})")
            lines.append(f"XDRV_{p} {p} src_{p} vbench 0 sg13g2_inv_1")
        return "\n".join(lines)

    def dc_stimulus(self, inputs: dict[str, int]) -> str:
        lines = []
        for p in self.logic.inputs:
            lines.append(f"V_{p} src_{p} 0 {self.vdd * (1 - inputs[p]):g}")
            lines.append(f"XDRV_{p} {p} src_{p} vbench 0 sg13g2_inv_1")
        return "\n".join(lines)

    # --- states ----------------------------------------------------------
    def vec(self, st: State) -> dict[str, int]:
        return dict(zip(self.logic.inputs, st.inputs))

    def regs(self, st: State) -> dict[str, int]:
        return dict(zip(self.logic.regs, st.regs))

    def expected_outputs(self, st: State) -> dict:
        return self.logic.outputs_of(self.vec(st), self.regs(st))

    def explore(self, hold: tuple[str, int] | None = None
                ) -> tuple[list[State], dict[State, tuple[State | None, tuple[str, int] | None]]]:
        """BFS from every forced state over single input changes; returns the
        reachable (stable) states and a parent map for the shortest path to each.
        hold: (pin, level): only states with the pin at that level, reached without moving it."""
        L = self.logic
        parent: dict[State, tuple] = {}
        q = deque()
        for bits in itertools.product((0, 1), repeat=len(L.inputs)):
            vec = dict(zip(L.inputs, bits))
            if hold is not None and vec[hold[0]] != hold[1]:
                continue
            forced = L.determined(vec)
            if forced is not None:
                st = State(bits, tuple(forced[r] for r in L.regs))
                parent[st] = (None, None)
                q.append(st)
        if not q and hold is None:
            raise InputError(f"{self.cell.name}: no input vector forces the stored state; cannot set it")
        while q:
            st = q.popleft()
            for i, p in enumerate(L.inputs):
                if hold is not None and p == hold[0]:
                    continue
                v = 1 - st.inputs[i]
                vec, regs = L.apply(self.vec(st), self.regs(st), p, v)
                if any(r is None for r in regs.values()):
                    continue
                nxt = State(tuple(vec[x] for x in L.inputs), tuple(regs[r] for r in L.regs))
                if nxt not in parent:
                    parent[nxt] = (st, (p, v))
                    q.append(nxt)
        states = sorted(parent, key=lambda s: (s.inputs, s.regs))
        return states, parent

    def path_to(self, st: State, parent) -> tuple[State, list[tuple[str, int]]]:
        steps = []
        while parent[st][0] is not None:
            prev, step = parent[st]
            steps.append(step)
            st = prev
        return st, steps[::-1]

    def groups(self, a: State, b_inputs: tuple[int, ...]) -> list[dict[str, int]]:
        changed = {p: v for p, v, old in zip(self.logic.inputs, b_inputs, a.inputs) if v != old}
        clocks = {p: v for p, v in changed.items() if self.cell.role(p) in CLOCK_ROLES}
        others = {p: v for p, v in changed.items() if p not in clocks}
        return [g for g in (others, clocks) if g]

    def predict(self, a: State, groups: list[dict[str, int]]) -> list[tuple[dict, dict]]:
        """Model outputs after each group (inputs, regs), applied pin by pin in port order."""
        vec, regs = self.vec(a), self.regs(a)
        out = []
        for g in groups:
            for p in self.logic.inputs:
                if p in g:
                    vec, regs = self.logic.apply(vec, regs, p, g[p])
            out.append((dict(vec), dict(regs)))
        return out

    # --- decks -----------------------------------------------------------
    def when(self, inputs: dict, outputs: dict) -> str:
        terms = [(p if inputs[p] else "!" + p) for p in self.logic.inputs]
        terms += [(o if outputs[o] else "!" + o) for o in self.logic.outputs]
        return "&".join(terms)

    def state_label(self, st: State) -> str:
        return "".join(map(str, st.inputs)) + "_" + "".join(map(str, st.regs))

    def transition_deck(self, start: State, path: list, a: State, b_inputs: tuple[int, ...]) -> tuple[Deck, dict]:
        events = []
        t, tsep = T0 * self.ts, TSEP * self.ts
        for p, v in path:
            events.append((t, {p: v}))
            t += tsep
        t_a = t                                   # state A is held until t_a
        groups = self.groups(a, b_inputs)
        windows = []
        for g in groups:
            events.append((t, g))
            windows.append((t, t + tsep, g))
            t += tsep
        tstop = t + 10 * self.step                # a step past the last window: no breakpoint at tstop
        nets = [n for n in self.cell.internal_nets]
        meas = []
        t_meas = t_a - 0.1e-9 * self.ts
        for n in nets:
            meas.append(f".measure tran n_{n} find v(xdut.{n}) at={spice(t_meas)}")
        for o in self.logic.outputs:
            meas.append(f".measure tran n_{o} find v({o}) at={spice(t_meas)}")
        vectors = " ".join([f"v({p})" for p in self.logic.inputs + self.logic.outputs] + ["i(vdut)"])
        name = f"{self.cell.deck_name}_{self.corner.name}_tr_{self.state_label(a)}_to_{''.join(map(str, b_inputs))}"
        text = render("transition.sp", title=f"{self.cell.name} {self.corner.name}: state "
                      f"{self.when(self.vec(a), self.expected_outputs(a))} then inputs {b_inputs}",
                      stimulus=self.stimulus(self.vec(start), events), step=spice(self.step), tstop=spice(tstop),
                      measures="\n".join(meas), wave="wave.txt", vectors=vectors, **self.common())
        info = dict(t_a=t_a, windows=windows, nets=nets)
        return Deck(name, text, measures=[f"n_{n}" for n in nets + self.logic.outputs], wave="wave.txt"), info

    def leakage_deck(self, st: State, node_v: dict[str, float]) -> Deck:
        nodeset = ".nodeset " + " ".join(
            [f"v(xdut.{n})={node_v[n]:.6g}" for n in self.cell.internal_nets] +
            [f"v({o})={node_v[o]:.6g}" for o in self.logic.outputs])
        prints = " ".join(["i(vdut)"] + [f"v({o})" for o in self.logic.outputs])
        name = f"{self.cell.deck_name}_{self.corner.name}_leak_{self.state_label(st)}"
        text = render("leakage.sp", title=f"{self.cell.name} {self.corner.name}: leakage in "
                      f"{self.when(self.vec(st), self.expected_outputs(st))}",
                      stimulus=self.dc_stimulus(self.vec(st)), nodeset=nodeset, prints=prints, **self.common())
        return Deck(name, text)

    # --- measurement -----------------------------------------------------
    def level(self, v: float) -> int:
        return 1 if v > self.vdd / 2 else 0

    def analyse(self, deck: Path, wave: Path, a: State, b_inputs, info, predicted) -> Transition:
        h = self.corner.header
        w = read_wrdata(wave)
        t = w["time"]
        vdd = self.vdd
        notes = []
        at = lambda name, tt: float(np.interp(tt, t, w[f"v({name.lower()})"]))
        t_a = info["t_a"]
        exp_a = self.expected_outputs(a)
        meas_a = {o: self.level(at(o, t_a - 0.05e-9 * self.ts)) for o in self.logic.outputs}
        for o in self.logic.outputs:
            if exp_a[o] is not None and meas_a[o] != exp_a[o]:
                notes.append(f"state A not reached: {o}={meas_a[o]}, model says {exp_a[o]}")
        switches = []
        energy = 0.0
        power = -vdd * w["i(vdut)"]
        expected_final, measured_final = {}, {}
        for (t0, t1, group), (pvec, pregs) in zip(info["windows"], predicted):
            energy += integrate(t, power, t0, t1)
            t_in = []
            for p, v in group.items():
                thr = (h.input_threshold_rise if v else h.input_threshold_fall) * vdd
                tc = last_crossing(t, w[f"v({p.lower()})"], thr, +1 if v else -1, t0, t1)
                if tc is None:
                    raise MeasureError(f"{deck}: input {p} never crossed {thr:.3g} V after {t0:.3g} s")
                t_in.append(tc)
            t_ref = min(t_in)
            exp = self.logic.outputs_of(pvec, pregs)
            for o in self.logic.outputs:
                v = w[f"v({o.lower()})"]
                v0, v1 = at(o, t0), at(o, t1 - 0.02e-9 * self.ts)
                if min(abs(v1), abs(v1 - vdd)) > SETTLED * vdd:
                    notes.append(f"{o} not settled {v1:.3f} V at {t1 * 1e9:.2f} ns")
                l0, l1 = self.level(v0), self.level(v1)
                if exp[o] is not None and l1 != exp[o]:
                    notes.append(f"{o}: model expects {exp[o]} after {','.join(group)}, measured {l1}")
                expected_final[o], measured_final[o] = exp[o], l1
                thr_mid = None
                if l0 != l1:
                    d = 1 if l1 > l0 else -1
                    thr_mid = (h.output_threshold_rise if d > 0 else h.output_threshold_fall) * vdd
                    tc = last_crossing(t, v, thr_mid, d, t0, t1)
                    lo = h.slew_lower_rise if d > 0 else h.slew_lower_fall
                    hi = h.slew_upper_rise if d > 0 else h.slew_upper_fall
                    slew = transition_time(t, v, vdd, lo, hi, d, h.slew_derate, t0, t1)
                    if tc is None or slew is None:
                        raise MeasureError(f"{deck}: {o} switched but its thresholds were not crossed")
                    n = len(crossings(t, v, thr_mid, t0, t1))
                    switches.append(Switch(o, "rise" if d > 0 else "fall", sorted(group), tc - t_ref, slew, n - 1))
                else:
                    n = len(crossings(t, v, vdd / 2, t0, t1))
                    if n:
                        notes.append(f"{o} glitched ({n} crossings of VDD/2) after {','.join(group)}")
        b = dict(zip(self.logic.inputs, b_inputs))
        return Transition(before={**self.vec(a), **{o: meas_a[o] for o in self.logic.outputs}},
                          after={**b, **measured_final}, switches=switches, energy=energy,
                          expected=expected_final, measured=measured_final, notes=notes, deck=str(deck))


@dataclass
class WorstReport:
    cell: str
    corner: str
    vdd: float
    temperature: float
    thresholds: dict
    states: list[StaticState]
    transitions: list[Transition]
    load: float

    def worst_delay(self) -> Transition | None:
        ts = [t for t in self.transitions if t.switches]
        return max(ts, key=lambda t: t.delay) if ts else None

    def worst_energy(self) -> Transition | None:
        return max(self.transitions, key=lambda t: t.energy) if self.transitions else None

    def to_dict(self) -> dict:
        wd, we = self.worst_delay(), self.worst_energy()
        return {
            "cell": self.cell, "corner": self.corner, "vdd": self.vdd, "temperature": self.temperature,
            "thresholds": self.thresholds, "output_load": {"inverter": "sg13g2_inv_1", "capacitance": self.load},
            "units": {"time": "s", "energy": "J", "power": "W", "current": "A"},
            "states": [asdict(s) for s in self.states],
            "worst_leakage_state": next((s.when for s in self.states if s.worst), None),
            "transitions": [dict(asdict(t), delay=t.delay) for t in self.transitions],
            "worst_delay": dict(asdict(wd), delay=wd.delay) if wd else None,
            "worst_energy": dict(asdict(we), delay=we.delay) if we else None,
            "counts": {"stable_states": len(self.states), "transitions": len(self.transitions),
                       "switching": sum(1 for t in self.transitions if t.switches),
                       "with_notes": sum(1 for t in self.transitions if t.notes)},
        }


def run_worst(kit, corner, cell_name: str, runner: Runner, cload: float = CLOAD,
              limit_states: int | None = None, view=None, combinational: bool = False) -> WorstReport:
    """Every (stable state, next input vector) pair, then the leakage map; with `combinational`,
    a combinational cell too (every pair of input vectors: the seed's worst-case walk of a gate).
    The leakage map alone, without the transitions: ifstac.leakage."""
    bench = open_bench(kit, corner, cell_name, view, cload=cload)
    cell, logic = bench.cell, bench.logic
    if not logic.regs and not combinational:
        raise InputError(f"{cell_name} is not sequential: `worst` walks cells with a stored state")
    states, parent = bench.explore()
    if limit_states:
        states = states[:limit_states]
    n = len(logic.inputs)
    jobs = []
    for a in states:
        start, path = bench.path_to(a, parent)
        for b in itertools.product((0, 1), repeat=n):
            if b == a.inputs:
                continue
            deck, info = bench.transition_deck(start, path, a, b)
            jobs.append((a, b, deck, info))
    results = runner.run_all([j[2] for j in jobs], desc=f"{cell_name} transitions")
    transitions = []
    node_v: dict[State, dict] = {}
    for (a, b, deck, info), res in zip(jobs, results):
        pred = bench.predict(a, bench.groups(a, b))
        transitions.append(bench.analyse(res.deck, res.wave, a, b, info, pred))
        node_v.setdefault(a, {k[2:]: v for k, v in res.measures.items() if k.startswith("n_")})
    # leakage, one .op per stable state
    statics = static_states(bench, states, {a: {n: node_v[a][n.lower()] for n in cell.internal_nets + logic.outputs}
                                            for a in states}, runner)
    h = corner.header
    thr = h.thresholds()
    return WorstReport(cell_name, corner.name, bench.vdd, corner.temperature, thr, statics, transitions, cload)


def static_states(bench: Bench, states: list[State], node_v: dict, runner: Runner) -> list[StaticState]:
    """One `.op` per state, seeded by its node voltages: leakage, and whether it is stable."""
    logic = bench.logic
    leak_decks = [bench.leakage_deck(a, node_v[a]) for a in states]
    leak_res = runner.run_all(leak_decks, desc=f"{bench.cell.name} leakage")
    statics = []
    for a, res in zip(states, leak_res):
        cur = -res.prints["i(vdut)"]
        outs = {o: bench.level(res.prints[f"v({o.lower()})"]) for o in logic.outputs}
        exp = bench.expected_outputs(a)
        notes = []
        stable = True
        for o in logic.outputs:
            v = res.prints[f"v({o.lower()})"]
            if min(abs(v), abs(v - bench.vdd)) > SETTLED * bench.vdd:
                stable = False
                notes.append(f"{o} at {v:.3f} V: not a logic level")
            elif exp[o] is not None and outs[o] != exp[o]:
                stable = False
                notes.append(f"{o}={outs[o]} but model state gives {exp[o]}")
        statics.append(StaticState(inputs=bench.vec(a), outputs=outs, when=bench.when(bench.vec(a), outs),
                                   leakage=cur * bench.vdd, current=cur, stable=stable, notes=notes,
                                   deck=str(res.deck)))
    whens = [s.when for s in statics]
    if len(set(whens)) != len(whens):   # a stored state that no output shows: name it
        for s, a in zip(statics, states):
            s.when += "&" + "&".join((r if v else "!" + r).replace("int_fwire_", "")
                                     for r, v in bench.regs(a).items())
    if statics:
        max(statics, key=lambda s: s.leakage).worst = True
    return statics



def simulate_pair(bench: Bench, runner: Runner, a: State, b_inputs: tuple[int, ...], parent) -> Transition:
    """One (previous state, next input) pair: deck, run, measurement."""
    start, path = bench.path_to(a, parent)
    deck, info = bench.transition_deck(start, path, a, b_inputs)
    res = runner.run(deck)
    return bench.analyse(res.deck, res.wave, a, b_inputs, info, bench.predict(a, bench.groups(a, b_inputs)))


def open_bench(kit, corner, cell_name: str, view=None, **kw) -> Bench:
    """The bench of `cell_name` in `view` (ifstac.views.View; None: the kit's schematic)."""
    cell = load_cell(kit, cell_name, view)
    logic = read_cell_logic(kit.cell_verilog, kit.udp_verilog, cell_name)
    return Bench(kit, corner, cell, logic, **kw)
