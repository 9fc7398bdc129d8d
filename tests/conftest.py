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
