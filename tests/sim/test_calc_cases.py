"""The `ifstac calc` cases of tests/fixtures/c-* (copied from the issues' case folders): each README
names a command (`ifstac calc ... --wave FILE ...`) and a table of waveform files with the direct
ngspice delay and slew its source measured.  Every row is run with the README's own command and
judged at the bar (5% in delay and in slew, both finite) as one more measurement of the 'validate'
figure: a cell's arc that misses must stand on UNMET.md's left-out table at that corner (so it is
not written), and a row of that table whose command is the case's own must still miss."""
import json
import math
import re
import shlex
from pathlib import Path

import pytest

from conftest import Started
from ifstac.leftout import BAR, Item, judge, read_table

FIXTURES = Path(__file__).resolve().parent.parent / "fixtures"
CASES = ["c-gclk-plateau", "c-sdfrbp-slow", "c-pin-history", "c-typ-unseen"]


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def calc_rows(readme: Path) -> list[dict]:
    """Each (command, file, reference delay, reference slew) of a case README, with its line: the
    command is the indented `ifstac calc` line of the README's section, FILE replaced by the row's
    file (a section whose table has no file column names its file in the command).  Anything
    else in a table under a command is an error naming the line."""
    lines = readme.read_text().split("\n")
    out, cmd, k = [], None, 0
    while k < len(lines):
        ln = lines[k]
        if ln.startswith("    ifstac calc "):
            cmd = ln.strip()
        elif ln.startswith("|") and cmd is not None:
            head = [h.lower() for h in _cells(ln)]
            if "reference delay" not in head or "reference slew" not in head:
                raise AssertionError(f"{readme}:{k + 1}: expected columns 'reference delay' and 'reference slew'")
            k += 2                                     # the |---| line
            while k < len(lines) and lines[k].startswith("|"):
                row = dict(zip(head, _cells(lines[k])))
                wave = (row.get("file", "").split() or [""])[0]      # the name, before any note
                c = cmd.replace("FILE", wave) if "FILE" in cmd else cmd
                if "FILE" in cmd and not wave.endswith(".csv"):
                    raise AssertionError(f"{readme}:{k + 1}: expected a .csv in column file, got {wave!r}")
                ref = {}
                for col in ("reference delay", "reference slew"):
                    m = re.fullmatch(r"([0-9.]+) ps", row[col])
                    if not m:
                        raise AssertionError(f"{readme}:{k + 1}: column {col}: expected 'N ps', got {row[col]!r}")
                    ref[col] = float(m.group(1)) * 1e-12
                out.append({"line": k + 1, "command": c, "delay": ref["reference delay"],
                            "slew": ref["reference slew"], "cols": row})
                k += 1
            cmd = None
            continue
        k += 1
    if not out:
        raise AssertionError(f"{readme}: no `ifstac calc` command with a table of references")
    return out


def _opt(words: list[str], name: str, default=None):
    return words[words.index(name) + 1] if name in words else default


def start_case(case: str, row: dict, build: Path):
    """The README's command started in the case's folder, with --json and the session's build
    folder; a call that waits for it and gives judge_row's answer."""
    words = shlex.split(row["command"])
    assert words[:2] == ["ifstac", "calc"], row
    run = Started([*words[1:], "--json", "--build", str(build)], timeout=1800, cwd=FIXTURES / case)
    return lambda: judge_row(case, row, words, run.result())


def judge_row(case: str, row: dict, words: list[str], r) -> tuple[Item, str]:
    """The finished command's item (cell, PIN:OUTPUT:edge, worst |error|; NaN where calc gave no
    finite value) and its corner."""
    assert r.returncode == 0, f"{case} line {row['line']}: {r.stderr.strip()}"
    got = json.loads(r.stdout)
    errs = [(got.get(k, math.nan) - row[k]) / row[k] for k in ("delay", "slew")]
    e = max(abs(x) for x in errs) if all(math.isfinite(x) for x in errs) else math.nan
    arc = f"{_opt(words, '--arc')}:{_opt(words, '--edge', 'rise')}"
    where = f"({case} line {row['line']}: delay {errs[0]:+.2%}, slew {errs[1]:+.2%})"
    return Item(_opt(words, "--cell"), arc, e, where), _opt(words, "--corner", "typ")


def test_readme_rows_are_read():
    """Every case README gives rows with a command each; a README whose table lost its reference
    column, or whose value is not 'N ps', is an error naming its line."""
    for case in CASES:
        rows = calc_rows(FIXTURES / case / "README.md")
        assert rows and all(r["command"].startswith("ifstac calc ") and "FILE" not in r["command"] for r in rows)
        for r in rows:
            assert (FIXTURES / case / shlex.split(r["command"])[shlex.split(r["command"]).index("--wave") + 1]).is_file()


def test_readme_garbled_is_an_error(tmp_path):
    text = (FIXTURES / "c-gclk-plateau" / "README.md").read_text()
    for bad in (text.replace("| reference slew |", "| ref slew |", 1), text.replace("38.37 ps", "38.37", 1),
                text.replace("    ifstac calc", "    ifstac kalk")):
        f = tmp_path / "README.md"
        f.write_text(bad)
        with pytest.raises(AssertionError, match=r"README.md(:\d+)?: "):
            calc_rows(f)


@pytest.fixture(scope="module")
def case_items(build_dir):
    """Every row of every case, the rows of one cell and corner started at once (the first row of
    each builds the model the others read)."""
    rows = [(case, row) for case in CASES for row in calc_rows(FIXTURES / case / "README.md")]
    key = lambda row: (_opt(shlex.split(row["command"]), "--cell"), _opt(shlex.split(row["command"]), "--corner", "typ"))
    out = {}
    firsts = {}
    for i, (case, row) in enumerate(rows):             # one row of each model first, all at once
        firsts.setdefault(key(row), (i, start_case(case, row, build_dir)))
    for i, finish in firsts.values():
        out[i] = (rows[i][0], *finish())
    rest = {i: start_case(case, row, build_dir) for i, (case, row) in enumerate(rows) if i not in out}
    for i, finish in rest.items():
        out[i] = (rows[i][0], *finish())
    return [out[i] for i in range(len(rows))]


def test_calc_cases_against_their_references(kit, case_items):
    """Each case's arc at its corner, worst over its rows: within the bar, or on the left-out table
    (then not written there); a row measured by the case's own command that passes is stale."""
    rows = read_table(kit=kit)
    corners = sorted({c for _, _, c in case_items})
    problems = []
    own = lambda r: any(f"{case}/" in r.command for case in CASES)
    judged = {}
    for cn in corners:
        corner = kit.corner(cn)
        worst: dict = {}
        for case, it, c in case_items:
            if c != cn:
                continue
            k = (it.cell, it.arc)
            old = worst.get(k)
            bad = not math.isfinite(it.error)
            if old is None or bad or (math.isfinite(old.error) and abs(it.error) > abs(old.error)):
                worst[k] = it
        judged[cn] = list(worst.values())
        problems += judge(rows, "validate", corner, "schematic", judged[cn], own_cases=own)
    assert problems == [], "\n".join(problems)
    # planted: one item just past the bar, or undefined, fails alone; just inside it passes; a
    # listed item measured inside the bar on its row's own case is a stale row
    for cn, items in judged.items():
        corner = kit.corner(cn)
        for k, it in enumerate(items):
            listed = any(r.at(corner, "schematic") and r.covers(it.cell, it.arc) for r in rows)
            for e, n in ((0.0501, 0 if listed else 1), (math.nan, 0 if listed else 1), (0.0499, None)):
                got = judge(rows, "validate", corner, "schematic",
                            [Item(x.cell, x.arc, e, x.where) if i == k else x for i, x in enumerate(items)],
                            own_cases=own)
                if n is not None:
                    assert len(got) == n and all(g.startswith(f"miss: {it.cell} {it.arc} ") for g in got), (it, e, got)
                elif listed and any(own(r) and r.at(corner, "schematic") and r.covers(it.cell, it.arc) for r in rows):
                    assert len(got) == 1 and got[0].startswith("passes now: remove its row"), (it, got)
                else:
                    assert got == [], (it, got)
    for case, it, c in case_items:
        print(f"{case} {it.cell} {it.arc} at {c}: {abs(it.error):.2%} {it.where}")
    # every row gave a finite value: a NaN would be a miss the table names, never a pass
    assert all(math.isfinite(it.error) for _, it, _ in case_items)
