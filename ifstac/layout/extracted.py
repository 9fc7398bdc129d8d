"""The extracted view of a cell: Magic netlist, LVS-clean, in the schematic's ports and names.

``extracted_cell(kit, name, build)`` returns a `Cell` whose subckt is Magic's netlist of
the kit's GDS (devices with their layout ad/as/pd/ps, and every coupling capacitor),
with

- the ports in the order of the kit's schematic subckt,
- every net renamed to the schematic net netgen paired it with (clkneg, net1, ...),
- the subckt named ``<cell>_ext`` so that a deck can hold it beside the kit's library
  (whose sg13g2_inv_1 drives and loads the bench).

Nothing is characterised from a netlist that failed LVS: `compare` raises first.
Run-time files go to ``BUILD/extracted/<cell>-<key>/``: the Magic script, its log and
netlist, the LVS copy, netgen's report, and ``<cell>_ext.spice``, the renamed subckt.
The key covers the GDS, Magic's tech files and version, netgen's setup and version, the
kit's schematic netlist and this code's version; a finished folder holds ``done.json``
and is reused.
"""
from __future__ import annotations

import hashlib
import json
import re
from functools import lru_cache
from pathlib import Path

from ..cells import Cell, load_cell, read_subckts
from ..errors import LayoutError
from ..fileio import write_atomic
from . import lvs, magic
from .spice import read_extracted

VERSION = 1          # bump when what is written changes
SUFFIX = "_ext"


def cache_key(kit, cell: str) -> str:
    src = {"cell": cell, "magic": magic.tech_key(kit), "lvs": lvs.lvs_key(kit), "version": VERSION}
    return hashlib.sha256(json.dumps(src, sort_keys=True).encode()).hexdigest()[:16]


def folder_for(kit, cell: str, build: Path) -> Path:
    return Path(build) / "extracted" / f"{cell}-{cache_key(kit, cell)}"


def renamed_text(kit, name: str, folder: Path, raw: str) -> tuple[str, dict]:
    """Check and rename Magic's netlist `raw`; returns (subckt text, summary)."""
    sch = load_cell(kit, name)
    ext = read_extracted(raw, name, str(folder / f"{name}.spice"))
    if sorted(ext.ports) != sorted(sch.ports):
        raise LayoutError(f"{name}: layout ports {' '.join(ext.ports)} are not the schematic's "
                          f"{' '.join(sch.ports)}")
    models = {m.group(1) for m in re.finditer(r"^X\S+(?:\s+[^\s=]+)+?\s+([^\s=]+)\s+\S+=", sch.text, re.M | re.I)}
    other = sorted({e.rest[0] for e in ext.devices if e.rest[0] not in models})
    if other:
        raise LayoutError(f"{name}: extracted devices {', '.join(other)} are not among the schematic's "
                          f"{', '.join(sorted(models)) or '(none)'}")
    match = lvs.compare(kit, ext, folder)
    text = ext.subckt(name + SUFFIX, list(sch.ports), match)
    info = {"cell": name, "devices": len(ext.devices), "caps": len(ext.caps), "cap_total": ext.total_cap(),
            "nets": len(ext.nets), "layout_ports": list(ext.ports), "matching": match}
    return text, info


def extract_cell(kit, name: str, build: Path) -> tuple[Path, dict]:
    """Extract, LVS and rename `name` (or reuse a finished folder); returns the renamed
    netlist file and the summary."""
    folder = folder_for(kit, name, build)
    done = folder / "done.json"
    out = folder / f"{name}{SUFFIX}.spice"
    if done.is_file() and out.is_file():
        info = json.loads(done.read_text())
        if info.get("sha") == hashlib.sha256(out.read_bytes()).hexdigest():
            return out, info
    load_cell(kit, name)                      # an unknown cell fails before Magic runs
    raw = magic.extract(kit, name, folder)
    body, info = renamed_text(kit, name, folder, raw)
    head = (f"* {name}: extracted by Magic {magic.magic_version()} from {magic.gds(kit)} with "
            f"{magic.magicrc(kit).name}; LVS-clean against {kit.cell_spice.name} (netgen "
            f"{lvs.netgen_version()}); ports in the schematic's order, nets renamed to the schematic's.\n"
            f"* {info['devices']} devices, {info['caps']} coupling capacitors ({info['cap_total'] * 1e15:.3f} fF); "
            f"no resistance.\n")
    write_atomic(out, head + body)
    info["sha"] = hashlib.sha256(out.read_bytes()).hexdigest()
    write_atomic(done, json.dumps(info, indent=1, sort_keys=True))
    return out, info


@lru_cache(maxsize=64)
def _cell(kit, name: str, build: str) -> Cell:
    path, _ = extract_cell(kit, name, Path(build))
    cells = read_subckts(path.read_text(), str(path))
    c = cells.get(name + SUFFIX)
    if c is None:
        raise LayoutError(f"{name}: {path} holds no .subckt {name}{SUFFIX}")
    sch = load_cell(kit, name)
    if c.ports != sch.ports:
        raise LayoutError(f"{name}: {path} ports {c.ports} are not the schematic's {sch.ports}")
    return Cell(name, c.ports, c.mos, c.text, subckt=name + SUFFIX, view="extracted")


def extracted_cell(kit, name: str, build: Path) -> Cell:
    return _cell(kit, name, str(Path(build).resolve()))
