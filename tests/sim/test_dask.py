"""`--executor dask`: ngspice on dask.distributed workers (a LocalCluster of 2) gives the local
pool's results byte for byte, for `worst` (its first four states) and `build` of one cell (its
D arcs: state runs, chain and output tables, training runs, receivers; the rest of the cell
only repeats the same kinds of deck, so CI keeps it short)."""
import json

from ifstac.csm.build import build_cells
from ifstac.csm.model import load
from ifstac.sim import Runner
from ifstac.worst import run_worst

CELL = "sg13g2_dllrq_1"


def on_d(arc) -> bool:
    return arc.pin == "D"


def test_dask_matches_local_pool(kit, typ, runner, build_dir, emitted, tmp_path):
    """The local side runs in the session's build folder, whose cache the `emitted` fixture has
    filled with the cell's decks; the dask side in an empty one."""
    local_dir, far_dir = build_dir, tmp_path
    (local_model,) = build_cells(kit, typ, [CELL], runner, local_dir, arc_filter=on_d)
    local_worst = run_worst(kit, typ, CELL, runner, limit_states=4).to_dict()
    far = Runner(kit, far_dir, jobs=2, progress=False, executor="dask")
    try:
        (dask_model,) = build_cells(kit, typ, [CELL], far, far_dir, arc_filter=on_d)
        dask_worst = run_worst(kit, typ, CELL, far, limit_states=4).to_dict()
        assert far.runs > 50                                            # they really ran there
        assert far.client().scheduler_info()["workers"]                # on dask workers
    finally:
        far.close()
    # the model files differ only in the build folder named in their deck paths
    assert [f"{a.pin}:{a.output}:{a.edge}" for a in load(dask_model).arcs] == ["D:Q:rise", "D:Q:fall"]
    assert local_model.name.startswith(f"{CELL}@arcs-")           # not the cell's model file
    a = local_model.read_text().replace(str(local_dir), "BUILD")
    b = dask_model.read_text().replace(str(far_dir), "BUILD")
    assert a == b
    sa = json.dumps(local_worst, sort_keys=True).replace(str(local_dir), "BUILD")
    sb = json.dumps(dask_worst, sort_keys=True).replace(str(far_dir), "BUILD")
    assert sa == sb
    # and the run folders hold the same files, byte for byte, for every deck
    runs = sorted(d for d in (far_dir / "runs").iterdir() if d.is_dir())
    assert len(runs) == far.runs
    # beside each run folder its lock file (ifstac.sim.folder_lock), and nothing else
    assert sorted(f.name for f in (far_dir / "runs").iterdir() if not f.is_dir()) == [d.name + ".lock" for d in runs]
    for d in runs:
        twin = local_dir / "runs" / d.name
        for f in ("deck.sp", "result.json"):
            assert (d / f).read_bytes() == (twin / f).read_bytes(), (d, f)
