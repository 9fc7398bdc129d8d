"""The planted faults are patches kept with the tests (tests/faults), each applied by a named
test to a copy of the package: every patch says so in its first line, names the test that
plants it, that test names the patch, and the patch applies to today's package."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_twenty_two_patches():
    assert len(PATCHES) == 22


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_each_patch_is_planted_by_its_test_and_applies(patch, tmp_path):
    text = patch.read_text()
    head = text.splitlines()[0]
    assert head.startswith("# Deliberate test bug, planted by tests/sim/")
    tests = re.findall(r"tests/sim/\w+\.py", text.split("\n---", 1)[0])
    assert tests and all((ROOT / t).is_file() for t in tests)
    assert any(f'"{patch.stem}"' in (ROOT / t).read_text() for t in tests), f"no test of {tests} plants {patch.stem}"
    assert "b/ifstac/" in text and "b/ifstac/sim.py" not in text
    shutil.copytree(ROOT / "ifstac", tmp_path / "ifstac", ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-d", str(tmp_path), "-i", str(patch)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
