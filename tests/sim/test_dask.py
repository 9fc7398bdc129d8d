"""`--executor dask`: ngspice on dask.distributed workers (a LocalCluster of 2) gives the local
pool's results byte for byte, for `worst` (its first four states, to keep CI short) and `build`
of one cell."""
import json

from ifstac.csm.build import build_cells
from ifstac.sim import Runner
from ifstac.worst import run_worst

CELL = "sg13g2_dllrq_1"


def test_dask_matches_local_pool(kit, typ, runner, build_dir, tmp_path):
    (local_model,) = build_cells(kit, typ, [CELL], runner, build_dir)
    local_worst = run_worst(kit, typ, CELL, runner, limit_states=4).to_dict()
    far = Runner(kit, tmp_path, jobs=2, progress=False, executor="dask")
    try:
        (dask_model,) = build_cells(kit, typ, [CELL], far, tmp_path)
        dask_worst = run_worst(kit, typ, CELL, far, limit_states=4).to_dict()
        assert far.runs > 50                                            # they really ran there
        assert far.client().scheduler_info()["workers"]                # on dask workers
    finally:
        far.close()
    # the model files differ only in the build folder named in their deck paths
    a = local_model.read_text().replace(str(build_dir), "BUILD")
    b = dask_model.read_text().replace(str(tmp_path), "BUILD")
    assert a == b
    sa = json.dumps(local_worst, sort_keys=True).replace(str(build_dir), "BUILD")
    sb = json.dumps(dask_worst, sort_keys=True).replace(str(tmp_path), "BUILD")
    assert sa == sb
    # and the run folders hold the same files, byte for byte, for a sample deck
    runs = sorted((tmp_path / "runs").iterdir())
    assert runs
    for d in runs[:5]:
        twin = build_dir / "runs" / d.name
        for f in ("deck.sp", "result.json"):
            assert (d / f).read_bytes() == (twin / f).read_bytes(), (d, f)
