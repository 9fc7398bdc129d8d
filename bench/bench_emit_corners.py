"""The main job as a new user runs it: `ifstac emit --lib --corner C`, no other option, from an
empty build folder, at each shipped corner; its wall time, exit code, the cells it wrote and
those it left out (UNMET.md's left-out table), and the number of ngspice runs.

    python3 bench/bench_emit_corners.py ROOT [--corners typ,slow,...] [--jobs N] [--report MD] [--again]

Each corner runs in ROOT/<corner> (which must not exist yet: an empty build folder), where
`emit`'s default `build/` and `build/lib/` land and stay (runs, models, the Liberty).  `--jobs`
is passed on only when given (emit's default: every core).  The report's rows are merged by
corner, so corners run in separate calls (or two calls at once on halves of the cores) end up in
one table.  Exit 1 when any corner fails or writes other than the default cells less its rows of
the left-out table.  `--again` runs the same command once more in an existing ROOT/<corner> (its
cache kept: after a change of the code, what the change runs anew) and reports it in a table of
its own, with the runs it added.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(HERE))

from ifstac.emit_cmd import EMIT_CELLS  # noqa: E402
from ifstac.kit import Kit  # noqa: E402
from ifstac.leftout import left_out, read_table  # noqa: E402
from ifstac.sim import cores  # noqa: E402

SHIPPED = ["typ", "typ_1p50V", "slow", "slow_1p35V", "fast", "fast_1p65V"]
HEAD = ["| corner | exit | wall time | jobs | written | left out (UNMET.md) | ngspice runs | as expected |",
        "|---|---|---|---|---|---|---|---|"]


def count_runs(d: Path) -> int:
    return sum(1 for p in (d / "build" / "runs").iterdir() if p.is_dir()) if (d / "build" / "runs").is_dir() else 0


def run_corner(root: Path, corner: str, jobs: int | None, again: bool = False) -> dict:
    d = root / corner
    if again:
        if not d.is_dir():
            raise SystemExit(f"bench_emit_corners: --again: {d} does not exist")
    else:
        d.mkdir(parents=True, exist_ok=False)
    before = count_runs(d)
    cmd = [sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--corner", corner] + \
        (["--jobs", str(jobs)] if jobs else [])
    t = time.perf_counter()
    r = subprocess.run(cmd, cwd=d, capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(HERE)))
    secs = time.perf_counter() - t
    (d / "emit.stdout").write_text(r.stdout)
    (d / "emit.stderr").write_text(r.stderr)
    runs = count_runs(d)
    m = re.search(r"^wrote \S+ \((\d+) cells", r.stdout, re.M)
    left = re.findall(r"^left out (\S+) at ", r.stdout, re.M)
    err = r.stderr.strip().splitlines()[-1] if r.returncode else ""
    kit = Kit()
    c = kit.corner(corner)
    listed = sorted(left_out(read_table(kit=kit), c, "schematic"))
    want = [x for x in EMIT_CELLS if x not in listed]
    ok = r.returncode == 0 and m is not None and int(m.group(1)) == len(want) and sorted(left) == \
        sorted(x for x in EMIT_CELLS if x in listed)
    return {"corner": corner, "rc": r.returncode, "secs": secs, "jobs": jobs or cores(),
            "written": int(m.group(1)) if m else 0, "left": left, "runs": runs, "ok": ok, "err": err,
            "new": runs - before}


def row(x: dict, again: bool = False) -> str:
    left = ", ".join(c.replace("sg13g2_", "") for c in x["left"]) or "none"
    note = "yes" if x["ok"] else "NO" + (f": {x['err']}" if x["err"] else "")
    runs = f"{x['new']} new ({x['runs']} in all)" if again else str(x["runs"])
    return (f"| {x['corner']} | {x['rc']} | {x['secs'] / 60:.1f} min | {x['jobs']} | {x['written']} of "
            f"{len(EMIT_CELLS)} | {left} | {runs} | {note} |")


AGAIN = "## Again, in the same folders"


def merge(report: Path, rows: dict[str, str], again: bool = False) -> None:
    old, old_again = {}, {}
    if report.exists():
        part = old
        for line in report.read_text().splitlines():
            if line.startswith(AGAIN):
                part = old_again
            m = re.match(r"\| (\S+) \| -?\d+ \|", line)
            if m and m.group(1) in SHIPPED:
                part[m.group(1)] = line
    (old_again if again else old).update(rows)
    text = ["# `ifstac emit --lib` at the six shipped corners", "",
            "Each row: `ifstac emit --lib --corner C` (no other option but `--jobs` where the jobs column is not "
            "every core) from an empty build folder, the ten default cells, default grid and checks; written by "
            "`python3 bench/bench_emit_corners.py ROOT --corners C [--jobs N]`. Left out: the cells UNMET.md's "
            "left-out table names at that corner, which `emit` does not write; as expected: exit 0 and the "
            "written cells are the ten less exactly those.", ""] + HEAD + \
        [old[c] for c in SHIPPED if c in old]
    if old_again:
        text += ["", AGAIN, "", "`python3 bench/bench_emit_corners.py ROOT --corners C --again [--jobs N]`: the same "
                 "command once more in the corner's folder, its finished runs kept, after a change of the code; "
                 "runs: those it added.", ""] + HEAD + [old_again[c] for c in SHIPPED if c in old_again]
    tmp = report.with_suffix(".tmp")
    tmp.write_text("\n".join(text) + "\n")
    tmp.replace(report)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("root", type=Path)
    ap.add_argument("--corners", default=",".join(SHIPPED))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--report", type=Path, default=HERE / "reports" / "emit_default_corners.md")
    ap.add_argument("--again", action="store_true", help="run once more in an existing ROOT/<corner>")
    a = ap.parse_args()
    corners = a.corners.split(",")
    bad = [c for c in corners if c not in SHIPPED]
    if bad:
        print(f"bench_emit_corners: --corners {','.join(bad)}: expected some of {','.join(SHIPPED)}", file=sys.stderr)
        return 2
    fails = 0
    for c in corners:
        x = run_corner(a.root, c, a.jobs, a.again)
        print(row(x, a.again), flush=True)
        merge(a.report, {c: row(x, a.again)}, a.again)
        fails += not x["ok"]
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
