"""The kit's Liberty templates of a corner: the index points every emitted table uses.

Read from the header of the kit's shipped file (its groups before the first cell); none of
its tables is read."""
from __future__ import annotations

from pathlib import Path

from ..errors import KitError
from .reader import Group, _header_text, parse_liberty

DELAY_TEMPLATE_VARS = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARS = ("constrained_pin_transition", "related_pin_transition")
MPW_VARS = ("constrained_pin_transition",)
POWER_VARS = ("input_transition_time", "total_output_net_capacitance")


def kit_header(corner) -> Group:
    return parse_liberty(_header_text(Path(corner.liberty)), str(corner.liberty))


def find_template(hdr: Group, variables: tuple[str, ...]) -> Group:
    for g in hdr.find_groups("lu_table_template"):
        got = tuple(g.get(f"variable_{i}") for i in range(1, 4) if g.get(f"variable_{i}"))
        if got == variables:
            return g
    raise KitError(f"{hdr.filename}: no lu_table_template over {variables}")


def delay_template(hdr: Group) -> Group:
    """The kit's delay template (input transition x output load), by its variables."""
    return find_template(hdr, DELAY_TEMPLATE_VARS)


def template_indices(corner) -> dict:
    """The kit's template indices (Liberty units) for delay, constraint and pulse-width tables."""
    hdr = kit_header(corner)
    d, c, m = delay_template(hdr), find_template(hdr, CONSTRAINT_VARS), find_template(hdr, MPW_VARS)
    return {"delay": (d.get_attr("index_1").floats(), d.get_attr("index_2").floats()),
            "constraint": (c.get_attr("index_1").floats(), c.get_attr("index_2").floats()),
            "mpw": (m.get_attr("index_1").floats(),)}
