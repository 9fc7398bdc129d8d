"""Magic's `extresist` on top of the extracted view: what wiring resistance does to delay.

    python3 bench/extresist.py [--cells sg13g2_dfrbp_1,sg13g2_inv_1] [--jobs 2] [--build build]

Extracts each cell twice in BUILD/extresist/<cell>/: as the extracted view does
(capacitance only) and with `extresist` (`ext2sim labels on; ext2sim; extresist
tolerance 10; extresist all; ext2spice extresist on`), which splits each net into
resistor networks.  Every arc of the cell is then run by direct ngspice on both netlists
(same ramp, load and bench as bench/report_extracted.py) and the delays compared.  The
R netlist is not LVS-checked node by node (its nets are split); it comes from the same
layout and the same device extraction as the LVS-clean C netlist.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ifstac.cells import Cell, load_cell, read_subckts  # noqa: E402
from ifstac.errors import LayoutError  # noqa: E402
from ifstac.kit import Kit  # noqa: E402
from ifstac.layout import magic  # noqa: E402
from ifstac.layout.degradation import bench_decks, measure  # noqa: E402
from ifstac.logic import read_cell_logic  # noqa: E402
from ifstac.sim import Runner  # noqa: E402
from ifstac.worst import Bench  # noqa: E402

SCRIPT = """gds read {gds}
load {cell}
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance {tol}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist {rx}
ext2spice -o {out}
quit -noprompt
"""


def _plain_nodes(text: str) -> str:
    """Node tokens of R, C, X lines with '#' -> 'h' and '.' -> '_' (values untouched); joins '+' lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    fix = lambda n: n.replace("#", "h").replace(".", "_")
    out = []
    for l in lines:
        tok = l.split()
        k = {"R": 2, "C": 2, "X": 4}.get(l[:1].upper(), 0)
        if k and len(tok) > k:
            tok = [tok[0]] + [fix(t) for t in tok[1:k + 1]] + tok[k + 1:]
            l = " ".join(tok)
        out.append(l)
    return "\n".join(out) + "\n"


def netlist(kit, cell: str, folder: Path, rx: bool, short: bool = False) -> Cell:
    """Magic's netlist of `cell`, C only or with extresist's R (short: those R at 1 mohm)."""
    folder.mkdir(parents=True, exist_ok=True)
    out = f"{cell}_{'rc' if rx else 'c'}.spice"
    (folder / "rx.tcl").write_text(SCRIPT.format(gds=magic.gds(kit), cell=cell, tol=10, rx="on" if rx else "off",
                                                 out=out))
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc(kit)), "rx.tcl"], cwd=folder,
                       capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
                       env=dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.pdk))
    (folder / f"magic_{'rc' if rx else 'c'}.log").write_text(r.stdout + r.stderr)
    if not (folder / out).is_file():
        raise LayoutError(f"{cell}: magic wrote no {out} ({folder})")
    text = (folder / out).read_text()
    # node names: Magic's '#' and the '.' of split nets are made plain for ngspice vectors
    text = _plain_nodes(text)
    sch = load_cell(kit, cell)
    name = f"{cell}_{'rc' if rx else 'c'}{'_short' if short else ''}"
    if short:
        text = "\n".join(" ".join(l.split()[:3] + ["1m"]) if l[:1] in "Rr" else l for l in text.splitlines()) + "\n"
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    if not m:
        raise LayoutError(f"{cell}: no .subckt in {folder / out}")
    if sorted(m.group(1).split()) != sorted(sch.ports):
        raise LayoutError(f"{cell}: ports {m.group(1)} are not the schematic's")
    text = text[:m.start()] + f".subckt {name} {' '.join(sch.ports)}" + text[m.end():]
    text = "\n".join(l for l in text.splitlines() if not l.startswith("*")) + "\n"
    c = read_subckts(text, str(folder / out))[name]
    nres = sum(1 for l in text.splitlines() if l[:1] in "Rr")
    return Cell(cell, sch.ports, c.mos, c.text, subckt=name, view="extracted"), nres


def compare(kit, corner, cell: str, runner, build: Path) -> dict:
    """{'C'|'RC'|'RC0': (resistors, capacitors, {arc: (delay, slew, energy)})} by direct ngspice."""
    folder = Path(build) / "extresist" / cell
    logic = read_cell_logic(kit.cell_verilog, kit.udp_verilog, cell)
    rows = {}
    for key, rx, short in (("C", False, False), ("RC", True, False), ("RC0", True, True)):
        c, nres = netlist(kit, cell, folder, rx, short)
        b, decks = bench_decks(Bench(kit, corner, c, logic))
        res = runner.run_all([d for _, d, _ in decks], desc=f"{cell} {key}")
        caps = sum(1 for l in c.text.splitlines() if l[:1] in "Cc")
        rows[key] = (nres, caps, {a.name: measure(b, a, r, te) for (a, _, te), r in zip(decks, res)})
    return rows


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default="sg13g2_dfrbp_1,sg13g2_inv_1")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--build", default="build")
    ap.add_argument("--corner", default="typ")
    args = ap.parse_args()
    kit = Kit()
    corner = kit.corner(args.corner)
    runner = Runner(kit, Path(args.build), jobs=args.jobs)
    for cell in args.cells.split(","):
        rows = compare(kit, corner, cell, runner, Path(args.build))
        print(f"{cell}: C netlist {rows['C'][1]} capacitors; extresist netlist {rows['RC'][0]} resistors and "
              f"{rows['RC'][1]} capacitors (RC0: the same with every R at 1 mohm)")
        for arc, (d0, s0, _) in rows["C"][2].items():
            d1, s1, _ = rows["RC"][2][arc]
            d2, s2, _ = rows["RC0"][2][arc]
            print(f"  {arc:<18} delay C {d0 * 1e12:7.2f}  RC0 {d2 * 1e12:7.2f}  RC {d1 * 1e12:7.2f} ps "
                  f"(R alone {(d1 / d2 - 1) * 100:+.2f}%, RC vs C {(d1 / d0 - 1) * 100:+.2f}%); "
                  f"slew R alone {(s1 / s2 - 1) * 100:+.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
