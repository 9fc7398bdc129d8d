"""Map the counters of tests/cases/counters.v with Yosys (`dfflibmap -liberty`,
`abc -liberty`) against a Liberty file, then simulate RTL and mapped netlist
side by side in Icarus Verilog.

The mapped netlist is simulated with the kit's own cell models, from a
run-time copy (outside the repository) with the specify blocks removed and
the specify block's `delayed_<pin>` nets tied to their pins: Icarus cannot
compile the kit's specify blocks, and without them those nets are undriven.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..errors import IfstacError

HERE = Path(__file__).parent
PORTS = {"counter_rst": ".clk(clk), .rst_n(rst_n), .q(", "counter_en": ".clk(clk), .rst_n(rst_n), .en(en), .q("}


@dataclass
class MapResult:
    design: str
    cells: dict            # cell -> count in the mapped netlist
    cycles: int
    mismatches: int
    changes: int


def _run(cmd, cwd, what):
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") if os.environ.get("TERM") not in
               (None, "", "dumb") else "xterm")
    p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=600)
    if p.returncode != 0:
        msg = next((l for l in (p.stdout + p.stderr).splitlines() if "ERROR" in l or "error" in l.lower()),
                   (p.stderr or p.stdout)[-200:])
        raise IfstacError(f"{what} failed: {msg.strip()}")
    return p.stdout


def sim_cells(kit, where: Path) -> Path:
    """WHERE/cells_sim.v: the kit's cell models as Icarus compiles them (the specify blocks left
    out, their `delayed_<pin>` nets tied to the pins); the kit's UDPs go beside it."""
    cells = re.sub(r"\bspecify\b.*?\bendspecify\b", "", kit.cell_verilog.read_text(), flags=re.S)
    out = Path(where) / "cells_sim.v"
    out.write_text(re.sub(r"\bdelayed_(\w+)", r"\1", cells))
    return out


def check(kit, lib: Path, rtl: Path) -> list[MapResult]:
    lib, rtl = Path(lib).resolve(), Path(rtl).resolve()
    out = []
    with tempfile.TemporaryDirectory(prefix="ifstac-yosys-") as d:
        d = Path(d)
        sim_cells(kit, d)
        for design, ports in PORTS.items():
            script = (f"read_verilog {rtl}\nsynth -top {design}\ndfflibmap -liberty {lib}\n"
                      f"abc -liberty {lib}\nopt_clean\nrename {design} {design}_mapped\n"
                      f"write_verilog -noattr {design}_mapped.v\n")
            (d / f"{design}.ys").write_text(script)
            _run(["yosys", "-q", f"{design}.ys"], d, f"yosys on {design}")
            mapped = (d / f"{design}_mapped.v").read_text()
            used = {}
            for c in re.findall(r"^\s*(sg13g2_\w+)\s", mapped, re.M):
                used[c] = used.get(c, 0) + 1
            if not used:
                raise IfstacError(f"yosys mapped {design} to no library cell")
            _run(["iverilog", "-o", f"{design}.sim", f"-DDESIGN={design}", f"-DMAPPED={design}_mapped", f"-DPORTS={ports}",
                  str(HERE / "tb.v"), str(rtl), f"{design}_mapped.v", "cells_sim.v", str(kit.udp_verilog)],
                 d, f"iverilog on {design}")
            log = _run(["vvp", "-n", f"{design}.sim"], d, f"simulation of {design}")
            m = re.search(r"RESULT cycles (\d+) mismatches (\d+) changes (\d+)", log)
            if not m:
                raise IfstacError(f"simulation of {design} printed no result")
            out.append(MapResult(design, used, int(m.group(1)), int(m.group(2)), int(m.group(3))))
    return out


CG_RTL = """module cg_reg (input clk, input en, input [3:0] d, output reg [3:0] q);
  always @(posedge clk) if (en) q <= d;
endmodule
"""


def clockgate(lib: Path) -> tuple[str, dict]:
    """Yosys `clockgate -liberty` on a register with an enable: (the ICG it selected, cell counts)."""
    lib = Path(lib).resolve()
    with tempfile.TemporaryDirectory(prefix="ifstac-yosys-") as d:
        d = Path(d)
        (d / "cg.v").write_text(CG_RTL)
        log = _run(["yosys", "-p", f"read_verilog cg.v; synth -top cg_reg; clockgate -liberty {lib}; opt_clean; stat"],
                   d, "yosys clockgate")
    m = re.search(r"Selected rising edge ICG \\(\S+) from Liberty", log)
    if not m:
        raise IfstacError(f"yosys clockgate found no rising-edge ICG in {lib}")
    stat = log[log.rfind("Printing statistics"):]
    cells = {c: int(n) for n, c in re.findall(r"^\s+(\d+)\s+(sg13g2_\w+)", stat, re.M)}
    return m.group(1), cells
