"""netgen LVS of one extracted cell against the kit's schematic subckt, and the net matching.

The kit's flow (`make lvs`) is not used; netgen is called directly with the kit's setup
(libs.tech/netgen/ihp-sg13g2_setup.tcl) on the devices of the extracted netlist (the
coupling capacitors are left out of the LVS copy: the setup has no rule for them, and
they are wiring, not devices).  After ``lvs`` the same netgen session answers
``matching node <layout net>`` with the schematic net LVS paired it with.

netgen writes (``-json``) ``lvs.json``: a list whose last entry is the top cell, e.g.::

    {"name": [...], "devices": [[["sg13_lv_nmos", 17], ...], [...]], "nets": [22, 22],
     "badnets": [], "badelements": [], "properties": [[["sg13_lv_nmos:5", [["w", "8.4e-7"]]],
     ["sg13_lv_nmos:N2", [["w", "7.4e-7"]]]]], "pins": [[...], [...]]}

and in ``lvs.out`` a "Final result:" line followed by "Circuits match uniquely." (or
"... correctly."), "Property errors were found.", "Netlists do not match." or
"Top level cell failed pin matching.".
"""
from __future__ import annotations

import hashlib
import json
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from ..errors import KitError, LvsError
from .spice import Extracted

TIMEOUT = 300.0
_MATCH = re.compile(r"^IFSTAC-MATCH (\S+) (\S+)$", re.M)
_NOMATCH = re.compile(r"^IFSTAC-NOMATCH (\S+)", re.M)


def setup(kit) -> Path:
    return kit.root / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"


@lru_cache(maxsize=1)
def netgen_version() -> str:
    if shutil.which("netgen") is None:
        raise KitError("netgen not found on PATH (needed for --view extracted)")
    r = subprocess.run(["netgen", "-batch", "quit"], capture_output=True, text=True, timeout=60,
                       stdin=subprocess.DEVNULL)
    m = re.search(r"Netgen (\S+)", r.stdout + r.stderr)
    if not m:
        raise KitError(f"netgen: no version in its banner: {(r.stdout + r.stderr).strip()[:200]}")
    return m.group(1)


def lvs_key(kit) -> dict:
    if not setup(kit).is_file():
        raise KitError(f"kit file missing: {setup(kit)}")
    return {"setup": hashlib.sha256(setup(kit).read_bytes()).hexdigest(),
            "schematic": hashlib.sha256(kit.cell_spice.read_bytes()).hexdigest(), "netgen": netgen_version()}


def _script(kit, cell: str, nets: list[str]) -> str:
    nl = " ".join("{" + n + "}" for n in nets)
    return (f"lvs {{lvs_in.spice {cell}}} {{{kit.cell_spice} {cell}}} {{{setup(kit)}}} lvs.out -json\n"
            f"puts stdout IFSTAC-LVS-DONE\n"
            f"foreach n [list {nl}] {{\n"
            f"    if {{[catch {{matching node $n}} m]}} {{puts stdout \"IFSTAC-NOMATCH $n\"}} "
            f"else {{puts stdout \"IFSTAC-MATCH $n $m\"}}\n}}\n")


def _inst(name: str) -> str:
    """netgen's 'sg13_lv_nmos:5' (instance X5 of that subckt) as 'X5 (sg13_lv_nmos)'."""
    model, _, inst = str(name).rpartition(":")
    return f"X{inst} ({model})" if model else str(name)


def differences(top: dict, final: str) -> list[str]:
    """What netgen found different, as short phrases (empty when the cell matches)."""
    out = []
    d1, d2 = (dict((k, v) for k, v in side) for side in top.get("devices", [[], []]))
    if d1 != d2:
        out.append("devices " + ", ".join(f"{k} {d1.get(k, 0)} in layout vs {d2.get(k, 0)} in schematic"
                                          for k in sorted(set(d1) | set(d2)) if d1.get(k, 0) != d2.get(k, 0)))
    nets = top.get("nets", [0, 0])
    if nets[0] != nets[1]:
        out.append(f"nets {nets[0]} in layout vs {nets[1]} in schematic")
    for group in top.get("badnets", [])[:1]:
        lay = ", ".join(n[0] for n in group[0])
        sch = ", ".join(n[0] for n in group[1])
        out.append(f"nets not matched: layout {{{lay}}} vs schematic {{{sch}}}")
    for group in top.get("badelements", [])[:1]:
        out.append(f"devices not matched: layout {{{', '.join(str(e[0]) for e in group[0])}}} vs "
                   f"schematic {{{', '.join(str(e[0]) for e in group[1])}}}")
    for pair in top.get("properties", [])[:3]:
        (i1, p1), (i2, p2) = pair[0], pair[1]
        out.append(f"layout {_inst(i1)} " + ", ".join(f"{k}={v}" for k, v in p1) + f" vs schematic {_inst(i2)} "
                   + ", ".join(f"{k}={v}" for k, v in p2))
    pins = top.get("pins", [[], []])
    if any("no matching pin" in str(p) for side in pins for p in side):
        out.append("pins not matched: " + ", ".join(f"{a}/{b}" for a, b in zip(*pins) if a != b))
    if not out and not re.search(r"Circuits match (uniquely|correctly)", final):
        out.append(final.strip().replace("\n", " ")[:200] or "no final result")
    if not out and "Property errors" in final:
        out.append("property errors")
    return out


def compare(kit, ext: Extracted, folder: Path) -> dict[str, str]:
    """LVS of `ext` against the kit's schematic of the same cell.  Returns layout net ->
    schematic net for every net; raises LvsError naming the cell and what differs."""
    cell = ext.cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lvs_in.spice").write_text(ext.subckt(cell, list(ext.ports), {}, caps=False))
    (folder / "lvs.tcl").write_text(_script(kit, cell, ext.nets))
    for f in ("lvs.out", "lvs.json"):
        if (folder / f).exists():
            (folder / f).unlink()
    try:
        r = subprocess.run(["netgen", "-batch", "source", "lvs.tcl"], cwd=folder, capture_output=True, text=True,
                           timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise LvsError(f"{cell}: netgen timed out after {TIMEOUT:g} s ({folder}/lvs.tcl)") from None
    (folder / "netgen.log").write_text(r.stdout + r.stderr)
    if "IFSTAC-LVS-DONE" not in r.stdout or not (folder / "lvs.json").is_file():
        tail = " | ".join((r.stdout + r.stderr).strip().splitlines()[-3:])
        raise LvsError(f"{cell}: netgen did not finish ({folder}/netgen.log): {tail[:300]}")
    try:
        top = json.loads((folder / "lvs.json").read_text())[-1]
    except (json.JSONDecodeError, IndexError) as e:
        raise LvsError(f"{cell}: unreadable {folder}/lvs.json ({e})") from None
    out = (folder / "lvs.out").read_text(errors="replace") if (folder / "lvs.out").is_file() else ""
    final = out.rsplit("Final result:", 1)[1] if "Final result:" in out else ""
    diff = differences(top, final)
    if diff:
        raise LvsError(f"{cell}: LVS mismatch, extracted vs schematic: {'; '.join(diff)} ({folder}/lvs.out)")
    match = dict(_MATCH.findall(r.stdout))
    missing = [n for n in ext.nets if n not in match] + _NOMATCH.findall(r.stdout)
    if missing:
        raise LvsError(f"{cell}: LVS matched but netgen gives no schematic net for {', '.join(sorted(set(missing)))}")
    wrong = [f"{p}->{match[p]}" for p in ext.ports if match[p] != p]
    if wrong:
        raise LvsError(f"{cell}: LVS paired ports with other pins: {', '.join(wrong)}")
    if len(set(match.values())) != len(match):
        raise LvsError(f"{cell}: LVS net matching is not one to one")
    return match
