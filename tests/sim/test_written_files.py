"""Every Liberty, SDF and SPEF file this test run's ifstac commands wrote is read by OpenSTA
with no error and no warning.  The files are found by content under the session's
temporary folder (where every test writes), not from a list kept by hand: a Liberty whose
library comment starts "Ifstac", an SDF or SPEF whose VENDOR is ifstac (files a test wrote
by hand, such as a deliberately cut header for a parser test, are not ifstac's output).
This test runs last."""
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent.parent / "cases"


def _kind(path: Path) -> str | None:
    try:
        with open(path, errors="replace") as f:
            head = f.read(4096)
    except OSError:
        return None
    body = re.sub(r"/\*.*?\*/", "", head, flags=re.S).lstrip()
    if re.match(r"library\s*\(", body) and re.search(r'^\s*comment\s*:\s*"Ifstac', body, re.M):
        return "lib"
    if head.lstrip().startswith("(DELAYFILE") and '(VENDOR "ifstac")' in head:
        return "sdf"
    if head.lstrip().startswith("*SPEF") and re.search(r'^\*VENDOR "ifstac"', head, re.M | re.I):
        return "spef"
    return None


def written(root: Path) -> dict[str, list[Path]]:
    out = {"lib": [], "sdf": [], "spef": []}
    for p in sorted(root.rglob("*")):
        if p.is_file() and p.suffix in (".lib", ".sdf", ".spef") and "runs" not in p.parts:
            k = _kind(p)
            if k:
                out[k].append(p)
    return out


def _design(path: Path, kind: str) -> str:
    text = path.read_text(errors="replace")
    m = re.search(r'\(DESIGN\s+"([^"]+)"\)', text) if kind == "sdf" else re.search(r'^\*DESIGN\s+"([^"]+)"', text, re.M)
    assert m, f"{path}: no design name"
    return m.group(1)


def _sta(script: str, where: Path) -> str:
    tcl = where / "read_all.tcl"
    tcl.write_text(script)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True, timeout=600)
    return r.stdout + r.stderr + ("" if r.returncode == 0 else f"\nError: sta exited {r.returncode}")


@pytest.mark.last
def test_opensta_reads_every_file_written(tmp_path_factory, emitted, tmp_path):
    files = written(tmp_path_factory.getbasetemp())
    assert emitted in files["lib"] and files["sdf"], files        # the run did write files: not vacuous
    bad = []
    for lib in files["lib"]:
        out = _sta(f"read_liberty {lib}\n", tmp_path)
        bad += [f"{lib}: {l}" for l in out.splitlines() if re.match(r"(Warning|Error)", l)]
    for kind in ("sdf", "spef"):
        for f in files[kind]:
            design = _design(f, kind)
            libs = [l for l in files["lib"] if l.parent == f.parent and "fault" not in l.name] or [emitted]
            net = CASES / f"{design}.v"
            assert net.is_file(), f"{f}: design {design} has no netlist in tests/cases"
            reader = f"read_sdf {f}" if kind == "sdf" else f"read_spef {f}"
            out = _sta(f"read_liberty {libs[0]}\nread_verilog {net}\nlink_design {design}\n{reader}\n", tmp_path)
            bad += [f"{f}: {l}" for l in out.splitlines() if re.match(r"(Warning|Error)", l)]
    assert not bad, "\n".join(bad[:20])
