import os
from pathlib import Path

import pytest

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(scope="session")
def kit():
    from ifstac.kit import Kit
    if not KIT_ROOT.is_dir():
        pytest.skip("the IHP SG13G2 kit is not installed")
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


CELLS = "sg13g2_dfrbp_1,sg13g2_inv_1,sg13g2_buf_1,sg13g2_nand2_1,sg13g2_mux2_1"
PIPE4 = Path(__file__).resolve().parent / "cases" / "pipe4.v"


@pytest.fixture(scope="session")
def emitted(build_dir, tmp_path_factory, kit):
    """`ifstac emit --lib --sdf` on the path cells and pipe4.v, small check/power grid."""
    import subprocess
    import sys
    out = tmp_path_factory.mktemp("lib")
    r = subprocess.run([sys.executable, "-m", "ifstac.cli", "emit", "--lib", "--sdf", "--netlist", str(PIPE4),
                        "--grid", "small", "--cells", CELLS, "--out", str(out), "--build", str(build_dir)],
                       capture_output=True, text=True, timeout=3000)
    assert r.returncode == 0, r.stderr
    return out / "ifstac_typ.lib"
