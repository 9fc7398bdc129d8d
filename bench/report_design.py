"""reports/design_typ.md: a real design's worst paths, SPICE against the CSM and OpenSTA with the
written and with the kit's shipped library.

    python3 bench/report_design.py [--netlist tests/cases/gcd/gcd_typ.v] [--lib BUILD/lib/ifstac_typ.lib]
                                   [--build build] [--worst 10] [--jobs N] [--out reports/design_typ.md]

Runs `ifstac path NETLIST --worst K --against spice,sta --clock-slew 80p --period 2.8n --json`
(ORFS's gcd constraint: an ideal 2.8 ns clock; its 80 ps transition), the K worst setup and K
worst hold paths that OpenSTA names with the written library, each path edge by its own ngspice
deck; then OpenSTA with the kit's shipped typ file through the same pins (`sta/paths.tcl`).
Exit 1 when `path` exits 1 (a CSM or written-library OpenSTA arrival more than 10% off SPICE).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ifstac.kit import Kit  # noqa: E402
from ifstac.path import PATH_BAR, report_arrivals, run_sta, side  # noqa: E402

SLEW, PERIOD = 80e-12, 2.8e-9


def shipped_arrivals(lib: Path, netlist: Path, top: str, rows: list[dict], tu: float) -> list[float]:
    lines = [f"{i} {r['startpoint']} {r['endpoint']} {r['end_edge']} {'min' if r['check'] == 'hold' else 'max'} "
             + " ".join(r["through_pins"]) for i, r in enumerate(rows)]
    with tempfile.TemporaryDirectory() as tmp:
        paths = Path(tmp) / "paths.txt"
        paths.write_text("\n".join(lines) + "\n")
        out = run_sta("paths.tcl", dict(
            IFSTAC_LIB=str(lib), IFSTAC_NETLIST=str(netlist), IFSTAC_TOP=top, IFSTAC_PATHS=str(paths),
            IFSTAC_CLOCK="clk", IFSTAC_PERIOD=f"{PERIOD / tu:g}", IFSTAC_SLEW=f"{SLEW / tu:g}", IFSTAC_SDF="",
            IFSTAC_SPEF="", IFSTAC_DCALC="dmp_ceff_elmore", IFSTAC_LUMPED="0"), f"{netlist} with {lib}")
    got = report_arrivals(out)
    missing = [i for i in range(len(rows)) if i not in got]
    if missing:
        sys.exit(f"report_design: OpenSTA with {lib} found no path for row {missing[0]}")
    return [got[i] * tu for i in range(len(rows))]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, default=ROOT / "tests" / "cases" / "gcd" / "gcd_typ.v")
    ap.add_argument("--lib", type=Path, default=None)
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--worst", type=int, default=10)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", type=Path, default=ROOT / "reports" / "design_typ.md")
    a = ap.parse_args()
    lib = a.lib or a.build / "lib" / "ifstac_typ.lib"
    kit = Kit()
    corner = kit.corner("typ")
    cmd = [sys.executable, "-m", "ifstac.cli", "path", str(a.netlist), "--worst", str(a.worst), "--against",
           "spice,sta", "--lib", str(lib), "--build", str(a.build), "--clock-slew", "80p", "--period", "2.8n",
           "--json"] + (["--jobs", str(a.jobs)] if a.jobs else [])
    t0 = time.perf_counter()
    r = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    secs = time.perf_counter() - t0
    if not r.stdout.strip().startswith("["):
        sys.exit(f"report_design: ifstac path failed ({r.returncode}): {r.stderr.strip().splitlines()[-1:]}")
    rows = json.loads(r.stdout[:r.stdout.rindex("]") + 1])
    top = re.search(r"^\s*module\s+(\S+?)\s*\(", a.netlist.read_text(), re.M).group(1)
    shipped = shipped_arrivals(corner.liberty, a.netlist, top, rows, corner.header.time_unit)
    err = lambda x, s: (x - s) / s
    text = ["# A real design's worst paths at typ: SPICE, the CSM and OpenSTA", "",
            f"`python3 bench/report_design.py --netlist {a.netlist.relative_to(ROOT) if a.netlist.is_relative_to(ROOT) else a.netlist} "
            f"--worst {a.worst}` ran `{' '.join(['ifstac'] + cmd[3:])}` ({secs / 60:.1f} min, exit {r.returncode}), "
            f"then OpenSTA with the kit's shipped typ file ({corner.liberty.name}) through the same pins. The "
            "netlist: ORFS's gcd mapped by Yosys onto the written typ library's cells (`tests/cases/gcd/`). "
            f"Clock: an ideal 2.8 ns clock with an 80 ps transition, no wires. Bar: {PATH_BAR:.0%} of each path "
            "edge's own ngspice deck, on the CSM and on OpenSTA with the written library; the shipped library is "
            "shown, not judged. A sign: o optimistic (early on a setup path, late on a hold path), p pessimistic.",
            "", "| check | path | edge | SPICE ps | CSM ps (err) | OpenSTA written ps (err) | OpenSTA shipped ps (err) |",
            "|---|---|---|---|---|---|---|"]
    worst = {"csm": 0.0, "sta": 0.0, "shipped": 0.0}
    fails = 0
    for row, sh in zip(rows, shipped):
        s = row["spice"]
        cells = []
        for k, x in (("csm", row["csm"]), ("sta", row["sta"]), ("shipped", sh)):
            if x is None or s is None:
                cells.append("-")
                fails += k != "shipped"
                continue
            e = err(x, s)
            worst[k] = max(worst[k], abs(e), key=abs)
            fails += k != "shipped" and abs(e) > PATH_BAR
            cells.append(f"{x * 1e12:.1f} ({100 * e:+.1f}% {side(row['check'], e)[0]})")
        via = row["through"]
        name = f"{row['startpoint']}->{row['endpoint']} via {via[0]},...({len(via) - 2}),{via[-1]}" if len(via) > 3 \
            else f"{row['startpoint']}->{row['endpoint']} via {','.join(via)}"
        text.append(f"| {row['check']} | {name} | {row['launch_edge'][0]}->{row['end_edge'][0]} | "
                    f"{'-' if s is None else f'{s * 1e12:.1f}'} | " + " | ".join(cells) + " |")
    text += ["", f"Worst |error|: CSM {100 * worst['csm']:.1f}%, OpenSTA with the written library "
                 f"{100 * worst['sta']:.1f}%, with the shipped library {100 * worst['shipped']:.1f}% (not judged); "
                 f"{fails} path edges past the bar of {len(rows)}."]
    a.out.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text("\n".join(text) + "\n")
    tmp.replace(a.out)
    print("\n".join(text[-1:]))
    return 1 if r.returncode or fails else 0


if __name__ == "__main__":
    sys.exit(main())
