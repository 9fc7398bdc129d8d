"""Magic: extract one cell of the kit's GDS into a SPICE netlist (devices and coupling caps).

Run as ``magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl`` in a work folder of
the build tree (Magic writes its .ext files into the current folder).  The script is
written to that folder, so a run can be repeated by hand.  Magic's exit status says
little (a script error still exits 0), so the run is judged by what it wrote: the
script prints ``IFSTAC-NOCELL`` when the GDS has no such cell and ``IFSTAC-DONE`` after
``ext2spice``; the netlist must hold ``.subckt <cell>``.
"""
from __future__ import annotations

import hashlib
import os
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from ..errors import KitError, LayoutError

TIMEOUT = 300.0

# `ext2spice lvs` sets the LVS-style netlist (flat, no hierarchy, top as .subckt);
# `cthresh 0` keeps every coupling capacitor (the default threshold drops the small ones);
# no resistance is extracted (see reports/extracted_typ.md).
SCRIPT = """\
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts stdout "IFSTAC-NOCELL {cell}"
    quit -noprompt
}}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
puts stdout "IFSTAC-DONE"
quit -noprompt
"""


def magicrc(kit) -> Path:
    return kit.root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def gds(kit) -> Path:
    return kit.stdcell / "gds" / "sg13g2_stdcell.gds"


@lru_cache(maxsize=1)
def magic_version() -> str:
    if shutil.which("magic") is None:
        raise KitError("magic not found on PATH (needed for --view extracted)")
    r = subprocess.run(["magic", "--version"], capture_output=True, text=True, timeout=60)
    v = r.stdout.strip()
    if r.returncode != 0 or not v:
        raise KitError(f"magic --version failed: {r.stderr.strip()[:200]}")
    return v


def _sha(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def tech_key(kit) -> dict:
    """What an extraction depends on besides the cell: GDS, Magic's tech files, Magic's version."""
    rc = magicrc(kit)
    for p in (rc, gds(kit)):
        if not p.is_file():
            raise KitError(f"kit file missing: {p}")
    tech = {p.name: _sha(p) for p in sorted(rc.parent.iterdir())
            if p.is_file() and p.suffix in (".tech", ".tcl", ".magicrc")}
    return {"gds": _sha(gds(kit)), "tech": tech, "magic": magic_version(), "script": SCRIPT}


def extract(kit, cell: str, folder: Path) -> str:
    """Run Magic on `cell` in `folder`; returns the netlist text Magic wrote."""
    folder.mkdir(parents=True, exist_ok=True)
    out = f"{cell}.spice"
    (folder / "extract.tcl").write_text(SCRIPT.format(gds=gds(kit), cell=cell, out=out))
    net = folder / out
    if net.exists():
        net.unlink()
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.pdk)
    try:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), "extract.tcl"],
                           cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, env=env,
                           stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"{cell}: magic extraction timed out after {TIMEOUT:g} s ({folder}/extract.tcl)") from None
    (folder / "magic.log").write_text(r.stdout + r.stderr)
    if f"IFSTAC-NOCELL {cell}" in r.stdout:
        raise LayoutError(f"{cell}: not a cell of {gds(kit)}")
    if "IFSTAC-DONE" not in r.stdout or not net.is_file():
        tail = " | ".join((r.stdout + r.stderr).strip().splitlines()[-3:])
        raise LayoutError(f"{cell}: magic extraction failed (exit {r.returncode}; {folder}/magic.log): {tail[:300]}")
    text = net.read_text()
    if f".subckt {cell} " not in text.replace("\n", " ") + " ":
        raise LayoutError(f"{cell}: magic wrote no .subckt {cell} ({net})")
    return text
