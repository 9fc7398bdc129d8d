"""kernel.c, compiled once per source and compiler and loaded through ctypes.

The shared object lives in $IFSTAC_CACHE (default $XDG_CACHE_HOME/ifstac, else
~/.cache/ifstac) as kernel-<hash>.so, the hash covering the source, the compiler's
version and the flags; it is written to a temporary name and renamed, so concurrent
processes never load half a file.  Flags: -O2 for a generic target of the machine's
architecture (never -march=native: the file may be shared).  Loading it costs
milliseconds, where a numba cache costs a second of numba's own start-up: this is
what lets one `ifstac calc` beat the ngspice run it replaces.

Cases run in threads: ctypes releases the GIL for the call, each thread takes the
next small block of cases.
"""
from __future__ import annotations

import ctypes
import hashlib
import os
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..errors import IfstacError

SOURCE = Path(__file__).with_name("kernel.c")
FLAGS = ["-O2", "-std=c99", "-fPIC", "-shared", "-fno-fast-math"]
LAYOUT = ("NMAX", "NS", "NK", "NMON", "AI_LEN", "AF_LEN", "CI_LEN", "CF_LEN", "AF_MC", "AF_CAP", "CF_X0")


def cache_dir() -> Path:
    if os.environ.get("IFSTAC_CACHE"):
        return Path(os.environ["IFSTAC_CACHE"])
    base = os.environ.get("XDG_CACHE_HOME") or str(Path.home() / ".cache")
    return Path(base) / "ifstac"


def _compiler() -> str:
    cc = os.environ.get("CC") or shutil.which("cc") or shutil.which("gcc")
    if not cc:
        raise IfstacError("no C compiler (cc) on PATH: the CSM integrator's kernel (ifstac/dcalc/kernel.c) "
                          "is compiled on first use")
    return cc


@lru_cache(maxsize=1)
def library():
    """The loaded kernel (compiled first if this source and compiler have no cached build)."""
    cc = _compiler()
    src = SOURCE.read_bytes()
    ver = subprocess.run([cc, "--version"], capture_output=True, text=True).stdout.splitlines()[:1]
    key = hashlib.sha256(src + repr((ver, FLAGS)).encode()).hexdigest()[:16]
    so = cache_dir() / f"kernel-{key}.so"
    try:
        so.parent.mkdir(parents=True, exist_ok=True)
    except OSError:                                  # no writable cache: this process's own copy
        so = Path(tempfile.mkdtemp(prefix="ifstac-kernel-")) / so.name
    if not so.is_file():
        fd, tmp = tempfile.mkstemp(prefix=".kernel-", suffix=".so", dir=so.parent)
        os.close(fd)
        r = subprocess.run([cc, *FLAGS, "-o", tmp, str(SOURCE), "-lm"], capture_output=True, text=True)
        if r.returncode != 0:
            os.unlink(tmp)
            msg = (r.stderr.strip().splitlines() or ["(no message)"])[0]
            raise IfstacError(f"compiling {SOURCE.name} with {cc} failed: {msg}")
        os.replace(tmp, so)
    lib = ctypes.CDLL(str(so))
    i64 = np.ctypeslib.ndpointer(np.int64, flags="C_CONTIGUOUS")
    f64 = np.ctypeslib.ndpointer(np.float64, flags="C_CONTIGUOUS")
    L = ctypes.c_int64
    lib.ifstac_run.argtypes = [i64, f64, i64, f64, f64, i64, f64, f64, L, f64, i64, f64, f64, f64, L, L, L]
    lib.ifstac_run.restype = None
    lib.ifstac_layout.argtypes = [i64]
    out = np.zeros(16, np.int64)
    k = lib.ifstac_layout(out)
    lib.layout = dict(zip(LAYOUT, (int(v) for v in out[:k])))
    return lib


def layout() -> dict:
    return library().layout


def run(AI, AF, TI, TF, TV, CI, CF, PW, P, OI, OF, rec_t, rec_x, threads: int = 1) -> None:
    """Integrate every case (rows of CI/CF) into OI/OF/rec_*, on `threads` threads."""
    lib = library()
    C = CI.shape[0]
    args = (AI, AF, TI, TF, TV, CI, CF, np.ascontiguousarray(PW), PW.shape[1], P, OI, OF, rec_t, rec_x,
            rec_t.shape[1])
    threads = max(1, min(threads, C))
    block = max(1, C // (8 * threads))          # small blocks: cases differ in cost
    if threads == 1:
        lib.ifstac_run(*args, 0, C)
        return
    nxt = [0]
    lock = threading.Lock()

    def work():
        while True:
            with lock:
                c0 = nxt[0]
                nxt[0] += block
            if c0 >= C:
                return
            lib.ifstac_run(*args, c0, min(C, c0 + block))

    with ThreadPoolExecutor(threads) as ex:
        for f in [ex.submit(work) for _ in range(threads)]:
            f.result()
