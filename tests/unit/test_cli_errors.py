"""Bad input: one clear line on stderr and a non-zero exit."""
import os
import subprocess
import sys

import pytest

PIPE4 = os.path.join(os.path.dirname(__file__), os.pardir, "cases", "pipe4.v")


def run(args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "ifstac.cli"] + args, capture_output=True, text=True, env=e,
                          timeout=120)


@pytest.mark.parametrize("args,env,needle", [
    (["worst", "--cell", "sg13g2_nosuch"], None, "unknown cell"),
    (["worst", "--cell", "sg13g2_dfrbp_1", "--corner", "tt"], None, "unknown corner"),
    (["worst", "--cell", "sg13g2_dfrbp_1", "--frobnicate"], None, "unrecognized arguments"),
    (["worst", "--cell", "sg13g2_dfrbp_1", "--load", "5q"], None, "--load"),
    (["worst", "--cell", "sg13g2_dfrbp_1", "--jobs", "0"], None, "--jobs"),
    (["worst", "--cell", "sg13g2_inv_1"], None, "not sequential"),
    (["worst", "--cell", "sg13g2_dfrbp_1"], {"PDK_ROOT": "/nonexistent"}, "kit not found"),
    (["worst", "--cell", "sg13g2_dfrbp_1"], {"PATH": os.path.dirname(sys.executable)}, "ngspice not found"),
    (["frob"], None, "invalid choice"),
    (["build", "--cells", "sg13g2_nosuch"], None, "unknown cell"),
    (["build", "--cells", ","], None, "--cells"),
    (["show", "--cell", "sg13g2_nosuch", "--build", "/nonexistent/build"], None, "no model"),
    (["calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK", "--slew", "80p"], None, "--arc"),
    (["calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q", "--slew", "80p", "--load", "x:1"], None, "--load"),
    (["calc", "--cell", "sg13g2_dfrbp_1", "--arc", "CLK:Q"], None, "required"),
    (["validate", "--fault", "miller-x1000"], None, "unrecognized arguments: --fault"),
    (["build", "--cells", "sg13g2_dfrbp_1", "--view", "layout"], None, "invalid choice"),
    (["emit", "--lib", "--fault", "unit-x1000"], None, "unrecognized arguments: --fault"),
    (["build", "--cells", "sg13g2_nosuch", "--view", "extracted"], None, "unknown cell"),
    (["path", PIPE4, "--spef", "w.spef"], None, "--spef"),
    (["path", PIPE4, "--wire", "pi:1f,0,2f"], None, "--load"),
])
def test_bad_input_one_line(args, env, needle, kit):
    out = run(args, env)
    assert out.returncode != 0
    lines = out.stderr.strip().splitlines()
    assert len(lines) == 1, out.stderr
    assert needle in lines[0]


def test_an_output_file_in_a_missing_folder_is_one_line(tmp_path):
    """Every command's --csv, --report and --json go through write_atomic: a folder that does not
    exist is an error naming the file, not a traceback, and no temporary file is left."""
    from ifstac.errors import InputError
    from ifstac.fileio import write_atomic
    target = tmp_path / "nosuch" / "cases.csv"
    with pytest.raises(InputError, match=r"nosuch/cases\.csv: cannot write it"):
        write_atomic(target, "a,b\n")
    assert not (tmp_path / "nosuch").exists()
    ok = tmp_path / "cases.csv"
    write_atomic(ok, "a,b\n")
    assert ok.read_text() == "a,b\n" and not list(tmp_path.glob("*.tmp"))
    d = tmp_path / "adir"
    d.mkdir()
    with pytest.raises(InputError, match="adir: cannot write it"):
        write_atomic(d, "x")                   # a folder in the file's place
    assert not list(tmp_path.glob("*.tmp"))
