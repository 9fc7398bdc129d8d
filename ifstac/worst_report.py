"""`ifstac worst` output: the text table and the CSV rows of a WorstReport."""
from __future__ import annotations

import csv
import io

from .units import eng


def worst_csv(rep) -> str:
    buf = io.StringIO()
    wr = csv.writer(buf)
    ins = list(rep.states[0].inputs) if rep.states else []
    outs = list(rep.states[0].outputs) if rep.states else []
    wr.writerow([f"before_{p}" for p in ins + outs] + [f"after_{p}" for p in ins + outs] +
                ["pin", "edge", "cause", "delay_s", "slew_s", "energy_J", "notes"])
    for t in rep.transitions:
        head = [t.before[p] for p in ins + outs] + [t.after[p] for p in ins + outs]
        rows = t.switches or [None]
        for s in rows:
            wr.writerow(head + ([s.pin, s.edge, "+".join(s.cause), f"{s.delay:.6e}", f"{s.slew:.6e}"] if s else
                                ["", "", "", "", ""]) + [f"{t.energy:.6e}", "; ".join(t.notes)])
    return buf.getvalue()


def _vec(d: dict, pins: list[str]) -> str:
    return " ".join(f"{p}={d[p]}" for p in pins)


def worst_text(rep, show_all: bool = False) -> str:
    th = rep.thresholds
    lines = [f"{rep.cell} at {rep.corner}: {rep.vdd:g} V, {rep.temperature:g} C; delay at in {th['input_threshold_rise']:.0%}"
             f"/out {th['output_threshold_rise']:.0%}, slew {th['slew_lower_rise']:.0%}-{th['slew_upper_rise']:.0%}"
             f" (derate {th['slew_derate']:g}); each output loaded by sg13g2_inv_1 + {eng(rep.load, 'F')}", ""]
    lines.append(f"Static power: {len(rep.states)} stable states (inputs x stored state), cell supply only")
    wmax = max((len(s.when) for s in rep.states), default=4)
    lines.append(f"  {'when':<{wmax}}  {'leakage':>10}  {'I(VDD)':>10}")
    for s in rep.states:
        mark = "  <- worst" if s.worst else ""
        note = ("  NOT STABLE: " + "; ".join(s.notes)) if s.notes else ""
        lines.append(f"  {s.when:<{wmax}}  {eng(s.leakage, 'W'):>10}  {eng(s.current, 'A'):>10}{mark}{note}")
    pins = list(rep.states[0].inputs) + list(rep.states[0].outputs) if rep.states else []
    sw = [t for t in rep.transitions if t.switches]
    noted = [t for t in rep.transitions if t.notes]
    lines += ["", f"Transitions: {len(rep.transitions)} (state, next input) pairs; {len(sw)} switch an output; "
              f"{len(noted)} with notes"]
    for label, t in (("worst delay", rep.worst_delay()), ("worst energy", rep.worst_energy())):
        if t is None:
            continue
        lines.append(f"  {label}: {_vec(t.before, pins)}  ->  {_vec(t.after, pins)}")
        for s in t.switches:
            lines.append(f"      {s.pin} {s.edge} after {'+'.join(s.cause)}: delay {eng(s.delay, 's')}, "
                         f"slew {eng(s.slew, 's')}")
        lines.append(f"      energy {eng(t.energy, 'J')}")
    lines += ["", f"  {'before':<{len(_vec(rep.transitions[0].before, pins))}}  ->  after / switching outputs / energy"]
    for t in rep.transitions:
        if not (t.switches or t.notes or show_all):
            continue
        sws = ", ".join(f"{s.pin} {s.edge} {eng(s.delay, 's')} (slew {eng(s.slew, 's')}) by {'+'.join(s.cause)}"
                        for s in t.switches) or "no output switches"
        lines.append(f"  {_vec(t.before, pins)}  ->  {_vec(t.after, pins)}: {sws}; {eng(t.energy, 'J')}")
        for n in t.notes:
            lines.append(f"      NOTE: {n}")
    return "\n".join(lines) + "\n"
