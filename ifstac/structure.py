"""Netlist structure: channel-connected components and the stage chain of an arc.

A node's *stage* is the channel-connected component (CCC) that drives it: the
transistors reached from the node through sources and drains, stopping at the
supplies.  The gates of those transistors are the stage's possible inputs.
The chain of an arc (pin P -> output O) is the shortest sequence of nodes from
P to the input of O's driver (Vint) in which each node's stage is gated by an
earlier node.  Each chain node becomes one current-source stage of the model;
every other node is left to ngspice's DC solution when the tables are swept.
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


def ccc_nodes(cell: Cell, node: str) -> set[str]:
    """Nets joined to `node` through channels (its stage's inner nodes), supplies excluded."""
    rails = {cell.power, cell.ground}
    return {x for m in ccc(cell, node) for x in (m.d, m.s)} - rails


def driver_input(cell: Cell, out: str) -> str:
    """Vint: the gate net of the stage that drives output `out` (an inverter for every
    output of these cells); the output stage must have exactly one gate net."""
    gates = sorted({m.g for m in ccc(cell, out)})
    if len(gates) != 1:
        raise FitError(f"{cell.name}: output {out} is driven by a stage with gates {gates}; expected one (an inverter)")
    return gates[0]


def stage_gates(cell: Cell, node: str) -> set[str]:
    return {m.g for m in ccc(cell, node)}


def chain(cell: Cell, pin: str, vint: str, switching: set[str] | None = None) -> list[str]:
    """Shortest node chain pin -> ... -> vint (pin excluded) along gate -> stage edges,
    through nodes that switch in the arc (all nodes if `switching` is None)."""
    if pin == vint:
        return []
    nets = set(cell.nets)
    prev = {pin: None}
    q = deque([pin])
    gates_of = {n: stage_gates(cell, n) for n in nets if n not in (cell.power, cell.ground)}
    while q:
        g = q.popleft()
        for n, gs in sorted(gates_of.items()):
            if g in gs and n not in prev and n not in cell.ports and (switching is None or n in switching):
                prev[n] = g
                if n == vint:
                    path = [n]
                    while prev[path[-1]] != pin:
                        path.append(prev[path[-1]])
                    return path[::-1]
                q.append(n)
    raise FitError(f"{cell.name}: no path from {pin} to {vint} through the cell's stages")


MAX_INPUTS = 2   # stage inputs besides the node itself: tables are at most 3-D


def close_chain(cell: Cell, pin: str, nodes: list[str], switching: set[str]) -> list[str]:
    """Add the side nodes that carry the edge forward: a switching node gated by an earlier
    chain node that gates a later one (clkpos beside clkneg).  Keepers, gated by
    the node they hold, are not added: ngspice solves them at DC in the sweeps."""
    order = [pin] + list(nodes)
    changed = True
    while changed:
        changed = False
        for m in sorted((set(cell.internal_nets) & set(switching)) - set(order)):
            gm = stage_gates(cell, m)
            ups = [i for i, a in enumerate(order) if a in gm]
            downs = [j for j, b in enumerate(order) if j > 0 and m in stage_gates(cell, b)]
            if ups and downs and min(ups) < max(downs) and not any(order[i] == order[j] for i in ups for j in downs):
                order.insert(min(ups) + 1, m)
                changed = True
    return order[1:]


def stage_inputs(cell: Cell, pin: str, nodes: list[str]) -> dict[str, list[str]]:
    """For each chain node: the chain nodes (or the pin) that gate its stage.  Forward
    inputs (earlier in the chain) come first; feedback inputs (later nodes) are kept
    only while the table stays within MAX_INPUTS inputs; the rest are left to DC."""
    order = [pin] + nodes
    out = {}
    for i, n in enumerate(nodes, 1):
        g = stage_gates(cell, n)
        fwd = [k for k in order[:i] if k in g]
        back = [k for k in order[i + 1:] if k in g]
        if len(fwd) > MAX_INPUTS:
            raise FitError(f"{cell.name}: stage of {n} has {len(fwd)} forward inputs {fwd}; at most {MAX_INPUTS}")
        out[n] = fwd + back[:MAX_INPUTS - len(fwd)]
    return out
