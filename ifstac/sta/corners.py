"""One design timed by OpenSTA at several corners at once (`define_corners`, one Liberty
per corner: ifstac/sta/corners.tcl), the worst setup path's data arrival and slack at each."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from ..errors import IfstacError

HERE = Path(__file__).parent
# report_checks prints, per path:  "   0.41803   data arrival time"  and  "   9.58197   slack (MET)"
_ARR = re.compile(r"^\s*(-?[\d.]+)\s+data arrival time\s*$")
_SLACK = re.compile(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$")


def multi_corner(libs: dict[str, Path], netlist: Path, top: str, period: float, slew: float,
                 clock: str = "", reg2reg: bool = False) -> tuple[dict[str, tuple[float, float]], list[str]]:
    """({corner: (arrival, slack)} in library time units, OpenSTA's warning and error lines).
    reg2reg: only paths from a register's clock pin to a register's data pin."""
    env = dict(os.environ, IFSTAC_CORNERS=" ".join(f"{c} {p}" for c, p in libs.items()),
               IFSTAC_NETLIST=str(netlist), IFSTAC_TOP=top, IFSTAC_CLOCK=clock,
               IFSTAC_PERIOD=f"{period:g}", IFSTAC_SLEW=f"{slew:g}", IFSTAC_REG2REG="1" if reg2reg else "0")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "corners.tcl")], env=env,
                       capture_output=True, text=True, timeout=600)
    text = p.stdout + p.stderr
    warn = [l for l in text.splitlines() if re.match(r"(Warning|Error)", l)]
    if p.returncode != 0:
        raise IfstacError(f"OpenSTA define_corners on {netlist}: exit {p.returncode}: "
                          + (warn[0] if warn else text.strip()[-200:]))
    out, cur, arr = {}, None, None
    for line in p.stdout.splitlines():
        if line.startswith("@@ corner "):
            cur, arr = line.split()[2], None
            continue
        m = _ARR.match(line)
        if m and cur and arr is None:
            arr = float(m.group(1))
            continue
        m = _SLACK.match(line)
        if m and cur and arr is not None and cur not in out:
            out[cur] = (arr, float(m.group(1)))
    missing = [c for c in libs if c not in out]
    if missing:
        raise IfstacError(f"OpenSTA define_corners on {netlist}: no path reported at {', '.join(missing)}")
    return out, warn
