"""`ifstac path`: flop-to-flop paths of a structural netlist, timed three ways.

Each path (launch flop -> combinational stages -> capture flop's data pin) is
timed for both edges the launch flop's output can make, from the launch
clock's threshold crossing at its CLK pin to the capture pin's threshold
crossing (the arrival):

- CSM: the launch flop's CLK->Q model under the clock waveform, then each
  stage's model driven by the previous stage's output waveform; every net
  carries the receiver C(V) of the pins it drives (and the optional wire pi).
- SPICE: one transient of the path with the kit's netlists: the launch flop,
  the stages, the capture flop and every other cell input on the path's nets
  (as a load), the same clock and loads.
- STA: OpenSTA `report_checks` on the whole netlist with the emitted Liberty
  (and SDF when given), through the path's pins, to the capture edge.

A stage's side inputs are held at the values its CSM arc was built in (the
state that sensitises it, e.g. a NAND's other input at 1): the SPICE deck ties
them so, whatever drives them in the netlist.  A path edge that a constant in
the netlist blocks is reported as blocked, not timed.
"""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path as FsPath

import numpy as np

from .cells import load_cell
from .csm.direct import Load
from .errors import IfstacError, InputError, MeasureError
from .logic import read_cell_logic, storage
from .measure import crossings
from .netlist import CONSTS, Netlist, read_netlist, timing_paths
from .sim import Deck, read_wrdata
from .units import spice

CLOCK_ROLES = ("clock", "gate")
DATA_ROLES = ("data", "scan_data", "scan_enable", "enable")
T_RESET = 0.6e-9       # reset released (s)
T_FIRST = 2.0e-9       # first launch edge's threshold crossing (s)
PERIOD = 6.0e-9        # between the two launch edges in the SPICE deck (s)
STEP = 2e-12           # .tran step of the path deck (s)


@dataclass
class Design:
    netlist: Netlist
    pins: dict             # cell -> (inputs, outputs)
    roles: dict            # cell -> {pin: role}
    sequential: set


def open_design(kit, path: FsPath) -> Design:
    text = FsPath(path).read_text() if FsPath(path).is_file() else None
    if text is None:
        raise InputError(f"{path}: no such netlist")
    names = sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.M)))
    pins, roles, seq = {}, {}, set()
    for c in names:
        try:
            lg = read_cell_logic(kit.cell_verilog, kit.udp_verilog, c)
        except IfstacError:
            continue                     # the reader reports it as an unknown cell, with its line
        cell = load_cell(kit, c)
        pins[c] = (list(lg.inputs), list(lg.outputs))
        roles[c] = {p: cell.role(p) for p in lg.inputs + lg.outputs}
        if storage(lg) is not None or lg.regs:
            seq.add(c)
    nl = read_netlist(path, pins, sequential=seq)
    return Design(nl, pins, roles, seq)


def netlist_cells(kit, path: FsPath) -> list[str]:
    d = open_design(kit, path)
    return sorted({i.cell for i in d.netlist.instances})


def design_paths(d: Design, limit: int = 1000):
    """Every flop-to-flop path; more than `limit` is an error that asks for `--worst K`."""
    clock = {c: next(p for p, r in d.roles[c].items() if r in CLOCK_ROLES) for c in d.sequential}
    data = {c: [p for p, r in d.roles[c].items() if r in DATA_ROLES] for c in d.sequential}
    paths = timing_paths(d.netlist, d.sequential, clock, data, limit=limit)
    if len(paths) > limit:
        raise InputError(f"{d.netlist.source}: more than {limit} flop-to-flop paths: give --worst K to time the "
                         f"K worst setup and K worst hold paths that OpenSTA names")
    return paths


# --- per path, per edge -------------------------------------------------------
@dataclass
class Hop:
    inst: str
    cell: str
    pin: str
    out: str
    pin_edge: str
    edge: str
    net_out: str
    side: dict              # side input pin -> level its arc was built with


@dataclass
class PathEdge:
    path: object
    launch_edge: str        # edge of the launch flop's output
    hops: list[Hop]         # the launch arc first, then the stages
    blocked: str = ""
    csm: float | None = None
    spice: float | None = None
    sta: float | None = None
    setup: float | None = None
    slew: dict = field(default_factory=dict)
    hop_cross: list = field(default_factory=list)   # CSM: each hop's output threshold crossing (s)

    @property
    def end_edge(self) -> str:
        return self.hops[-1].edge


PATH_BAR = 0.10       # a whole path's arrival against its ngspice deck (the specification's 10%)


def path_misses(edges: list[PathEdge], against: list[str], sta_judged: bool = True,
                bar: float = PATH_BAR) -> list[str]:
    """One line per path edge whose CSM arrival, or OpenSTA's where `against` asks for it and
    `sta_judged` (a ramp clock: under a clock waveform OpenSTA sees only a ramp of its slew), is
    off its ngspice deck's by more than `bar` or missing (a check that could not run).  Edges
    not timed by ngspice (blocked ones, or `against` without spice) are not judged."""
    out = []
    if "spice" not in against:
        return out
    for pe in edges:
        if pe.blocked:
            continue
        name = f"{pe.path.name} {pe.launch_edge}->{pe.end_edge}"
        if pe.spice is None or not pe.spice > 0:
            out.append(f"miss: {name}: no ngspice arrival")
            continue
        for what, x in [("CSM", pe.csm)] + ([("OpenSTA", pe.sta)] if "sta" in against and sta_judged else []):
            if x is None:
                out.append(f"miss: {name}: no {what} arrival")
                continue
            e = (x - pe.spice) / pe.spice
            if not abs(e) <= bar:
                out.append(f"miss: {name}: {what} {x * 1e12:.1f} ps against ngspice {pe.spice * 1e12:.1f} ps, "
                           f"{e:+.2%} (bar {bar:.0%}, {side(pe.path.check, e)})")
    return out


def side(check: str, err: float) -> str:
    """Which side an arrival error is on: early on a setup path (or a path of no check: its
    arrival meets a setup) and late on a hold path are optimistic, the others pessimistic."""
    if err == 0:
        return "exact"
    early = err < 0
    return "optimistic" if early == (check != "hold") else "pessimistic"


def _arc(model, pin, out, pin_edge=None, edge=None):
    """The first arc model of pin -> out with those edges: the arcs in their own states first,
    then their other state groups (a non-unate arc's other input edge is only there)."""
    for a in model.arcs + model.state_arcs:
        if a.pin == pin and a.output == out and (pin_edge is None or a.pin_edge == pin_edge) \
                and (edge is None or a.edge == edge):
            return a
    return None


def path_edges(d: Design, p, models: dict) -> list[PathEdge]:
    nl = d.netlist
    out = []
    clk = p.clock_pin
    for e in ("rise", "fall"):
        a = _arc(models[p.start.cell], clk, p.start_pin, "rise", e)
        if a is None:
            raise InputError(f"{p.start.cell}: no CLK arc to {p.start_pin} {e} in its model")
        hops = [Hop(p.start.name, p.start.cell, clk, p.start_pin, "rise", e, nl.resolve(p.start.conns[p.start_pin]), {})]
        blocked = ""
        for inst, ip, op in p.stages:
            a = _arc(models[inst.cell], ip, op, pin_edge=hops[-1].edge)
            if a is None:
                blocked = f"{inst.name}: no {ip} {hops[-1].edge} arc to {op}"
                break
            side = {k: v for k, v in a.state.items() if k in d.pins[inst.cell][0] and k != ip}
            for k, v in side.items():
                net = nl.resolve(inst.conns[k])
                if net in CONSTS and int(net[-1]) != v:
                    blocked = f"{inst.name}.{k} is tied to {net}; its {ip} arc needs {v}"
            hops.append(Hop(inst.name, inst.cell, ip, op, a.pin_edge, a.edge, nl.resolve(inst.conns[op]), side))
            if blocked:
                break
        out.append(PathEdge(p, e, hops, blocked))
    return out


# --- CSM ------------------------------------------------------------------------
def clock_edge(vdd: float, thr: dict, slew: float | None, wave=None):
    """(t, v) of the launch clock's rising edge with its threshold crossing at t = 0."""
    if wave is not None:
        t, v = wave
    else:
        from .csm.direct import ramp
        t, v = ramp(vdd, slew, True, thr["slew_lower_rise"], thr["slew_upper_rise"], thr["slew_derate"])
    tc = [x for x, s in crossings(t, v, thr["input_threshold_rise"] * vdd) if s > 0]
    if not tc:
        raise InputError("clock waveform never crosses the input threshold rising")
    return np.asarray(t) - tc[0], np.asarray(v)


def csm_arrivals(edges: list[PathEdge], d: Design, models: dict, thr: dict, clk, wire: Load | None,
                 threads: int | None = None) -> list[float]:
    """Arrival at the capture pin of each path edge: hop k of every edge in one batch of the CSM
    integrator, each driven by the waveform its hop k-1 made (at the pi load's far end when
    there is a wire), settled as `calc` settles."""
    from .dcalc.batch import Case, integrate
    load = wire or Load(0.0)
    waves = [clk] * len(edges)
    k = 0
    while True:
        live = [i for i, pe in enumerate(edges) if k < len(pe.hops)]
        if not live:
            break
        cases = []
        for i in live:
            h = edges[i].hops[k]
            recv = [models[x.cell].receiver(port, h.edge) for x, port in d.netlist.loads(h.net_out)]
            t, v = waves[i]
            cases.append(Case(_arc(models[h.cell], h.pin, h.out, h.pin_edge, h.edge), t, v, load, receivers=tuple(recv),
                              settle_far=True))
        for i, r in zip(live, integrate(cases, record=True, threads=threads)):
            h = edges[i].hops[k]
            waves[i] = (r.t, r.nodes["far"] if load.is_pi else r.nodes[h.out])
            vdd = models[h.cell].arcs[0].vdd
            lvl = (thr["input_threshold_rise"] if h.edge == "rise" else thr["input_threshold_fall"]) * vdd
            xs = [x for x, s in crossings(*waves[i], lvl) if s == (1 if h.edge == "rise" else -1)]
            edges[i].hop_cross.append(xs[-1] if xs else None)
        k += 1
    out = []
    for pe, (t, v) in zip(edges, waves):
        lvl = (thr["input_threshold_rise"] if pe.end_edge == "rise" else thr["input_threshold_fall"]) * \
            models[pe.hops[0].cell].arcs[0].vdd
        xs = [x for x, s in crossings(t, v, lvl) if s == (1 if pe.end_edge == "rise" else -1)]
        if not xs:
            raise MeasureError(f"CSM path {pe.path.name}: the capture pin never crosses its threshold")
        pe.slew["csm_t"], pe.slew["csm_v"] = t, v
        out.append(xs[-1])
    return out


def csm_arrival(pe: PathEdge, d: Design, models: dict, thr: dict, clk, wire: Load | None) -> float:
    return csm_arrivals([pe], d, models, thr, clk, wire)[0]


# --- SPICE ----------------------------------------------------------------------
def spice_node(name: str) -> str:
    """A net or instance name as an ngspice name: a plain identifier stays as it is; any other
    (Yosys's ``dpath.a_lt_b$in0[14]``: ``$`` opens a comment in ngspice) has each character but
    letters, digits and ``_`` made ``_``, behind ``e`` and six hex digits of its hash, so that
    two names never meet."""
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        return name
    return f"e{hashlib.sha1(name.encode()).hexdigest()[:6]}_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def spice_deck(kit, corner, d: Design, p, edges: list[PathEdge], clk, wire: Load | None, name: str,
               view=None, period: float | None = None) -> tuple[Deck, dict]:
    """One transient of the path: reset, the launch flop's D set to 1, a first clock edge
    (output rise of Q), D to 0, a second edge `period` later (default PERIOD; every time of
    the deck is scaled by the corner's tscale).  Side inputs tied per edge: a path whose two
    edges need different side values gets two decks (``edges`` holds those sharing one)."""
    from .decks import render
    from .worst import view_subckt
    vdd = corner.voltage
    ts = corner.tscale
    per = period if period is not None else PERIOD * ts
    t_reset, t_first, step = T_RESET * ts, T_FIRST * ts, STEP * ts
    nl = d.netlist
    side = {}
    for pe in edges:
        for h in pe.hops[1:]:
            inst = next(i for i in nl.instances if i.name == h.inst)
            for k, v in h.side.items():
                side[(inst.name, k)] = v
    path_nets = {h.net_out for h in edges[0].hops}
    nd = spice_node
    keep = {p.start.name, p.end.name} | {h.inst for h in edges[0].hops}
    loads = {i.name for net in path_nets for i, _ in nl.loads(net)}
    far = (lambda n: f"far_{nd(n)}") if wire is not None and wire.is_pi else nd
    ct, cv = clk
    lines = [f"VDD vdd 0 {vdd:g}", "VT1 tie1 0 " + f"{vdd:g}", "VT0 tie0 0 0"]
    # the clock: two rising edges shaped as given, falling ramps of the same length midway
    rise_len = float(ct[-1] - ct[0])
    lo = [x for x, sg in crossings(ct, cv, 0.1 * vdd) if sg > 0][0]
    hi = [x for x, sg in crossings(ct, cv, 0.9 * vdd) if sg > 0][-1]
    fall_len = 1.25 * (hi - lo)            # the falling edge: a ramp as steep as the rising edge's 10-90%
    if rise_len > per / 2 - 0.1e-9 * ts or fall_len > per / 2 - 0.5e-9 * ts:
        raise InputError(f"clock edge lasts {rise_len * 1e9:.2f} ns: the path deck's clock is high for only "
                         f"{per / 2 * 1e9:g} ns")
    pts = [(0.0, 0.0)]
    for k in range(2):
        t0 = t_first + k * per
        pts += [(t0 + float(x), float(y)) for x, y in zip(ct, cv)]
        tf = t0 + per / 2
        pts += [(tf, vdd), (tf + fall_len, 0.0)]
    lines.append("VCLK clk 0 PWL(" + " ".join(f"{a:.9e} {b:.6g}" for a, b in pts) + ")")
    lines.append(f"VRST rst 0 PWL(0 0 {spice(t_reset)} 0 {spice(t_reset + 20e-12 * ts)} {vdd:g})")
    td = t_first + per / 2 + fall_len + 0.2e-9 * ts      # launch D falls after the first edge's clock fall
    lines.append(f"VDL dl 0 PWL(0 0 {spice(t_reset + 0.3e-9 * ts)} 0 {spice(t_reset + 0.32e-9 * ts)} {vdd:g} "
                 f"{spice(td)} {vdd:g} {spice(td + 20e-12 * ts)} 0)")
    insts, subckts = [], {}
    for inst in nl.instances:
        if inst.name not in keep | loads:
            continue
        ins, outs = d.pins[inst.cell]
        cell = load_cell(kit, inst.cell, view)
        if cell.deck_text:
            subckts[cell.deck_name] = cell.deck_text
        conn = []
        for port in cell.ports:
            role = cell.role(port)
            if role == "power":
                conn.append("vdd")
            elif role == "ground":
                conn.append("0")
            elif port in outs:
                net = inst.conns.get(port)
                conn.append(nd(nl.resolve(net)) if net and nl.resolve(net) in path_nets else nd(f"nc_{inst.name}_{port}"))
            elif inst.name == p.start.name:
                conn.append({"clock": "clk", "gate": "clk", "reset": "rst", "set": "tie1", "data": "dl"}.get(role, "tie0"))
            elif (inst.name, port) in side:
                conn.append("tie1" if side[(inst.name, port)] else "tie0")
            elif nl.resolve(inst.conns.get(port, "")) in path_nets:
                conn.append(far(nl.resolve(inst.conns[port])))    # inputs at the wire's far end
            elif role in ("clock", "gate"):
                conn.append("clk")
            elif role in ("reset", "set"):
                conn.append("tie1")
            else:
                conn.append("tie0")
        insts.append(f"X{nd(inst.name)} {' '.join(conn)} {cell.deck_name}")
    wl = []
    if wire is not None:
        for net in sorted(path_nets):
            wl.append(wire.netlist(nd(net)))
    nets = sorted(nd(n) for n in path_nets)
    end_net = far(nl.resolve(p.end.conns[p.end_pin]))
    tstop = t_first + 2 * per + 10.5 * step      # off the print-step grid (see README)
    vectors = " ".join(["v(clk)"] + [f"v({n})" for n in nets] + ([f"v({end_net})"] if end_net not in nets else []))
    text = render("path.sp", title=f"path {p.name}", corner_lib=kit.corner_lib, section=corner.section,
                  cell_spice=kit.cell_spice, view_subckt=view_subckt("".join(subckts[k] for k in sorted(subckts))),
                  temp=f"{corner.temperature:g}", stimulus="\n".join(lines),
                  instances="\n".join(insts), wires="\n".join(wl), step=spice(step), tstop=spice(tstop),
                  wave="wave.txt", vectors=vectors)
    return Deck(name, text, wave="wave.txt"), dict(end_net=end_net, nets=nets)


def spice_arrivals(res, info, edges: list[PathEdge], thr: dict, vdd: float) -> None:
    w = read_wrdata(res.wave)
    t = w["time"]
    tc = [x for x, s in crossings(t, w["v(clk)"], thr["input_threshold_rise"] * vdd) if s > 0]
    if len(tc) < 2:
        raise MeasureError(f"{res.deck}: the clock crosses its threshold {len(tc)} times rising, expected 2")
    v = w[f"v({info['end_net'].lower()})"]
    for pe in edges:
        k = 0 if pe.launch_edge == "rise" else 1        # launch Q rises at the first edge, falls at the second
        e = pe.end_edge
        lvl = (thr["input_threshold_rise"] if e == "rise" else thr["input_threshold_fall"]) * vdd
        lo = tc[k]
        hi = tc[k + 1] if k + 1 < len(tc) else t[-1]
        xs = [x for x, s in crossings(t, v, lvl, lo, hi) if s == (1 if e == "rise" else -1)]
        if not xs:
            raise MeasureError(f"{res.deck}: {info['end_net']} does not {e} after clock edge {k + 1}")
        pe.spice = xs[-1] - lo


# --- STA --------------------------------------------------------------------------
def wire_nets(d: Design, wire: Load) -> list:
    """The wire on every net a cell output drives, as SPEF nets (`ifstac.spef`), in netlist
    order: the same pi as the CSM and the SPICE deck see, C1 at the driver's pin, R, C2 at
    the far end where all the net's receivers (cell inputs and top-level output ports) sit.
    Nets driven by top-level inputs (the ideal clock, resets, data inputs) get none."""
    from .spef import Conn, pi_net
    nl = d.netlist
    out = []
    for inst in nl.instances:
        for port in d.pins[inst.cell][1]:
            net = inst.conns.get(port)
            if not net:
                continue
            net = nl.resolve(net)
            loads = [Conn(f"{i.name}:{p}", "I", i.cell) for i, p in nl.loads(net)]
            loads += [Conn(o, "O") for o in nl.outputs if nl.resolve(o) == net]
            if loads:
                out.append(pi_net(net, Conn(f"{inst.name}:{port}", "O", inst.cell), loads,
                                  wire.c1, wire.r, wire.c2))
    return out


def write_wires(path: FsPath, d: Design, wire: Load) -> list:
    """Write the wires of `d` as SPEF at `path` (atomically); return the nets written."""
    from . import __version__
    from .fileio import write_atomic
    from .spef import write_spef
    nets = wire_nets(d, wire)
    path = FsPath(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, write_spef(d.netlist.name, nets, version=__version__))
    return nets


def clock_port(d: Design) -> str:
    """The top-level input that drives a flop's clock pin."""
    return next(n for n in d.netlist.inputs if any(
        d.roles[i.cell].get(port) in CLOCK_ROLES for i, port in d.netlist.loads(n)))


def run_sta(tcl: str, env: dict, where: str) -> str:
    """OpenSTA on `sta/<tcl>` with `env` added; its stdout.  A non-zero exit or an Error line
    is an IfstacError naming `where` and OpenSTA's line."""
    here = FsPath(__file__).resolve().parent / "sta"
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(here / tcl)], env=dict(os.environ, **env),
                       capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or "Error" in r.stdout:
        msg = next((l for l in (r.stdout + r.stderr).splitlines() if "rror" in l), r.stderr[-200:])
        raise IfstacError(f"OpenSTA on {where}: {msg.strip()}")
    return r.stdout


def report_arrivals(out: str) -> dict[int, float]:
    """`sta/paths.tcl`'s output: each "@@ id" report's data arrival time (library units)."""
    got: dict[int, float] = {}
    cur = None
    for line in out.splitlines():
        m = re.match(r"@@ (\d+)", line)
        if m:
            cur = int(m.group(1))
            continue
        m = re.match(r"\s*(-?[\d.]+)\s+data arrival time", line)
        if m and cur is not None and cur not in got:
            got[cur] = float(m.group(1))
    return got


def sta_arrivals(lib: FsPath, d: Design, edges: list[PathEdge], clk_slew: float, period: float,
                 sdf: FsPath | None, tu: float, spef: FsPath | None = None,
                 dcalc: str = "dmp_ceff_elmore", lumped: float = 0.0) -> list[str]:
    """Arrival of each edge by OpenSTA, the wires read from `spef` (checked to annotate every
    net it names).  `dcalc` is OpenSTA's delay calculator; `lumped` (F, with no SPEF) puts a
    `set_load` of that C on every net instead: the former model, kept for comparison
    (bench/report_path.py)."""
    with tempfile.TemporaryDirectory(prefix="ifstac-path-") as tmp:
        tmp = FsPath(tmp)
        lines = []
        for i, pe in enumerate(edges):
            p = pe.path
            thr = " ".join(f"{h.inst}/{h.pin}" for h in pe.hops[1:])
            kind = "min" if p.check == "hold" else "max"
            lines.append(f"{i} {p.start.name}/{p.clock_pin} {p.end.name}/{p.end_pin} {pe.end_edge} {kind} {thr}")
        (tmp / "paths.txt").write_text("\n".join(lines) + "\n")
        out = run_sta("paths.tcl", dict(
            IFSTAC_LIB=str(lib), IFSTAC_NETLIST=str(d.netlist.source), IFSTAC_TOP=d.netlist.name,
            IFSTAC_PATHS=str(tmp / "paths.txt"), IFSTAC_CLOCK=clock_port(d), IFSTAC_PERIOD=f"{period / tu:g}",
            IFSTAC_SLEW=f"{clk_slew / tu:g}", IFSTAC_SDF=str(sdf or ""), IFSTAC_SPEF=str(spef or ""),
            IFSTAC_DCALC=dcalc, IFSTAC_LUMPED=f"{lumped / 1e-12:g}"), str(d.netlist.source))
    if spef is not None:
        _check_annotation(out, spef)
    for i, x in report_arrivals(out).items():
        edges[i].sta = x * tu
    missing = [pe.path.name for pe in edges if pe.sta is None]
    if missing:
        raise IfstacError(f"OpenSTA found no path for {missing[0]} (output in {out[-300:]!r})")
    return [l for l in out.splitlines() if l.startswith("Warning")]


# OpenSTA 3.1 `report_parasitic_annotation -report_unannotated` prints
#   Found 7 unannotated drivers.
#    clk
#    ffa/Q_N
#   Found 0 partially unannotated drivers.
# (one driver pin or top-level port per line after each count).
def _check_annotation(out: str, spef: FsPath) -> None:
    """Every driver the SPEF names must be annotated, and none partially."""
    from .spef import read_spef
    block = out.split("@@ annotation", 1)[1].split("@@ ", 1)[0] if "@@ annotation" in out else ""
    m = re.search(r"Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)Found (\d+) partially", block)
    if m is None:
        raise IfstacError(f"OpenSTA on {spef}: no report_parasitic_annotation output")
    unannotated = {x.strip() for x in m.group(2).splitlines()}
    partial = int(m.group(3))
    sp = read_spef(FsPath(spef).read_text(), str(spef))
    drivers = {n.conns[0].node.replace(":", "/") for _, n in sp.nets.values()}
    missed = sorted(drivers & unannotated)
    if missed or partial:
        raise IfstacError(f"OpenSTA did not annotate {spef}: driver {missed[0] if missed else '?'} unannotated, "
                          f"{partial} partially annotated")


def setup_time(lib, pe: PathEdge, thr: dict, vdd: float, clk_slew: float, tu: float) -> float | None:
    """The capture pin's setup from the Liberty check table, at the CSM's arriving slew."""
    from .measure import transition_time
    from .sdf import _interp
    p = pe.path
    cell = lib.find_group("cell", p.end.cell)
    pin = cell.find_group("pin", p.end_pin) if cell else None
    if pin is None:
        return None
    rise = pe.end_edge == "rise"
    s = transition_time(pe.slew["csm_t"], pe.slew["csm_v"], vdd, thr["slew_lower_rise" if rise else "slew_lower_fall"],
                        thr["slew_upper_rise" if rise else "slew_upper_fall"], 1 if rise else -1, thr["slew_derate"])
    for tg in pin.find_groups("timing"):
        if tg.get("timing_type") == "setup_rising" and tg.get("related_pin").strip('"') == p.clock_pin:
            tab = tg.find_group("rise_constraint" if rise else "fall_constraint")
            if tab is not None:
                return _interp(tab, s / tu, clk_slew / tu) * tu
    return None
