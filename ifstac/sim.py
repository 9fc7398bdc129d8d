"""The ngspice batch runner: a folder per deck, a content-addressed cache, a pool.

Each deck is written to ``<build>/runs/<name>-<hash>/deck.sp`` beside a copy of
the kit's ``.spiceinit`` (and hard links to the files the deck reads, e.g. a
played-back CSM's table files) and run as ``ngspice -b deck.sp`` (argument
list, no shell, one OpenMP thread: the deck carries ``.options
num_threads=1``).  The hash covers the deck text, the kit files and linked
files it reads and the ngspice version, so
an unchanged deck is never run twice.  A finished run leaves ``result.json``
(written to a temporary file, then renamed); its presence is the cache hit.
Processes may share a build folder (two commands at once, or a test's copy of
the package beside the session): a deck is run and judged under an exclusive
``flock`` of ``<folder>.lock``, and the cache is read again once it is held, so
a deck two processes ask for at once runs once.

A run that exits non-zero, times out, prints one of ngspice's failure lines or
misses a requested measurement raises SimulationError naming the deck.
"""
from __future__ import annotations

import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .errors import SimulationError, MeasureError

DEFAULT_TIMEOUT = 300.0


def cores() -> int:
    """The cores this process may use (its affinity), not all the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


@dataclass
class Deck:
    name: str                 # what it simulates, e.g. 'sg13g2_dfrbp_1_typ_A3_to_B5'
    text: str                 # the rendered deck
    measures: list[str] = field(default_factory=list)   # .measure names that must be present
    wave: str | None = None   # wrdata file name the deck writes, if any
    files: dict = field(default_factory=dict)   # {path in the run folder: source Path} the deck reads
    weight: float = 1.0       # expected cost relative to a plain transient: the pool starts heavy decks first
                              # (a 30 s table deck started last leaves the other cores idle); not in the hash


@dataclass
class Result:
    deck: Path                # the deck file
    measures: dict[str, float]
    prints: dict[str, float]
    wave: Path | None
    cached: bool = False


# ngspice prints these on a failed analysis (batch mode, -b):
#   "Error: ..."                                 parse and run-time errors
#   "doAnalyses: TRAN:  Timestep too small; ..." transient step collapse
#   "run simulation(s) aborted"                  any aborted analysis
#   "Warning: ... singular matrix" / "source stepping failed" (gmin stepping failures that
#   source stepping then recovers are only warnings and are not matched)
_FAIL = re.compile(r"(^Error\b.*|Timestep too small.*|simulation\(s\) aborted.*|"
                   r"iteration limit reached.*|singular matrix.*|"
                   r"source stepping failed.*|no convergence.*|"
                   r"no simulations run.*|Could not find library.*|couldn't be loaded.*)", re.I | re.M)
# Benign lines that contain 'Error' but are not failures.
_BENIGN = re.compile(r"^Error: no such vector\s+$", re.M)
# .measure results:   "tq                  =   2.22034e-09" (optionally "... from= ... to= ...")
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.M)
# a failed .measure:  "Error: measure  tmid  when(WHEN) : out of interval"
#                     " .measure tran tmid when v(out)=2.0 rise=1 failed!"
_MEAS_FAIL = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.M | re.I)
_MEAS_ERR = re.compile(r"^Error: measure\s.*$", re.M)
# print after op:      "v(q) = 1.200000e+00" or "i(vdut) = -4.7e-10"
_PRINT = re.compile(r"^\s*([vi]\([^)]+\)|[\w#.]+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", re.M)


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30).stdout
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else out.strip()[:40]


@lru_cache(maxsize=16)
def _file_hash(path: str) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@lru_cache(maxsize=4096)
def _content_hash(path: str, mtime_ns: int, size: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _link(src: Path, dst: Path) -> None:
    """A deck's input file in its run folder: a hard link (no copy of large tables), a copy across filesystems."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    try:
        os.link(src, dst)
    except OSError:
        shutil.copyfile(src, dst)


def execute(text: str, spiceinit: bytes, env: dict, timeout: float,
            folder: str | None = None, inputs: dict[str, bytes] | None = None) -> tuple[int | None, dict[str, bytes]]:
    """Run one deck with ngspice; return (exit code, or None on a timeout; the files it wrote).

    With `folder` (a local run) the deck runs there and the files stay in place ({} is
    returned).  Without (a dask worker, which must see the kit at the same path) it runs in
    a temporary folder and the files it wrote (ngspice.log, wrdata output) are returned by
    name, for the client to put in the run's folder."""
    def ngspice(d: Path) -> int | None:
        try:
            with open(d / "ngspice.log", "w") as fh:
                return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=fh, stderr=subprocess.STDOUT,
                                      env=env, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            return None

    if folder is not None:
        return ngspice(Path(folder)), {}
    import tempfile
    with tempfile.TemporaryDirectory(prefix="ifstac-run-") as tmp:
        d = Path(tmp)
        (d / "deck.sp").write_text(text)
        (d / ".spiceinit").write_bytes(spiceinit)
        for rel, data in (inputs or {}).items():          # files the deck reads (Deck.files)
            (d / rel).parent.mkdir(parents=True, exist_ok=True)
            (d / rel).write_bytes(data)
        rc = ngspice(d)
        return rc, {p.name: p.read_bytes() for p in sorted(d.iterdir())
                    if p.is_file() and p.name not in ("deck.sp", ".spiceinit")}


@contextlib.contextmanager
def folder_lock(d: Path):
    """An exclusive lock on the run folder `d` across processes (fcntl.flock of the file
    ``<d>.lock`` beside it, which stays: removing it would race with a process that opened it)."""
    d.parent.mkdir(parents=True, exist_ok=True)
    with open(d.with_name(d.name + ".lock"), "a") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


class Runner:
    """Runs decks in a pool of ngspice processes, with a cache under ``build``.

    One runner may be used from several threads at once (independent searches that each step in
    rounds, run side by side so that together they keep the pool busy): at most ``jobs`` ngspice
    processes run at any time, whoever asked for them, and a deck asked for by two threads at
    once runs once (the second waits for the first's result)."""

    def __init__(self, kit, build: Path, jobs: int | None = None, timeout: float = DEFAULT_TIMEOUT,
                 progress: bool | None = None, executor: str = "local", scheduler: str | None = None):
        """executor: "local" (a pool of ngspice processes here) or "dask" (dask.distributed
        workers at `scheduler`, or a LocalCluster of `jobs` workers when it is None)."""
        if executor not in ("local", "dask"):
            raise ValueError(f"executor {executor!r}: expected local or dask")
        self.executor = executor
        self.scheduler = scheduler
        self._client = None
        self.kit = kit
        self.build = Path(build)
        self.jobs = jobs or cores()
        self.timeout = timeout
        self.progress = sys.stderr.isatty() if progress is None else progress
        self.runs = 0          # ngspice processes started (cache misses)
        self.hits = 0
        self._slots = threading.BoundedSemaphore(self.jobs)    # ngspice processes at once
        self._lock = threading.RLock()                          # counters, in-flight decks, client
        self._inflight: dict[Path, threading.Event] = {}

    def key(self, deck: Deck) -> str:
        h = hashlib.sha256()
        h.update(deck.text.encode())
        for p in (self.kit.spiceinit, self.kit.corner_lib, self.kit.cell_spice):
            h.update(_file_hash(str(p)).encode())
        h.update(ngspice_version().encode())
        for rel, src in sorted(deck.files.items()):       # files the deck reads, by content
            st = Path(src).stat()
            h.update(f"{rel}\0{_content_hash(str(src), st.st_mtime_ns, st.st_size)}".encode())
        return h.hexdigest()[:16]

    def folder(self, deck: Deck) -> Path:
        return self.build / "runs" / f"{deck.name}-{self.key(deck)}"

    def _cached(self, deck: Deck) -> Result | None:
        d = self.folder(deck)
        done = d / "result.json"
        if not done.is_file():
            return None
        r = json.loads(done.read_text())
        with self._lock:
            self.hits += 1
        if r.get("rerun"):               # see _tstop_abort: the run that stands for this deck
            return self.run(_with_tmax(deck))
        return Result(d / "deck.sp", r["measures"], r["prints"], d / deck.wave if deck.wave else None, cached=True)

    @classmethod
    def from_args(cls, kit, args) -> "Runner":
        """The runner a command's --build, --jobs, --timeout, --executor, --scheduler ask for."""
        return cls(kit, Path(args.build), jobs=args.jobs, timeout=args.timeout,
                   executor=getattr(args, "executor", "local"), scheduler=getattr(args, "scheduler", None))

    def run(self, deck: Deck) -> Result:
        if self.executor == "dask":
            return self.run_all([deck])[0]
        hit = self._cached(deck)
        if hit is not None:
            return hit
        d = self.folder(deck)
        with self._lock:
            ev = self._inflight.get(d)
            mine = ev is None
            if mine:
                ev = self._inflight[d] = threading.Event()
        if not mine:                  # another thread runs this deck: its result, once written
            ev.wait()
            return self.run(deck)
        try:
            with folder_lock(d):
                hit = self._cached(deck)          # another process may have run it meanwhile
                if hit is not None:
                    return hit
                with self._slots:
                    self._prepare(deck)
                    with self._lock:
                        self.runs += 1
                    rc, _ = execute(deck.text, b"", self.kit.env(), self.timeout, folder=str(d))
                return self._finish(deck, rc)
        finally:
            with self._lock:
                del self._inflight[d]
            ev.set()

    def _prepare(self, deck: Deck, files: dict[str, bytes] | None = None) -> Path:
        d = self.folder(deck)
        if d.exists():                       # an interrupted or failed run: start clean
            shutil.rmtree(d)
        d.mkdir(parents=True)
        (d / "deck.sp").write_text(deck.text)
        shutil.copyfile(self.kit.spiceinit, d / ".spiceinit")
        for rel, src in deck.files.items():
            _link(Path(src), d / rel)
        for name, data in (files or {}).items():
            (d / name).write_bytes(data)
        return d

    def _finish(self, deck: Deck, rc: int | None) -> Result:
        """Judge a finished run from the files in its folder (the same for a run made here or
        on a dask worker)."""
        d = self.folder(deck)
        log = d / "ngspice.log"
        done = d / "result.json"
        if rc is None:
            raise SimulationError(f"{d / 'deck.sp'}: ngspice timed out after {self.timeout:g} s (log {log})")
        text = log.read_text(errors="replace")
        fail = [m.group(0).strip() for m in _FAIL.finditer(_MEAS_ERR.sub("", _BENIGN.sub("", text)))]
        if fail and _tstop_abort(fail[0], deck.text):
            res = self.run(_with_tmax(deck))
            tmp = d / "result.json.tmp"
            tmp.write_text(json.dumps({"measures": {}, "prints": {}, "rerun": str(self.folder(_with_tmax(deck))),
                                       "why": fail[0]}, sort_keys=True))
            os.replace(tmp, done)
            return res
        if rc != 0 or fail:
            msg = fail[0] if fail else f"ngspice exited with {rc}"
            raise SimulationError(f"{d / 'deck.sp'}: {msg}")
        failed = _MEAS_FAIL.findall(text)
        measures = {k.lower(): float(v) for k, v in _MEAS.findall(text)}
        missing = [m for m in deck.measures if m.lower() not in measures]
        if failed or missing:
            raise MeasureError(f"{d / 'deck.sp'}: measurement {(failed or missing)[0]} failed")
        prints = {k.lower(): float(v) for k, v in _PRINT.findall(text)}
        wave = d / deck.wave if deck.wave else None
        if wave is not None and not wave.is_file():
            raise SimulationError(f"{d / 'deck.sp'}: ngspice wrote no waveform {deck.wave}")
        tmp = d / "result.json.tmp"
        tmp.write_text(json.dumps({"measures": measures, "prints": prints}, sort_keys=True))
        os.replace(tmp, done)
        return Result(d / "deck.sp", measures, prints, wave)

    def run_all(self, decks: list[Deck], desc: str = "ngspice") -> list[Result]:
        """Run decks in the pool; results in the order given.  The first failure stops the batch."""
        results: list[Result | None] = [None] * len(decks)
        bar = None
        if self.progress and len(decks) > 1:
            from tqdm import tqdm
            bar = tqdm(total=len(decks), desc=desc, unit="deck", file=sys.stderr, leave=False)
        # the same deck twice in a batch is run once (two runs would share its folder)
        first: dict[Path, int] = {}
        for i, dk in enumerate(decks):
            first.setdefault(self.folder(dk), i)
        try:
            if self.executor == "dask":
                self._run_dask(decks, list(first.values()), results, bar)
            else:
                self._run_local(decks, list(first.values()), results, bar)
        finally:
            if bar:
                bar.close()
        for i, dk in enumerate(decks):
            if results[i] is None:
                results[i] = results[first[self.folder(dk)]]
        return results  # type: ignore[return-value]

    def _run_local(self, decks, todo, results, bar) -> None:
        todo = sorted(todo, key=lambda i: -decks[i].weight)      # stable: equal weights keep their order
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futs = {pool.submit(self.run, decks[i]): i for i in todo}
            try:
                for f in as_completed(futs):
                    results[futs[f]] = f.result()
                    if bar:
                        bar.update(1)
            except BaseException:
                for f in futs:
                    f.cancel()
                raise

    def client(self):
        """The dask.distributed client (started on first use)."""
        with self._lock:
            return self._client_locked()

    def _client_locked(self):
        if self._client is None:
            from distributed import Client, LocalCluster
            if self.scheduler:
                self._client = Client(self.scheduler)
            else:
                cluster = LocalCluster(n_workers=self.jobs, threads_per_worker=1, processes=True,
                                       dashboard_address=None)
                self._client = Client(cluster)
        return self._client

    def close(self) -> None:
        if self._client is not None:
            cluster = self._client.cluster if not self.scheduler else None
            self._client.close()
            if cluster is not None:
                cluster.close()
            self._client = None

    def _run_dask(self, decks, todo, results, bar) -> None:
        """Cached decks are read here; the others run on the workers, which send back the files
        ngspice wrote; those are put in the run folders and judged here, as a local run is."""
        from distributed import as_completed as dask_completed
        rest = []
        for i in todo:
            hit = self._cached(decks[i])
            if hit is not None:
                results[i] = hit
                if bar:
                    bar.update(1)
            else:
                rest.append(i)
        if not rest:
            return
        client = self.client()
        init, env = self.kit.spiceinit.read_bytes(), self.kit.env()
        futs = {client.submit(execute, decks[i].text, init, env, self.timeout, None,
                              {rel: Path(src).read_bytes() for rel, src in decks[i].files.items()},
                              key=f"ngspice-{self.key(decks[i])}", pure=False): i for i in rest}
        try:
            for f in dask_completed(list(futs)):
                i = futs[f]
                rc, files = f.result()
                # another thread, or another process, may have finished the same deck meanwhile
                with folder_lock(self.folder(decks[i])), self._lock:
                    hit = self._cached(decks[i])
                    if hit is None:
                        self.runs += 1
                        self._prepare(decks[i], files)
                        hit = self._finish(decks[i], rc)
                results[i] = hit
                if bar:
                    bar.update(1)
        except BaseException:
            for f in futs:
                f.cancel()
            raise


def side_by_side(*calls):
    """Run independent calls at once, each in a thread of its own (each steps its own searches
    or batches through one Runner, whose pool caps the ngspice processes): their results in
    order.  The first error is raised once every call has stopped."""
    if len(calls) <= 1:
        return [c() for c in calls]
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futs = [pool.submit(c) for c in calls]
        return [f.result() for f in futs]


_TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s*$", re.M | re.I)


def _tstop_abort(msg: str, text: str) -> bool:
    """ngspice 45 sometimes aborts a quiet transient with "Timestep too small" exactly at
    tstop (a final step of ~1e-23 s; no source has a breakpoint there).  Such a deck, and
    only such a deck (two-argument .tran, failure time = tstop), is rerun once with the
    internal step capped at 0.8 x the print step; a failure of that run is an error."""
    from .units import parse_spice
    m = re.search(r"Timestep too small; time = ([\d.eE+-]+)", msg)
    t = _TRAN.search(text)
    if not m or not t:
        return False
    tstop = parse_spice(t.group(2), ".tran")
    return abs(float(m.group(1)) - tstop) <= 1e-6 * tstop


def _with_tmax(deck: Deck) -> Deck:
    from .units import parse_spice, spice
    t = _TRAN.search(deck.text)
    step = parse_spice(t.group(1), ".tran")
    text = deck.text[:t.start()] + f".tran {t.group(1)} {t.group(2)} 0 {spice(0.8 * step)}" + deck.text[t.end():]
    return Deck(deck.name + "_tmax", text, measures=deck.measures, wave=deck.wave, files=deck.files)


def read_wrdata(path: Path) -> dict:
    """Read ngspice ``wrdata`` output written with ``set wr_singlescale`` and ``set wr_vecnames``:
    a header line of vector names (first is 'time' or the sweep), then one row per point."""
    import numpy as np
    with open(path) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}
