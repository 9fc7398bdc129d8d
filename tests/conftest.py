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
DEFAULT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1", "sg13g2_dfrbp_1"]   # test_default_emit's
PIPE4 = Path(__file__).resolve().parent / "cases" / "pipe4.v"


# --- commands started at the first test ----------------------------------------------------
# The suite runs one test at a time, and many tests leave most cores idle (a search stepping in
# rounds, a Python fit, a planted-fault copy).  The heaviest commands, which read nothing but
# the session's build folder, start at the first test, each in a process of its own, when a
# selected test needs the fixture that reads them; that fixture waits for its command.  A deck
# two processes ask for at once runs once (ifstac.sim.folder_lock).  Each process runs as many
# ngspice at once as there are cores (the default), so that whichever is left running alone
# uses the whole machine; while all run, a deck takes up to about four times as long as alone,
# far inside a deck's time limit (ifstac.sim.DEFAULT_TIMEOUT, 300 s; a deck takes seconds).
def left_at_typ(kit) -> list[str]:
    """The sample's cells that UNMET.md's left-out table keeps out of the typ library."""
    from ifstac.leftout import left_out, read_table
    left = left_out(read_table(kit=kit), kit.corner("typ"), "schematic")
    return [c for c in CELLS.split(",") if c in left]


EARLY = {
    # fixture: (kit, its own --out folder) -> the command's arguments (its --build is added)
    "emitted": lambda kit, out: ["emit", "--lib", "--sdf", "--netlist", str(PIPE4), "--grid", "small", "--checks",
                                 "spice", "--cells", CELLS, "--out", str(out)],
    "lib_1p65": lambda kit, out: ["emit", "--lib", "--corner", "fast_1p65V", "--grid", "small", "--checks", "spice",
                                  "--cells", CELLS, "--out", str(out)],
    "default_lib": lambda kit, out: ["emit", "--lib", "--cells", ",".join(DEFAULT_CELLS), "--out", str(out)],
    # the left-out cells' typ models, which left_typ writes tables from
    "left_typ": lambda kit, out: ["build", "--cells", ",".join(left_at_typ(kit))],
}


@pytest.fixture(scope="session", autouse=True)
def early(request, kit, build_dir, tmp_path_factory):
    """fixture name -> (its command, started, its own folder), for the EARLY fixtures that a
    selected test needs; what is still running at the end is stopped."""
    need = set().union(*(set(getattr(it, "fixturenames", ())) for it in request.session.items))
    started = {}
    for name, args in EARLY.items():
        if name in need:
            out = tmp_path_factory.mktemp(name)
            started[name] = (Started([*args(kit, out), "--build", str(build_dir)]), out)
    yield started
    for run, _ in started.values():
        run.stop()


def early_result(early, name: str):
    """The finished process of EARLY command `name` and its --out folder; the command must have
    exited 0."""
    run, out = early[name]
    return run.ok(), out


@pytest.fixture(scope="session")
def emitted(early):
    """`ifstac emit --lib --sdf` on the path cells and pipe4.v, small check/power grid, checks by
    transistor bisection (at one index point that is cheaper than building the check models,
    which tests/sim/test_csm_checks.py covers)."""
    r, out = early_result(early, "emitted")
    (out / "emit.stdout").write_text(r.stdout)      # what it printed (the left-out cells among it)
    return out / "ifstac_typ.lib"


@pytest.fixture(scope="session")
def lib_1p65(early):
    """`ifstac emit --lib` of the sample at fast_1p65V, the second shipped corner CI runs (the one
    where the table leaves out the most: five cells), started at the first test (EARLY)."""
    r, out = early_result(early, "lib_1p65")
    return out / "ifstac_fast_1p65V.lib", r.stdout


SHIPPED_CORNERS = ["typ", "slow", "fast", "typ_1p50V", "slow_1p35V", "fast_1p65V"]


@pytest.fixture(scope="session")
def corner_libs(build_dir, tmp_path_factory):
    """corner -> the library `ifstac emit --lib --cells sg13g2_buf_1 --grid small --corner C`
    writes at each shipped corner; the six run at once (one corner's decks and model file each;
    the cache is shared by content)."""
    out = tmp_path_factory.mktemp("corner_libs")
    runs = {c: Started(["emit", "--lib", "--cells", "sg13g2_buf_1", "--grid", "small", "--corner", c,
                        "--out", str(out), "--build", str(build_dir)], timeout=1800) for c in SHIPPED_CORNERS}
    for run in runs.values():
        run.ok()
    return {c: out / f"ifstac_{c}.lib" for c in SHIPPED_CORNERS}


@pytest.fixture(scope="session")
def left_typ(kit, typ, runner, build_dir, early):
    """The typ tables of the sample's cells that UNMET.md's left-out table keeps out of the
    written library, as `emit` would write them (ifstac.emit_cmd.left_out_tables, in
    BUILD/leftout): not a library; what the gates and the tests of those cells' timing groups
    read.  Their models are built by `ifstac build`, started at the first test (EARLY)."""
    from ifstac.emit_cmd import left_out_tables
    from ifstac.views import SCHEMATIC
    early_result(early, "left_typ")
    path, _ = left_out_tables(kit, typ, left_at_typ(kit), runner, build_dir, SCHEMATIC)
    return path


@pytest.fixture(scope="session")
def typ_groups(emitted, left_typ):
    """cell -> the file that holds the cell's typ timing groups: the written library, or while the
    left-out table keeps the cell out at typ, the left-out tables (its groups are written by
    the same code either way)."""
    from ifstac.liberty.reader import read_liberty
    libs = [(f, read_liberty(f)) for f in (emitted, left_typ)]

    def find(cell: str):
        for f, lib in libs:
            if lib.find_group("cell", cell) is not None:
                return f
        raise AssertionError(f"{cell} is in neither the written library nor the left-out tables")
    return find


@pytest.fixture(scope="session")
def mux_lib(typ_groups):
    """The file that holds sg13g2_mux2_1's typ timing groups (typ_groups)."""
    return typ_groups("sg13g2_mux2_1")


def pytest_collection_modifyitems(session, config, items):
    """Tests marked `last` run after all others (they look at what the others wrote)."""
    items.sort(key=lambda it: it.get_closest_marker("last") is not None)


# --- planted faults: patches applied to a copy of the package ------------------------------
REPO = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).resolve().parent / "faults"


def patched_copy(name: str, dest: Path) -> Path:
    """A copy of the package with tests/faults/<name>.patch applied (a deliberate test bug,
    never a switch of the product): the folder to put first on PYTHONPATH.  A patch that does
    not apply, or whose first line does not say what it is, fails the test that asked for it."""
    import shutil
    import subprocess
    patch = FAULTS / f"{name}.patch"
    first = patch.read_text().splitlines()[0]
    assert first.startswith("# Deliberate test bug"), f"{patch}: its first line must say it is a deliberate test bug"
    assert "b/ifstac/sim.py" not in patch.read_text(), f"{patch}: a patch of the run cache's writer may not share runs"
    dest.mkdir(parents=True, exist_ok=True)
    shutil.copytree(REPO / "ifstac", dest / "ifstac", ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    shutil.copy2(REPO / "UNMET.md", dest / "UNMET.md")              # the left-out table emit reads
    shutil.copytree(REPO / "tests" / "cases", dest / "tests" / "cases")  # the counters emit maps
    r = subprocess.run(["patch", "-p1", "--forward", "--batch", "--no-backup-if-mismatch", "-d", str(dest),
                        "-i", str(patch)], capture_output=True, text=True)
    assert r.returncode == 0, f"{patch} does not apply: {r.stdout}{r.stderr}"
    assert not list(dest.rglob("*.rej")) and not list(dest.rglob("*.orig")), f"{patch}: applied with rejects"
    return dest


class Started:
    """`python -m ifstac.cli ARGS` (or with `code`, `python -c CODE ARGS`) started now in a process
    of its own (with the copy of the package at `root` imported instead of the installed one,
    when given); `result()` waits for it and gives the finished process; `cwd`: the folder it
    runs in (default the copy's)."""

    def __init__(self, args: list[str], timeout: float = 3000, root: Path | None = None, cwd: Path | None = None,
                 code: str | None = None):
        import subprocess
        import sys
        env = dict(os.environ)
        if root is not None:
            env["PYTHONPATH"] = str(root)
            who = subprocess.run([sys.executable, "-c", "import ifstac; print(ifstac.__file__)"], env=env,
                                 cwd=root, capture_output=True, text=True)
            assert who.stdout.strip().startswith(str(root)), f"the copy is not what runs: {who.stdout}{who.stderr}"
        self.args = [sys.executable, *(["-c", code] if code else ["-m", "ifstac.cli"]), *args]
        self.timeout = timeout
        self.proc = subprocess.Popen(self.args, env=env, cwd=cwd or root, stdout=subprocess.PIPE,
                                     stderr=subprocess.PIPE, text=True)
        self._done = None

    def result(self):
        import subprocess
        if self._done is None:
            try:
                out, err = self.proc.communicate(timeout=self.timeout)
            except subprocess.TimeoutExpired:
                self.stop()
                raise
            self._done = subprocess.CompletedProcess(self.args, self.proc.returncode, out, err)
        return self._done

    def ok(self):
        """result(), which must have exited 0 (else an AssertionError naming the command)."""
        r = self.result()
        assert r.returncode == 0, f"{' '.join(self.args)}: {r.stderr}"
        return r

    def stop(self) -> None:
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.communicate()


class CopyRun(Started):
    """A planted-fault copy's command (a module starts all its faults' copies together, so that
    they run side by side)."""

    def __init__(self, root: Path, args: list[str], timeout: float = 3000):
        super().__init__(args, timeout, root)


def run_copy(root: Path, args: list[str], timeout: float = 3000):
    """`python -m ifstac.cli ARGS` with the copy at `root` imported instead of the installed package."""
    return CopyRun(root, args, timeout).result()


def copy_build(build: Path, dest: Path, models: bool) -> Path:
    """A build folder for a patched copy: the session's ngspice runs shared (content-addressed:
    a deck the patch changes runs under a key of its own; no patch here touches ifstac/sim.py,
    which writes the cached results), its model files copied when `models` (the patch leaves
    model building alone) or else built afresh, so that nothing the copy writes reaches the
    session's own build folder but run results."""
    import shutil
    dest.mkdir(parents=True, exist_ok=True)
    (build / "runs").mkdir(parents=True, exist_ok=True)
    (dest / "runs").symlink_to(build / "runs", target_is_directory=True)
    if models and (build / "models").is_dir():
        shutil.copytree(build / "models", dest / "models")
    return dest


def not_ifstacs(text: str) -> str:
    """A library a test edited is the test's, not ifstac's output: its comment says so, and the
    session's check that OpenSTA reads every file ifstac wrote (test_written_files.py, by that
    comment) passes it by (a values line cut short is meant to draw OpenSTA's warning)."""
    import re
    out = re.sub(r'comment : "Ifstac', 'comment : "A test\'s edited copy of an Ifstac', text, count=1)
    assert out != text and 'comment : "Ifstac' not in out
    return out


def validate_points(csv: Path) -> list:
    """The cases of an `ifstac validate --csv` file as ifstac.validate.Point (a CSM value left
    empty: the model made no output edge)."""
    import csv as _csv
    from ifstac.validate import Point
    with open(csv) as f:
        rows = list(_csv.DictReader(f))
    opt = lambda x: None if x == "" else float(x)
    return [Point(r["cell"], r["arc"], r["family"], r["wave"], r["load"], float(r["spice_delay"]),
                  float(r["spice_slew"]), opt(r["csm_delay"]), opt(r["csm_slew"]), r["state"], r["history"])
            for r in rows]


def validate_copy(name: str, tmp_path: Path, build: Path, cell: str, models: bool, *extra: str):
    """`ifstac validate --cells CELL --per-family 1 --loads 1` run by a copy with tests/faults/NAME.patch
    applied, in a build folder of its own (copy_build): (the finished process, its cases, its
    build folder)."""
    return start_validate_copy(name, tmp_path, build, cell, models, *extra)()


def start_validate_copy(name: str, tmp_path: Path, build: Path, cell: str, models: bool, *extra: str):
    """validate_copy started now: a call that waits for it and gives (the finished process, its
    cases, its build folder)."""
    root = patched_copy(name, tmp_path / "copy")
    b = copy_build(build, tmp_path / "build", models=models)
    csv = tmp_path / "cases.csv"
    run = CopyRun(root, ["validate", "--cells", cell, "--per-family", "1", "--loads", "1",
                         "--csv", str(csv), "--build", str(b), *extra])

    def finish():
        r = run.result()
        assert csv.is_file(), r.stderr
        return r, validate_points(csv), b
    return finish


def own_and_settled(pts):
    """`validate`'s points split by the related pin's history: (the model's own walk, settled).
    Each settled point has its own-walk twin (the same cell, arc, state, waveform and load) and
    the same CSM answer: one more reference for one model answer."""
    own = [p for p in pts if not p.history]
    settled = [p for p in pts if p.history]
    assert all(p.history == "settled" for p in settled), {p.history for p in settled}
    twin = {(p.cell, p.arc, p.state, p.wave, p.load): p for p in own}
    for p in settled:
        o = twin.get((p.cell, p.arc, p.state, p.wave, p.load))
        assert o is not None and (o.csm_delay, o.csm_slew) == (p.csm_delay, p.csm_slew), p
    return own, settled


def pin_moving_arcs(kit, corner, cell: str) -> set[str]:
    """The arcs of the cell whose model walks into the state through the related pin's own edge
    (ifstac.csm.direct.moves_pin): those `validate` runs settled too."""
    from ifstac.csm.arcs import find_arcs
    from ifstac.csm.direct import moves_pin
    from ifstac.worst import open_bench
    bench = open_bench(kit, corner, cell)
    states, parent = bench.explore()
    return {a.name for a in find_arcs(bench, states) if moves_pin(bench, parent, a)}
