"""scripts/release refuses to tag while UNMET.md holds a row, and tags when it holds none."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
HEAD = "# Figures not yet met\n\n| issue | figure | bar | measured now | command |\n|---|---|---|---|---|\n"
LEFT = ("\n## Left out of the written libraries\n\n| cell | arc | corner | view | figure | bar | measured | command |\n"
        "|---|---|---|---|---|---|---|---|\n")
ROW = "| sg13g2_dllrq_1 | RESET_B:Q:fall | fast | schematic | validate | 5% | 5.02% | `ifstac validate --corner fast` |\n"


def _repo(tmp_path, unmet):
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts" / "release", tmp_path / "scripts" / "release")
    (tmp_path / "UNMET.md").write_text(unmet)
    for cmd in (["git", "init", "-q"], ["git", "add", "-A"],
                ["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x"]):
        subprocess.run(cmd, cwd=tmp_path, check=True)
    return subprocess.run(["bash", "scripts/release", "9.9.9"], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t",
                               "GIT_COMMITTER_NAME": "t", "GIT_COMMITTER_EMAIL": "t@t", "HOME": str(tmp_path)})


def test_release_refused_with_a_row(tmp_path):
    r = _repo(tmp_path, HEAD + "| 1 | x | 1% | 2% | `cmd` |\n")
    assert r.returncode == 1 and "1 row" in r.stderr
    tags = subprocess.run(["git", "tag"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert tags.strip() == ""


@pytest.mark.parametrize("unmet", [HEAD + LEFT + ROW, HEAD + "| 1 | x | 1% | 2% | `cmd` |\n" + LEFT])
def test_release_refused_with_a_row_in_either_table(tmp_path, unmet):
    r = _repo(tmp_path, unmet)
    assert r.returncode == 1 and "1 row" in r.stderr, r.stderr


def test_release_tags_when_empty(tmp_path):
    r = _repo(tmp_path, HEAD + LEFT)
    assert r.returncode == 0, r.stderr
    tags = subprocess.run(["git", "tag"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert tags.strip() == "v9.9.9"


def test_repository_list_is_printed_by_ci():
    text = (ROOT / ".ci" / "run").read_text()
    assert "cat UNMET.md" in text.splitlines()[-2] and (ROOT / "UNMET.md").is_file()
