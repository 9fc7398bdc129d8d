import os
from pathlib import Path

import pytest

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def pytest_sessionstart(session):
    """No kit, ngspice, sta, yosys or iverilog: stop before any test, with one line (a green
    run with no test would be worse than a red one)."""
    from ifstac.errors import KitError
    from ifstac.preflight import preflight
    try:
        preflight()
    except KitError as e:
        pytest.exit(f"ifstac preflight: {e}", returncode=1)


@pytest.fixture(scope="session")
def kit():
    from ifstac.kit import Kit
    return Kit(str(KIT_ROOT.parent), "ihp-sg13g2")


@pytest.fixture(scope="session")
def typ(kit):
    return kit.corner("typ")


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    # one build folder for the session: the cache is shared between sim tests
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def runner(kit, build_dir):
    from ifstac.sim import Runner
    return Runner(kit, build_dir, progress=False)


# The landing check's sample: one cell of every kind claimed, all built, emitted and checked
# against direct ngspice on every run (tests/sim/test_kinds.py).
SEQUENTIAL = ["sg13g2_dfrbp_1",      # flop with Q and Q_N
              "sg13g2_dfrbpq_2",     # Q-only flop
              "sg13g2_sdfrbp_2",     # scan flop
              "sg13g2_sdfbbp_1",     # scan flop with set and reset
              "sg13g2_dllrq_1",      # latch
              "sg13g2_slgcp_1"]      # clock gate
COMBINATIONAL = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_mux2_1"]
CELLS = ",".join(SEQUENTIAL + COMBINATIONAL)
PIPE4 = Path(__file__).resolve().parent / "cases" / "pipe4.v"


@pytest.fixture(scope="session")
def emitted(build_dir, tmp_path_factory, kit):
    """`ifstac emit --lib --sdf` on the path cells and pipe4.v, small check/power grid, checks by
    transistor bisection (at one index point that is cheaper than building the check models,
    which tests/sim/test_csm_checks.py covers)."""
    import subprocess
    import sys
    out = tmp_path_factory.mktemp("lib")
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--sdf", "--netlist", str(PIPE4),
                        "--grid", "small", "--checks", "spice", "--cells", CELLS, "--out", str(out), "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=3000)
    assert r.returncode == 0, r.stderr
    (out / "emit.stdout").write_text(r.stdout)      # what it printed (the left-out cells among it)
    return out / "ifstac_typ.lib"


@pytest.fixture(scope="session")
def left_typ(kit, typ, runner, build_dir):
    """The typ tables of the sample's cells that UNMET.md's left-out table keeps out of the
    written library, as `emit` would write them (ifstac.emit_cmd.left_out_tables, in
    BUILD/leftout): not a library; what the gates and the tests of those cells' timing groups
    read."""
    from ifstac.emit_cmd import left_out_tables
    from ifstac.leftout import left_out, read_table
    from ifstac.views import SCHEMATIC
    left = [c for c in CELLS.split(",") if c in left_out(read_table(kit=kit), typ, "schematic")]
    path, _ = left_out_tables(kit, typ, left, runner, build_dir, SCHEMATIC)
    return path


@pytest.fixture(scope="session")
def mux_lib(emitted, left_typ):
    """The file that holds sg13g2_mux2_1's typ timing groups: the written library, or while the
    left-out table keeps the cell out at typ, the left-out tables (its groups are written by
    the same code either way)."""
    from ifstac.liberty.reader import read_liberty
    for f in (emitted, left_typ):
        if read_liberty(f).find_group("cell", "sg13g2_mux2_1") is not None:
            return f
    raise AssertionError("sg13g2_mux2_1 is in neither the written library nor the left-out tables")


def pytest_collection_modifyitems(session, config, items):
    """Tests marked `last` run after all others (they look at what the others wrote)."""
    items.sort(key=lambda it: it.get_closest_marker("last") is not None)
