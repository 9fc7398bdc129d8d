"""Every timing-check and leakage entry of a written Liberty file against runs made for the
purpose (ifstac.check_values): each check entry bracketed at +-d over every state it exists in,
each leakage entry against its state's own `.op`; a short report, exit 1 on any failed entry.

    ifstac emit --lib --sdf --netlist tests/cases/pipe4.v --grid small --checks spice \\
        --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfrbp_2,sg13g2_sdfbbp_1,sg13g2_dllrq_1,\\
sg13g2_slgcp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1 --out OUT --build BUILD
    python3 bench/check_values.py OUT/ifstac_typ.lib --build BUILD --report reports/check_values_typ.md
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from ifstac.check_values import (CHECK_ABS, CHECK_REL, LEAK_REL, bracket, check_entries, leakage_check,
                                 leakage_entries, missing_tables)
from ifstac.fileio import write_atomic
from ifstac.kit import Kit
from ifstac.sim import Runner


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("lib")
    ap.add_argument("--cells", help="comma-separated cells (default: every cell of the file)")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--build", default="build")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--report", help="markdown report")
    a = ap.parse_args(argv)
    kit = Kit()
    corner = kit.corner(a.corner)
    runner = Runner(kit, Path(a.build), jobs=a.jobs, progress=False)
    cells = a.cells.split(",") if a.cells else None
    t0 = time.perf_counter()
    checks = bracket(kit, corner, check_entries(a.lib, cells), runner)
    leaks = leakage_check(kit, corner, leakage_entries(a.lib, cells), runner)
    secs = time.perf_counter() - t0
    from ifstac.liberty.reader import read_liberty
    missing = missing_tables(kit, corner, a.lib, cells or [g.args[0] for g in read_liberty(a.lib).find_groups("cell")])
    bad = [r for r in checks + leaks if not r.ok] + missing
    lines = [f"# Timing-check and leakage entries of the written library at {corner.name}, by value", "",
             f"Command: `python3 bench/check_values.py OUT/{Path(a.lib).name} --build BUILD"
             + (f" --cells {a.cells}" if a.cells else "") + (f" --jobs {a.jobs}" if a.jobs else "") + (f" --corner {a.corner}" if a.corner != "typ" else "")
             + f"` (ifstac.check_values). {runner.runs} ngspice runs ({runner.hits} cached), {secs:.0f} s.", "",
             f"- Checks: each entry v run at v + d and v - d, d = max({CHECK_ABS * 1e12:g} ps, "
             f"{CHECK_REL:.0%} of |v|), v + d in every state the check exists in, v - d in its first state and "
             "in the others only where the verdict turns on them (decks that walk into the state; no search): "
             "it passes when every state passes at v + d and some state fails at v - d. "
             f"{sum(r.ok for r in checks)} of {len(checks)} entries pass.",
             f"- Leakage: each `leakage_power` against its state's own `.op` (ideal DC inputs, one "
             f"sg13g2_inv_1 on each output, seeded from a check deck's walk), `cell_leakage_power` against the "
             f"mean of the states, bar {LEAK_REL:.0%}: {sum(r.ok for r in leaks)} of {len(leaks)} entries pass.",
             f"- Check tables the cells have and the file lacks: {', '.join(missing) or 'none'}.",
             "", "## Checks", ""] + [f"- {r.line()}" for r in checks] + ["", "## Leakage", ""] + \
        [f"- {r.line()}" for r in leaks] + [""]
    print("\n".join(lines))
    if a.report:
        write_atomic(Path(a.report), "\n".join(lines))
    if bad:
        print(f"FAIL: {len(bad)} entries", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
