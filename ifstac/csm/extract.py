"""Build the CSM of one arc from ngspice: state run, stage tables, fitted capacitances.

1. State run: a direct transient of the arc (a 50 ps ramp on the related pin,
   5 fF on every output) gives the node voltages before and after the edge and
   which nodes switch.  It belongs to the input edge in its state (the event), so
   arcs of one event (CLK->Q rise, CLK->Q_N fall) share it, and with it the
   tables of their common chain nodes: the same decks, run once.
2. Chain: from the related pin to Vint (the input of the output's driver)
   through switching nodes (ifstac.structure).
3. Tables: for each chain node, one deck sweeps the node and its stage's inputs
   with nested `.dc` (a third axis by a `.control` loop); the output stage
   I(Vint, Vout) likewise.  All other nodes are solved by ngspice at DC,
   seeded by .nodeset from the settled state after the edge.
4. Capacitances: each node's capacitance to ground C(V) (a piecewise-linear
   function of its own voltage) and its Miller capacitances to its neighbours
   are fitted by non-negative least squares so that, on training ramps,
   sum of currents = C dV/dt holds with the table currents and the measured
   waveforms.  The training ramps are few and never the validation waveforms.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..cells import exposed
from ..decks import render
from ..errors import FitError, MeasureError
from ..sim import Deck, Runner, read_wrdata
from ..structure import arc_chain, ccc_nodes, dc_relevant, driver_input
from ..units import spice
from .arcs import Arc
from .direct import Load, direct_deck, ramp
from .tables import Table

DIV2 = 40        # steps from 0 to VDD on each axis of a 2-D table (30 mV at 1.2 V)
DIV3 = 20        # ... of a 3-D table (60 mV at 1.2 V)
MARGIN = 0.15    # axes run MARGIN*VDD past both rails: Miller coupling drives nodes past them
N2 = DIV2 + 2 * round(MARGIN * DIV2) + 1      # 53 points; 0 and VDD are grid points
N3 = DIV3 + 2 * round(MARGIN * DIV3) + 1      # 27 points
CAP_KNOTS = 5    # knots of each node's piecewise-linear C(V)
TRAIN_SLEWS = (30e-12, 400e-12, 1.6e-9)
TRAIN_LOADS = (1e-15, 25e-15, 90e-15)
STATE_SLEW = 50e-12


@dataclass
class Stage:
    node: str
    inputs: list[str]                 # the pin or earlier chain nodes, then feedback nodes
    table: Table                      # I into node: axes inputs..., node
    cap: list[float] = field(default_factory=list)       # C(V) at the knots (F)
    miller: dict = field(default_factory=dict)            # neighbour -> Cm (F)
    deck: str = ""


@dataclass
class ArcModel:
    cell: str
    corner: str
    pin: str
    output: str
    edge: str
    pin_edge: str
    timing_type: str
    vdd: float
    state: dict                       # the previous state's pins and outputs
    vint: str
    stages: list[Stage]               # chain nodes in order, the last is vint
    out_table: Table                  # I(vint[, stack node], vout) into the output node
    out_cap: list[float]              # output's own C(V) at knots
    out_miller: float                 # Cm vint -> output, mean over the knots (F)
    v0: dict                          # node voltages before the edge
    v1: dict                          # node voltages after the edge
    decks: list[str]
    fit_rms: dict = field(default_factory=dict)
    out_miller_v: list = field(default_factory=list)   # Cm vint -> output at the knots of V(output) (F)
    tscale: float = 1.0               # the corner's time scale: integration steps and horizons follow it
    when: str = ""                    # Liberty condition of the states this model stands for ("": all of them)
    sdf_cond: str = ""                # the same condition in SDF
    states: list = field(default_factory=list)   # state labels (ifstac.worst.Bench.state_label) it stands for

    def knots(self) -> np.ndarray:
        return np.linspace(0, self.vdd, CAP_KNOTS)


def hat(v: np.ndarray, knots: np.ndarray) -> np.ndarray:
    """Piecewise-linear basis: column j is 1 at knot j, 0 at its neighbours."""
    v = np.clip(np.asarray(v, float), knots[0], knots[-1])
    out = np.zeros((len(v), len(knots)))
    for j in range(len(knots)):
        if j > 0:
            m = (v >= knots[j - 1]) & (v <= knots[j])
            out[m, j] = (v[m] - knots[j - 1]) / (knots[j] - knots[j - 1])
        if j < len(knots) - 1:
            m = (v >= knots[j]) & (v <= knots[j + 1])
            out[m, j] = (knots[j + 1] - v[m]) / (knots[j + 1] - knots[j])
    return out


class ArcBuilder:
    def __init__(self, bench, parent, runner: Runner, arc: Arc, netlist_cell=None):
        self.b, self.parent, self.runner, self.arc = bench, parent, runner, arc
        self.cell = netlist_cell or bench.cell      # the netlist the tables come from
        self.vdd = bench.vdd
        self.decks: list[str] = []
        self.tag = (f"{bench.cell.deck_name}_{bench.corner.name}_{arc.pin}-{arc.output}-{arc.edge}_"
                    f"{bench.state_label(arc.state)}")
        # the input edge in its state: arcs of one event (CLK->Q rise and CLK->Q_N fall) share
        # its state run and the tables of their common chain nodes (the same decks, run once)
        self.event = f"{bench.cell.deck_name}_{bench.corner.name}_{arc.pin}-{arc.pin_edge}_{bench.state_label(arc.state)}"

    def axis_range(self) -> tuple[float, float]:
        m = round(MARGIN * DIV2) / DIV2
        return -m * self.vdd, (1 + m) * self.vdd

    # 1. state run ---------------------------------------------------------
    def state_deck(self) -> Deck:
        h = self.b.corner.header
        t, v = ramp(self.vdd, STATE_SLEW * self.b.ts, self.arc.pin_edge == "rise", h.slew_lower_rise, h.slew_upper_rise,
                    h.slew_derate)
        deck, self.t_edge = direct_deck(self.b, self.parent, self.arc, t, v,
                                        {o: Load(5e-15) for o in self.b.logic.outputs},
                                        f"{self.event}_state", self.cell.internal_nets, step=5e-12,
                                        netlist=self.cell)
        return deck

    def read_state(self, res):
        """Node voltages before (20 ps ahead of the edge) and after (end of run); switching nodes."""
        if str(res.deck) not in self.decks:
            self.decks.append(str(res.deck))
        w = read_wrdata(res.wave)
        tt = w["time"]
        nodes = self.cell.internal_nets + self.b.logic.outputs
        get = lambda n, at: float(np.interp(at, tt, w[f"v(xdut.{n.lower()})" if n in self.cell.internal_nets
                                                        else f"v({n.lower()})"]))
        v0 = {n: get(n, self.t_edge - 20e-12 * self.b.ts) for n in nodes}
        v1 = {n: get(n, tt[-1]) for n in nodes}
        o = self.arc.output
        if (v1[o] > self.vdd / 2) != (self.arc.edge == "rise") or (v0[o] > self.vdd / 2) == (v1[o] > self.vdd / 2):
            raise MeasureError(f"{res.deck}: {o} did not {self.arc.edge} ({v0[o]:.3f} V -> {v1[o]:.3f} V)")
        return v0, v1, {n for n in self.cell.internal_nets if abs(v1[n] - v0[n]) > 0.5 * self.vdd}

    # 3. tables --------------------------------------------------------------
    def table_deck(self, node: str, inputs: list[str], v1: dict, pins_after: dict, out_port: bool = False) -> Deck:
        swept = inputs + [node]
        # nodes that do not switch in the arc and lie outside this stage are held at their
        # settled value: left free, a storage loop elsewhere (the master latch) could flip
        # under a quasi-static sweep, which it does not do in the transient
        inner = ccc_nodes(self.cell, node)
        held = [m for m in self.cell.internal_nets
                if m not in self.switching and m not in inner and m not in swept]
        ports = [n for n in swept if n in self.cell.internal_nets] + held
        xname = f"{self.cell.name}_ifstac"
        # only what decides the current into the node at DC: a held net cuts the cell there
        fixed = set(swept) | set(held) | set(self.b.logic.inputs) | {self.cell.power, self.cell.ground}
        keep, solved = dc_relevant(self.cell, node, fixed)
        touched = {x for m in self.cell.mos if m.name in keep for x in (m.d, m.g, m.s)}
        tie = tuple(o for o in self.b.logic.outputs if o not in touched and o not in swept)
        sub = exposed(self.cell, ports, xname, keep=keep, tie=tie)
        dut = " ".join(self.b._dut_net(p) for p in self.cell.ports) + " " + " ".join(ports)
        lo, hi = self.axis_range()
        step_n = (hi - lo) / ((N2 if len(swept) == 2 else N3) - 1)
        forced = []
        for n in swept:
            if n in self.b.logic.inputs:       # a pin swept as a stage input: replace its DC source
                continue
            forced.append(f"VF_{n} {n} 0 {v1[n]:.6g}")
        for n in held:
            forced.append(f"VH_{n} {n} 0 {v1[n]:.6g}")
        pins = "\n".join(f"V_{p} {p} 0 {self.vdd * pins_after[p]:g}" for p in self.b.logic.inputs)
        free = [n for n in self.cell.internal_nets if n not in ports and n in solved]
        nodeset = ".nodeset " + " ".join(f"v(xdut.{n})={v1[n]:.5g}" for n in free) if free else ""
        src = lambda n: f"V_{n}" if n in self.b.logic.inputs else f"VF_{n}"
        rng = f"{lo:.9g} {hi + step_n / 2:.9g} {step_n:.9g}"
        sw = f"dc VF_{node} {rng}"
        if len(inputs) == 1:
            sweep = f"{sw} {src(inputs[0])} {rng}\nwrdata table.txt i(VF_{node})"
        elif len(inputs) == 2:
            vals = " ".join(f"{x:.9g}" for x in np.linspace(lo, hi, N3))
            sweep = (f"set appendwrite\nforeach vk {vals}\n  alter {src(inputs[1])} dc = $vk\n"
                     f"  {sw} {src(inputs[0])} {rng}\n  wrdata table.txt i(VF_{node})\n"
                     f"  destroy all\nend")
        else:
            raise FitError(f"{self.tag}: stage of {node} has {len(inputs)} inputs")
        tag = self.tag if node == self.arc.output else self.event     # a chain node's table is the event's
        text = render("stage_dc.sp", title=f"{tag}: I({node}) over {', '.join(swept)}", subckt=sub,
                      pins=pins, xname=xname, forced="\n".join(forced), nodeset=nodeset, sweep=sweep,
                      **{k: v for k, v in self.b.common().items() if k not in ("loads", "subckt", "view_subckt")} | {"dut_ports": dut})
        # a 3-D table (27^3 points) runs about 30 s, a 2-D one (53^2) about 4 s, a transient 1-2 s
        return Deck(f"{tag}_I_{node}", text, weight=20.0 if len(inputs) == 2 else 3.0)

    def read_table(self, res, node: str, inputs: list[str]) -> Table:
        path = res.deck.parent / "table.txt"
        if not path.is_file():
            raise MeasureError(f"{res.deck}: no table.txt written")
        data = np.loadtxt(path, ndmin=2)
        n = N2 if len(inputs) == 1 else N3
        expect = n ** (len(inputs) + 1)
        if data.shape[0] != expect:
            raise MeasureError(f"{res.deck}: table has {data.shape[0]} points, expected {expect}")
        if not np.all(np.isfinite(data[:, 1])):
            raise MeasureError(f"{res.deck}: table has non-finite currents")
        lo, hi = self.axis_range()
        ax = np.linspace(lo, hi, n)
        # rows: outermost loop (input 2), then input 1 (outer .dc source), then node (inner)
        if len(inputs) == 1:
            vals = data[:, 1].reshape(n, n)                 # [input, node]
        else:
            vals = data[:, 1].reshape(n, n, n).transpose(1, 0, 2)   # [k2, k1, node] -> [k1, k2, node]
        return Table(inputs + [node], [ax] * (len(inputs) + 1), vals, "A")

    # 4. capacitances ---------------------------------------------------------
    def train_decks(self):
        from ..kit import reference_step
        h = self.b.corner.header
        step = reference_step(self.b.kit, self.b.corner)    # 2 ps; less at corners faster than typ, whose
        decks = []                                           # edges a 2 ps sampling smears in dV/dt
        for s in TRAIN_SLEWS:
            s = s * self.b.ts
            for c in TRAIN_LOADS:
                t, v = ramp(self.vdd, s, self.arc.pin_edge == "rise", h.slew_lower_rise, h.slew_upper_rise,
                            h.slew_derate)
                d, t_edge = direct_deck(self.b, self.parent, self.arc, t, v, {self.arc.output: Load(c)},
                                        f"{self.tag}_train_s{spice(s)}_c{spice(c)}", self.chain_nodes, step=step,
                                        netlist=self.cell, ic=self.v0)
                decks.append((d, t_edge, c))
        return decks

    # phases: the caller runs each phase's decks for many arcs in one pool
    def phase2(self, state_result) -> list[Deck]:
        arc, b = self.arc, self.b
        self.v0, self.v1, self.switching = self.read_state(state_result)
        vint = driver_input(self.cell, arc.output, self.switching, arc.pin)
        self.out_inputs = [vint]
        if vint == arc.pin:               # the pin drives the output stage itself (an inverter, a NAND)
            nodes, self.ins = [], {}
            stack = sorted(n for n in ccc_nodes(self.cell, arc.output)
                           if n in self.switching and n in self.cell.internal_nets)
            if len(stack) > 1:            # both networks have one (an and-or-invert): the one whose
                up = arc.edge == "rise"   # network makes the edge (the pull-up's for a rising output)
                stack = [n for n in stack if all(m.is_pmos == up for m in self.cell.mos if n in (m.d, m.s))]
            if len(stack) == 1:           # a NAND's node between its series transistors: its charge
                nodes = stack             # shapes the edge, so it is a stage, and an axis of the output's
                self.ins = {stack[0]: [arc.pin, arc.output]}
                self.out_inputs = [vint, stack[0]]
        else:
            nodes, self.ins = arc_chain(self.cell, arc.pin, vint, self.switching)
        self.vint, self.chain_nodes = vint, nodes
        pins_after = dict(b.vec(arc.state))
        pins_after[arc.pin] = 1 - pins_after[arc.pin]
        v1p = dict(self.v1)
        for p in b.logic.inputs:
            v1p[p] = pins_after[p] * self.vdd
        self.tables = [self.table_deck(n, self.ins[n], v1p, pins_after) for n in nodes]
        self.tables.append(self.table_deck(arc.output, self.out_inputs, v1p, pins_after))
        self.train = self.train_decks()
        return self.tables + [d for d, _, _ in self.train]

    def finish(self, results) -> ArcModel:
        arc, b, nodes, v0, v1 = self.arc, self.b, self.chain_nodes, self.v0, self.v1
        tab_res, tr_res = results[:len(self.tables)], results[len(self.tables):]
        self.decks += [str(r.deck) for r in results]
        stages = [Stage(n, self.ins[n], self.read_table(r, n, self.ins[n]), deck=str(r.deck))
                  for n, r in zip(nodes, tab_res)]
        out_table = self.read_table(tab_res[-1], arc.output, self.out_inputs)
        model = ArcModel(b.cell.name, b.corner.name, arc.pin, arc.output, arc.edge, arc.pin_edge, arc.timing_type,
                         self.vdd, {**b.vec(arc.state), **{o: int(v0[o] > self.vdd / 2) for o in b.logic.outputs}},
                         self.vint, stages, out_table, [], 0.0,
                         {n: v0[n] for n in nodes + [arc.output]}, {n: v1[n] for n in nodes + [arc.output]},
                         self.decks, tscale=b.ts)
        waves = [(read_wrdata(r.wave), t_edge, c) for (d, t_edge, c), r in zip(self.train, tr_res)]
        fit_caps(model, waves)
        return model

    def build(self) -> ArcModel:
        """All phases in turn (one arc)."""
        st = self.runner.run(self.state_deck())
        return self.finish(self.runner.run_all(self.phase2(st), desc=self.tag))


def _neighbours(model: ArcModel) -> dict[str, list[str]]:
    nb = {}
    for s in model.stages:
        k = list(s.inputs)
        k += [t.node for t in model.stages if s.node in t.inputs and t.node not in k]
        if s.node == model.vint:
            k.append(model.output)
        nb[s.node] = k
    return nb


def fit_caps(model: ArcModel, waves) -> None:
    """Fit C(V) at knots and Miller caps per node by NNLS on training transients."""
    knots = model.knots()
    nb = _neighbours(model)
    series = []
    for w, t_edge, cload in waves:
        t = w["time"]
        m = t >= t_edge - 50e-12 * model.tscale
        tt = t[m]
        volt = {}
        volt[model.pin] = w[f"v({model.pin.lower()})"][m]
        volt[model.output] = w[f"v({model.output.lower()})"][m]
        for s in model.stages:
            volt[s.node] = w[f"v(xdut.{s.node.lower()})"][m]
        dv = {k: np.gradient(v, tt) for k, v in volt.items()}
        series.append((tt, volt, dv, cload))
    for s in model.stages + [None]:
        node = s.node if s else model.output
        neigh = nb[node] if s else [model.vint]
        rows, rhs = [], []
        for tt, volt, dv, cload in series:
            if s:
                i_tab = s.table.many(np.column_stack([volt[k] for k in s.inputs + [node]]))
            else:
                axes = [volt[k] for k in model.out_table.names[:-1]] + [volt[node]]
                i_tab = model.out_table.many(np.column_stack(axes)) - cload * dv[node]
            a = [hat(volt[node], knots) * dv[node][:, None]]
            if s:
                a += [(dv[node] - dv[k])[:, None] for k in neigh]
            else:   # the output's Miller capacitance varies with the output's voltage (the driver's region)
                a += [hat(volt[node], knots) * (dv[node] - dv[model.vint])[:, None]]
            A = np.hstack(a)
            # samples where something moves
            act = np.abs(dv[node]) + sum(np.abs(dv[k]) for k in neigh) > 0.01 * model.vdd / 1e-12 * 0.05
            if not act.any():       # nothing moves fast enough in this run (a slow custom corner): no rows
                continue
            # each training run weighs the same: small loads, where the node's own
            # capacitances matter most, are not drowned by the large ones
            wgt = 1.0 / (np.sqrt(np.mean(i_tab[act] ** 2)) + 1e-12)
            rows.append(A[act] * wgt)
            rhs.append(i_tab[act] * wgt)
        if not rows:
            raise FitError(f"{model.cell} {model.pin}->{model.output}: no training run moves {node} fast enough "
                           f"to fit its capacitances")
        A, y = np.vstack(rows), np.concatenate(rhs)
        scale = 1e-15
        from scipy.optimize import nnls       # here: loading a model must not pay for scipy
        x, res = nnls(A * scale, y, maxiter=2000)
        x = x * scale
        pred = A @ x
        rms = float(np.sqrt(np.mean((pred - y) ** 2)) / (np.sqrt(np.mean(y ** 2)) + 1e-30))
        model.fit_rms[node] = rms
        cap = list(x[:len(knots)])
        if s:
            s.cap, s.miller = [float(c) for c in cap], {k: float(v) for k, v in zip(neigh, x[len(knots):])}
        else:
            model.out_cap = [float(c) for c in cap]
            model.out_miller_v = [float(c) for c in x[len(knots):]]
            model.out_miller = float(np.mean(model.out_miller_v))
