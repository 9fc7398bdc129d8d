"""The worst register-to-register paths of a netlist as OpenSTA names them: on a design of
hundreds of cells `ifstac path --worst K` times these (K setup paths, the latest arrivals, and
K hold paths, the earliest, one per endpoint), not every path.

OpenSTA (`sta/worst_paths.tcl`) reads the netlist with the emitted Liberty, the clock as `path`
gives it to OpenSTA, and prints `report_checks -format full -fields {input_pin}`; every pin line
of a path (`delay time ^|v inst/pin (cell)`) is read back into a netlist `Path`: the launch
flop's clock and output pins, each stage's input and output pins, the capture flop's data pin.
A report that cannot be read back (a pin not in the netlist, a stage without its output, fewer
paths than the design has endpoints for) is an error naming OpenSTA's line."""
from __future__ import annotations

import re
from pathlib import Path as FsPath

from .errors import IfstacError
from .netlist import Path

PIN = re.compile(r"^\s*-?[\d.]+\s+-?[\d.]+\s+([v^])\s+(\S+)/(\S+)\s+\((\S+)\)\s*$")


def parse_report(text: str, d, where: str) -> dict[str, list[Path]]:
    """The paths of each kind ('max' setup, 'min' hold) in OpenSTA's order, from the output
    of `sta/worst_paths.tcl`."""
    nl = d.netlist
    by = {i.name: i for i in nl.instances}
    out: dict[str, list[Path]] = {}
    kind, pins = None, None
    for no, line in enumerate(text.splitlines(), 1):
        m = re.match(r"@@ (max|min)$", line)
        if m:
            kind = m.group(1)
            out[kind] = []
            continue
        if line.startswith("Startpoint:"):
            pins = []
            continue
        if pins is None or kind is None:
            continue
        m = PIN.match(line)
        if m:
            inst, pin = m.group(2), m.group(3)
            if inst not in by or by[inst].cell != m.group(4):
                raise IfstacError(f"{where}: OpenSTA output line {no}: {inst} ({m.group(4)}) is not an instance "
                                  f"of {nl.source}")
            pins.append((by[inst], pin, no))
        elif "data arrival time" in line:
            out[kind].append(_to_path(pins, d, where))
            pins = None
    for k in ("max", "min"):
        if k not in out:
            raise IfstacError(f"{where}: OpenSTA printed no {k} report")
    return out


def _to_path(pins, d, where) -> Path:
    if len(pins) < 3:
        raise IfstacError(f"{where}: OpenSTA output line {pins[-1][2] if pins else '?'}: a path of fewer than "
                          f"three pins")
    (start, cpin, _), (same, qpin, no) = pins[0], pins[1]
    if same is not start or start.cell not in d.sequential:
        raise IfstacError(f"{where}: OpenSTA output line {no}: the path does not start at a flop's clock and output")
    end, dpin, _ = pins[-1]
    if end.cell not in d.sequential:
        raise IfstacError(f"{where}: OpenSTA output line {pins[-1][2]}: the path does not end at a flop")
    mid = pins[2:-1]
    if len(mid) % 2:
        raise IfstacError(f"{where}: OpenSTA output line {mid[-1][2]}: a stage's input without its output")
    stages = []
    for (a, pin, no), (b, out, _) in zip(mid[::2], mid[1::2]):
        if a is not b:
            raise IfstacError(f"{where}: OpenSTA output line {no}: {a.name}/{pin} then {b.name}/{out}: "
                              f"expected one stage's input and output")
        stages.append((a, pin, out))
    path = Path(start, qpin, stages, end, dpin, cpin)
    hops = [(start, qpin)] + [(i, o) for i, _, o in stages]
    for (a, out), (b, pin, no) in zip(hops, [(i, p, n) for i, p, n in mid[::2]] + [pins[-1]]):
        net = d.netlist.resolve(a.conns.get(out, ""))
        if not net or d.netlist.resolve(b.conns.get(pin, "")) != net:
            raise IfstacError(f"{where}: OpenSTA output line {no}: {b.name}/{pin} is not on the net "
                              f"{a.name}/{out} drives")
    return path


def worst_paths(lib: FsPath, d, count: int, clk_slew: float, period: float, tu: float,
                dcalc: str = "dmp_ceff_elmore") -> tuple[list[Path], list[Path]]:
    """(setup paths, hold paths): the `count` worst of each, as OpenSTA names them."""
    from .path import clock_port, run_sta
    out = run_sta("worst_paths.tcl", dict(
        IFSTAC_LIB=str(lib), IFSTAC_NETLIST=str(d.netlist.source), IFSTAC_TOP=d.netlist.name,
        IFSTAC_CLOCK=clock_port(d), IFSTAC_PERIOD=f"{period / tu:g}", IFSTAC_SLEW=f"{clk_slew / tu:g}",
        IFSTAC_COUNT=str(count), IFSTAC_DCALC=dcalc), str(d.netlist.source))
    got = parse_report(out, d, f"OpenSTA on {d.netlist.source}")
    for p in got["max"]:
        p.check = "setup"
    for p in got["min"]:
        p.check = "hold"
    return got["max"], got["min"]
