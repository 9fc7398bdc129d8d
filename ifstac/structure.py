"""Netlist structure: channel-connected components and the stage chain of an arc.

A node's *stage* is the channel-connected component (CCC) that drives it: the
transistors reached from the node through sources and drains, stopping at the
supplies.  The gates of those transistors are the stage's possible inputs.
The chain of an arc (pin P -> output O) is the set of switching nodes on the
way from P to the input of O's driver (Vint), see arc_chain.  Each chain node
becomes one current-source stage of the model; every other node is held or
left to ngspice's DC solution when the tables are swept.
"""
from __future__ import annotations

from collections import deque

from .cells import Cell
from .errors import FitError


def ccc(cell: Cell, node: str) -> list:
    """Transistors channel-connected to `node` (through non-supply nodes)."""
    rails = {cell.power, cell.ground}
    seen_nodes, mos = {node}, []
    q = deque([node])
    while q:
        n = q.popleft()
        for m in cell.mos:
            if m in mos:
                continue
            if n in (m.d, m.s):
                mos.append(m)
                for x in (m.d, m.s):
                    if x not in rails and x not in seen_nodes:
                        seen_nodes.add(x)
                        q.append(x)
    return mos


def dc_relevant(cell: Cell, node: str, fixed: set[str]) -> tuple[set[str], set[str]]:
    """(transistor names, free nets) that decide the DC current into `node` when the nets in
    `fixed` are held by sources: every transistor with a terminal at `node`, then for every free
    net that one of them touches, every transistor whose channel ends there, and so on.  The
    others only load held nets or nets that gate nothing kept (a gate draws no DC current in
    these models), so a stage table's deck may leave them out."""
    keep, free, q = set(), set(), deque([node])
    seen = {node}
    while q:
        n = q.popleft()
        for m in cell.mos:
            if m.name in keep or not (n in (m.d, m.s) or (n == node and m.g == node)):
                continue
            keep.add(m.name)
            for x in (m.d, m.g, m.s):
                if x not in fixed and x not in seen:
                    seen.add(x)
                    free.add(x)
                    q.append(x)
    return keep, free


def ccc_nodes(cell: Cell, node: str) -> set[str]:
    """Nets joined to `node` through channels (its stage's inner nodes), supplies excluded."""
    rails = {cell.power, cell.ground}
    return {x for m in ccc(cell, node) for x in (m.d, m.s)} - rails


def driver_input(cell: Cell, out: str, switching: set[str] | None = None, pin: str | None = None) -> str:
    """Vint: the gate net of the stage that drives output `out`.  Where that stage has
    more than one gate (a NAND), the one that switches in the arc (or the pin itself);
    the others are side inputs held at their levels in the output stage's table."""
    gates = sorted({m.g for m in ccc(cell, out)})
    if len(gates) > 1 and switching is not None:
        gates = [g for g in gates if g in switching or g == pin]
    if len(gates) != 1:
        raise FitError(f"{cell.name}: output {out} is driven by a stage with switching gates {gates}; expected one")
    return gates[0]


def stage_gates(cell: Cell, node: str) -> set[str]:
    return {m.g for m in ccc(cell, node)}


MAX_INPUTS = 2   # stage inputs besides the node itself: tables are at most 3-D


def stage_inputs(cell: Cell, pin: str, nodes: list[str], limit: bool = True) -> dict[str, list[str]]:
    """For each chain node: the chain nodes (or the pin) that gate its stage.  Forward
    inputs (earlier in the chain) come first; feedback inputs (later nodes) are kept
    only while the table stays within MAX_INPUTS inputs; the rest are left to DC."""
    order = [pin] + nodes
    out = {}
    for i, n in enumerate(nodes, 1):
        g = stage_gates(cell, n)
        inner = ccc_nodes(cell, n)
        fwd = [k for k in order[:i] if k in g]
        chan = [k for k in nodes if k != n and k in inner and k not in g]     # a stack node beside it
        back = [k for k in order[i + 1:] if k in g]
        if len(fwd) > MAX_INPUTS:
            raise FitError(f"{cell.name}: stage of {n} has {len(fwd)} forward inputs {fwd}; at most {MAX_INPUTS}")
        out[n] = (fwd + chan + back)[:MAX_INPUTS] if limit else fwd + chan + back
    return out


def arc_chain(cell: Cell, pin: str, vint: str, switching: set[str]) -> tuple[list[str], dict[str, list[str]]]:
    """The nodes an arc's edge passes through on its way to vint, and each one's stage inputs.

    A node is in the chain when it switches in the arc, the pin reaches it through
    stages (gate -> driven node), and it reaches vint the same way: the clock phases,
    the latch nodes and the keepers that take part.  Ordered by distance from the
    pin; a node that ends up as no later node's input (and is not vint) is dropped,
    until nothing changes.  The switching stack nodes of Vint's own stage (the node
    between the two series transistors of a NAND) join too, when every stage then
    still has at most MAX_INPUTS inputs: their charge shapes the edge the output sees."""
    with_stack = _chain(cell, pin, vint, switching, True)
    if with_stack is not None:
        return with_stack
    return _chain(cell, pin, vint, switching, False)


def _chain(cell, pin, vint, switching, stack: bool):
    nodes = [n for n in cell.internal_nets if n in switching or n == vint]
    gates = {n: stage_gates(cell, n) for n in nodes}
    dist = {pin: 0}
    q = deque([pin])
    while q:
        g = q.popleft()
        for n in nodes:
            if n not in dist and g in gates[n]:
                dist[n] = dist[g] + 1
                q.append(n)
    if vint not in dist:
        raise FitError(f"{cell.name}: no path from {pin} to {vint} through switching nodes")
    back = {vint}
    q = deque([vint])
    while q:
        n = q.popleft()
        near = set(gates.get(n, ()))
        if stack and n == vint:
            near |= ccc_nodes(cell, n)
        for g in near:
            if g in dist and g != pin and g not in back:
                back.add(g)
                q.append(g)
    chain = sorted((n for n in back if n in dist), key=lambda n: (dist[n], n))
    while True:
        ins = stage_inputs(cell, pin, chain)
        used = {k for n in chain for k in ins[n]}
        keep = [n for n in chain if n == vint or n in used]
        if keep == chain:
            break
        chain = keep
    if stack:
        full = stage_inputs(cell, pin, chain, limit=False)
        if any(len(v) > MAX_INPUTS for v in full.values()) or chain == _chain(cell, pin, vint, switching, False)[0]:
            return None
    return chain, ins
