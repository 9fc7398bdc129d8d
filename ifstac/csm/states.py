"""Every state an arc exists in, screened by direct ngspice and grouped.

An arc (related pin -> output edge) exists in every stable state from which that pin's
change switches the output that way: from its own pin edge, and for a combinational arc
from the other as well where the side inputs say so (sg13g2_mux2_1 S -> X rises from S
rising with A0 = 0, A1 = 1 and from S falling with A0 = 1, A1 = 0; each state carries its
pin edge, ifstac.csm.states.in_state).  Its timing can depend on the side inputs:
sg13g2_dfrbp_1's RESET_B->Q fall is 22% slower with CLK high than low at the delay
template's largest input transition and smallest load, and 1% faster at its smallest
transition and largest load.  A table built in one state is optimistic in another.

Screen.  Each state of an arc that has more than one is run directly (the kit netlist,
started in the state by `.ic` from the arc's own state run there, as the training runs
are) at two opposite corners of the delay template (screen_points): a linear ramp at the
pin, a capacitor on the output; its delay and output slew at each, four numbers a state.
The arcs of one input event in one state (RESET_B falling makes Q fall and Q_N rise) share
the runs, every output they switch loaded alike.  A run whose output does not switch is
an error naming its deck.

Groups.  A state belongs to a group when it switches from the same pin edge and each of
its screened values is within STATE_TOL (or STATE_FLOOR, whichever is larger) of the
group's representative.  The arc's own state (the quietest, ifstac.csm.arcs) leads the
first group; the other states are taken slowest first (by their largest value relative to the arc's greatest
at the same point), each joining the first group that takes it or leading a new one.
One CSM is built per group, in its representative's state.  With more than one group
the library writes each as a `when` group (its condition over the side inputs, with the
outputs where the inputs alone cannot tell the groups apart), the groups of both output
edges with one condition in one Liberty group, and a default group that holds, at every
index point, the greatest of them (ifstac.emit).
"""
from __future__ import annotations

import itertools
from dataclasses import replace

import numpy as np

STATE_TOL = 0.02          # states closer than this in every screened value are one group
STATE_FLOOR = 0.5e-12     # ... or closer than this (s): the screen's resolution on a 15 ps slew


def arc_states(bench, arc, states) -> list:
    """The stable states in which `arc` exists (its related pin's change from the state switches
    its output the arc's way), the arc's own state first, then in (inputs, regs) order.  A
    combinational arc exists from either edge of its pin where the side inputs say so
    (sg13g2_mux2_1 S -> X rises from S rising with A0 = 0, A1 = 1 and from S falling with
    A0 = 1, A1 = 0); an edge-triggered, clear or preset arc from its own pin edge only (its
    timing_type names that edge)."""
    L = bench.logic
    both = arc.timing_type == "combinational"
    own = 0 if arc.pin_edge == "rise" else 1
    out = []
    for st in states:
        vec, regs = bench.vec(st), bench.regs(st)
        start = vec[arc.pin]
        if start != own and not both:
            continue
        before = L.outputs_of(vec, regs)[arc.output]
        v2, r2 = L.apply(vec, regs, arc.pin, 1 - start)
        after = L.outputs_of(v2, r2)[arc.output]
        if before is None or after is None or before == after or (after > before) != (arc.edge == "rise"):
            continue
        out.append(st)
    if arc.state not in out:
        raise ValueError(f"{bench.cell.name} {arc.name}: its own state is not among the states it exists in")
    return [arc.state] + [st for st in out if st != arc.state]


def in_state(bench, arc, st):
    """The same arc, from state `st`: its pin's edge is the one the state leaves it (a rise from 0)."""
    return replace(arc, state=st, pin_edge="rise" if bench.vec(st)[arc.pin] == 0 else "fall")


def screen_points(corner) -> list[tuple[float, float]]:
    """(input transition s, load F) at two opposite corners of the kit's delay template: its
    largest transition into its smallest load (where the input's own edge decides) and its
    smallest transition into its largest load (where the output's drive does)."""
    from ..liberty.templates import template_indices
    i1, i2 = template_indices(corner)["delay"]
    tu, cu = corner.header.time_unit, corner.header.capacitance_unit
    return [(i1[-1] * tu, i2[0] * cu), (i1[0] * tu, i2[-1] * cu)]


def screen_decks(bench, parent, arcs, v0: dict, points, netlist=None) -> list[tuple]:
    """(Deck, t_edge) of one input event in its state (`arcs`: the arcs of that pin edge from that
    state, every output they switch loaded alike) at each (slew, load) point, started by `.ic`
    at v0."""
    from ..kit import reference_step
    from ..units import spice
    from .direct import Load, direct_deck, ramp
    h = bench.corner.header
    step = reference_step(bench.kit, bench.corner, 5e-12)
    a0 = arcs[0]
    out = []
    for s, c in points:
        t, v = ramp(bench.vdd, s * bench.ts, a0.pin_edge == "rise", h.slew_lower_rise, h.slew_upper_rise,
                    h.slew_derate)
        tag = (f"{bench.cell.deck_name}_{bench.corner.name}_screen_{a0.pin}-{a0.pin_edge}_"
               f"{bench.state_label(a0.state)}_s{spice(s)}_c{spice(c)}")
        # the tail covers the output's swing into the largest load (10 kohm x C past 2.5 ns)
        out.append(direct_deck(bench, parent, a0, t, v, {a.output: Load(c) for a in arcs}, tag, [], step=step,
                               tail=2.5e-9 + 1e4 * c, ic=v0, netlist=netlist))
    return out


def screen_values(bench, arc, results, edges) -> np.ndarray:
    """[delay, slew] at each point of one state's screen runs (s)."""
    from ..errors import MeasureError
    from ..measure import arc_timing
    from ..sim import read_wrdata
    thr = bench.corner.header.thresholds()
    vals = []
    for res, t_edge in zip(results, edges):
        w = read_wrdata(res.wave)
        tm = arc_timing(w["time"], w[f"v({arc.pin.lower()})"], w[f"v({arc.output.lower()})"], bench.vdd, thr,
                        arc.pin_edge == "rise", arc.edge == "rise", t_edge - 1e-12)
        if tm is None:
            raise MeasureError(f"{res.deck}: {arc.output} did not {arc.edge}")
        vals += [tm.delay, tm.slew]
    return np.array(vals)


def group_states(values, tol: float = STATE_TOL, floor: float = STATE_FLOOR, kinds=None) -> list[list[int]]:
    """Groups of state indices (values[k]: state k's screened values; state 0 is the arc's own),
    each led by its representative: state 0 first, then the others slowest first.  With `kinds`
    (state k's pin edge), two states of different kinds never share a group: a CSM is built for
    one input edge, and a Liberty group with a `when` has one timing_sense."""
    v = np.asarray(values, float)
    kinds = list(kinds) if kinds is not None else [None] * len(v)
    scale = np.max(np.abs(v), axis=0)
    scale[scale == 0] = 1.0
    rank = np.max(v / scale, axis=1)
    order = [0] + sorted(range(1, len(v)), key=lambda k: (-rank[k], k))
    groups: list[list[int]] = []
    for k in order:
        for g in groups:
            r = v[g[0]]
            if kinds[g[0]] == kinds[k] and \
                    np.all(np.abs(v[k] - r) <= np.maximum(tol * np.maximum(np.abs(v[k]), np.abs(r)), floor)):
                g.append(k)
                break
        else:
            groups.append([k])
    return groups


def greatest(tables) -> np.ndarray:
    """The entry-by-entry greatest of equally shaped tables: a default group's values."""
    return np.maximum.reduce([np.asarray(t, float) for t in tables])


# --- conditions ------------------------------------------------------------
def _cubes(n: int, on: set, off: set) -> list[tuple]:
    """A cover of the `on` minterms by cubes (tuples of 0, 1 or None) that contain no `off`
    minterm: the prime ones, chosen greedily (most uncovered minterms, then fewest literals)."""
    def inside(m, c):
        return all(x is None or x == y for x, y in zip(c, m))
    ok = [c for c in itertools.product((0, 1, None), repeat=n)
          if not any(inside(m, c) for m in off) and any(inside(m, c) for m in on)]
    okset = set(ok)

    def bigger(c):
        return any(c[i] is not None and c[:i] + (None,) + c[i + 1:] in okset for i in range(n))
    primes = [c for c in ok if not bigger(c)]
    left, cover = set(on), []
    while left:
        c = max(primes, key=lambda c: (sum(inside(m, c) for m in left), sum(x is None for x in c)))
        cover.append(c)
        left = {m for m in left if not inside(m, c)}
    return sorted(cover, key=lambda c: tuple(2 if x is None else x for x in c))


def condition(bench, pin: str, members: list, others: list) -> tuple[str, str] | None:
    """Liberty `when` and SDF `sdf_cond` true in the `members` states and false in the `others`
    (the arc's states in its other groups).  Over the side inputs (every input but `pin`) the
    condition is the members' settings exactly, false in every other setting (for sg13g2_mux2_1
    S -> X from S rising: `!A0&A1`, as the field writes it, not the shorter `!A0`).  Where the
    side inputs alone cannot tell the members from the others, the outputs are added and only
    the others' settings are excluded (the rest of that space holds settings no stable state
    has).  None where no such condition exists (the states differ in stored values alone)."""
    L = bench.logic
    side = [p for p in L.inputs if p != pin]

    def key(st, names):
        vals = {**bench.vec(st), **bench.expected_outputs(st)}
        return tuple(vals[n] for n in names)
    for names in (side, side + list(L.outputs)):
        on, off = {key(s, names) for s in members}, {key(s, names) for s in others}
        if not on & off:
            break
    else:
        return None
    if names is side:
        off = set(itertools.product((0, 1), repeat=len(side))) - on
    cover = _cubes(len(names), on, off) if off else [(None,) * len(names)]
    terms = [[(n, x) for n, x in zip(names, c) if x is not None] for c in cover]
    if not terms[0]:
        return None                   # true everywhere: no condition to write
    when = [("&".join(n if x else "!" + n for n, x in t)) for t in terms]
    sdf = [" && ".join(f"{n} == 1'b{x}" for n, x in t) for t in terms]
    if len(terms) == 1:
        return when[0], sdf[0]
    return " | ".join(f"({w})" for w in when), " || ".join(f"({s})" for s in sdf)
