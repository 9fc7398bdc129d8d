"""The emitted Liberty against the kit's shipped one, through OpenSTA's report_dcalc.

A netlist with one instance of each cell (every pin on a port of its own) is
timed by ifstac/sta/dcalc.tcl with each library at several input slews and
loads; the delay and slew of every arc and edge are parsed from the reports
and compared.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..errors import IfstacError

HERE = Path(__file__).parent
# report_dcalc lines:  "CLK ^ -> Q v"  then  "Delay = 0.24059" ... "Slew = 0.06851"
_EDGE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_VAL = re.compile(r"^(Delay|Slew) = ([-\d.eE+]+)\s*$")


def netlist(cells: dict[str, tuple[list[str], list[str]]]) -> str:
    """cells: name -> (inputs, outputs).  One instance u<i> per cell."""
    ports, lines = [], []
    for i, (c, (ins, outs)) in enumerate(cells.items()):
        conns = [f".{p}(u{i}_{p})" for p in ins + outs]
        ports += [("input", f"u{i}_{p}") for p in ins] + [("output", f"u{i}_{p}") for p in outs]
        lines.append(f"  {c} u{i} ({', '.join(conns)});")
    head = "module top (" + ", ".join(p for _, p in ports) + ");\n"
    decl = "".join(f"  {d} {p};\n" for d, p in ports)
    return head + decl + "\n".join(lines) + "\nendmodule\n"


def run_dcalc(lib: Path, cells: dict, arcs: list[tuple[str, str, str]], slews, loads):
    """({(cell, from, from_edge, to, to_edge, slew, load): (delay, slew)}, warning lines) from OpenSTA;
    an edge that several arcs time (conditional groups) keeps the greatest delay and slew.
    A slew given as (rise, fall) sets the two input transitions apart; its key is that tuple."""
    slews = [f"{s[0]}/{s[1]}" if isinstance(s, tuple) else s for s in slews]
    inst = {c: f"u{i}" for i, c in enumerate(cells)}
    with tempfile.TemporaryDirectory(prefix="ifstac-sta-") as d:
        d = Path(d)
        (d / "top.v").write_text(netlist(cells))
        (d / "arcs.txt").write_text("".join(f"{inst[c]} {a} {b}\n" for c, a, b in arcs))
        env = dict(os.environ, IFSTAC_LIB=str(lib), IFSTAC_NETLIST=str(d / "top.v"), IFSTAC_ARCS=str(d / "arcs.txt"),
                   IFSTAC_SLEWS=" ".join(map(str, slews)), IFSTAC_LOADS=" ".join(map(str, loads)))
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "dcalc.tcl")], env=env,
                           capture_output=True, text=True, timeout=600)
    if p.returncode != 0 or "Error" in p.stdout:
        msg = next((l for l in (p.stdout + p.stderr).splitlines() if "Error" in l or "error" in l), p.stderr[-200:])
        raise IfstacError(f"OpenSTA on {lib}: {msg.strip()}")
    warn = [l for l in p.stdout.splitlines() if l.startswith("Warning")]
    return read_dcalc(p.stdout, {v: k for k, v in inst.items()}, lib), warn


def read_dcalc(text: str, back: dict, lib) -> dict:
    """{(cell, from, from_edge, to, to_edge, slew, load): (delay, slew)} from dcalc.tcl's output
    (`back`: instance -> cell); a value OpenSTA did not print for an edge is None."""
    out, key, edge, vals = {}, None, None, {}

    def close():
        """The edge read so far: (delay, slew), None for a value OpenSTA did not print (not
        measured: it fails the check that reads it).  An edge timed by several arcs (conditional
        groups) keeps the worst of them, as a path search that ignores `when` takes it."""
        if edge is None or key is None or not vals:
            return
        k = (key[0],) + edge + key[1:]
        new = (vals.get("Delay"), vals.get("Slew"))
        old = out.get(k)
        out[k] = new if old is None else tuple(None if a is None or b is None else max(a, b) for a, b in zip(old, new))

    for line in text.splitlines():
        if line.startswith("@@ "):
            close()
            _, s, ld, ins, a, b = line.split()
            key, edge, vals = (back[ins], tuple(map(float, s.split("/"))) if "/" in s else float(s), float(ld)), None, {}
            continue
        m = _EDGE.match(line)
        if m:
            close()
            edge = (m.group(1), "rise" if m.group(2) == "^" else "fall", m.group(3),
                    "rise" if m.group(4) == "^" else "fall")
            vals = {}
            continue
        m = _VAL.match(line)
        if m and edge and key:
            if m.group(1) in vals:
                raise IfstacError(f"OpenSTA on {lib}: two {m.group(1)} lines for {key[0]} {' '.join(edge)}")
            vals[m.group(1)] = float(m.group(2))
    close()
    return out


def read_warnings(lib: Path) -> list[str]:
    """Warnings and errors OpenSTA prints while reading `lib` (none is the bar)."""
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "read_lib.tcl")],
                       env=dict(os.environ, IFSTAC_LIB=str(lib)), capture_output=True, text=True, timeout=300)
    return [l for l in (p.stdout + p.stderr).splitlines() if re.match(r"(Warning|Error)", l)] + (
        [f"sta exited with {p.returncode}"] if p.returncode else [])
