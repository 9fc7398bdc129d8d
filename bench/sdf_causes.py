"""Why the SDF's gate IOPATHs miss the design at transistor level (issue 57; README, *SDF*).

pipe4.v is simulated whole by tests/sim/test_sdf_reference.py's deck.  This prints, for every
net, the 20-80% slew the design makes (the greatest over its edges) beside the slew the SDF
writer propagates (`ifstac.sdf.propagate`, the receivers' C(V) as loads); then for u2's
sg13g2_nand2_1 A->Y fall the CSM under a ramp of the design's slew, the CSM under the design's
own waveform on A, direct ngspice under that waveform (the real ff1 D as load) and the design's
delay; with `--waveforms`, every entry's error when the writer propagates the CSM's output
waveforms instead of ramps (bench/sdf_waveforms.patch applied to a copy of the package).

    python3 bench/sdf_causes.py --build build [--waveforms]
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "tests" / "sim")]
import test_sdf_reference as ref  # noqa: E402  (the test's deck, reader and judge)

from ifstac.csm.build import build_cells  # noqa: E402
from ifstac.csm.direct import Load, ramp  # noqa: E402
from ifstac.csm.model import load  # noqa: E402
from ifstac.dcalc.batch import Case, calc_many  # noqa: E402
from ifstac.kit import Kit  # noqa: E402
from ifstac.path import open_design  # noqa: E402
from ifstac.sdf import propagate  # noqa: E402
from ifstac.sim import Deck, Runner  # noqa: E402

CELLS = ["sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1"]


def design_slews(t, col, vdd):
    """net -> {edge: the greatest 20-80% time of its edges in the design}."""
    out = {}
    for n, v in col.items():
        lo, hi = ref.crossings(t, v, 0.2 * vdd), ref.crossings(t, v, 0.8 * vdd)
        s = {"rise": [], "fall": []}
        for tl, e in lo:
            nxt = [th for th, eh in hi if eh == e and th > tl] if e == "rise" else []
            if nxt and nxt[0] - tl < 1e-9:
                s["rise"].append(nxt[0] - tl)
        for th, e in hi:
            nxt = [tl for tl, el in lo if el == e and tl > th] if e == "fall" else []
            if nxt and nxt[0] - th < 1e-9:
                s["fall"].append(nxt[0] - th)
        out[n] = {e: max(x) if x else None for e, x in s.items()}
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    ap.add_argument("--waveforms", action="store_true", help="also the writer with waveform propagation")
    a = ap.parse_args()
    kit = Kit()
    typ = kit.corner("typ")
    build = Path(a.build)
    runner = Runner(kit, build, progress=False)
    deck, nl, _ = ref.design_deck(kit)
    (res,) = runner.run_all([deck])
    head = res.wave.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(res.wave, skiprows=1)
    t = data[:, 0]
    col = {h[2:-1]: data[:, k] for k, h in enumerate(head) if h.startswith("v(")}
    vdd = ref.VDD
    models = {m.cell: m for m in map(load, build_cells(kit, typ, CELLS, runner, build))}
    thr = typ.header.thresholds()
    d = open_design(kit, ref.PIPE4)
    _, slew, _ = propagate(d, models, thr, ref.TRANSITION, ref.TRANSITION, None)
    real = design_slews(t, col, vdd)
    print("net   design rise/fall (ps)   SDF rise/fall (ps)")
    for n in sorted(slew):
        if ref.node(n) in real:
            r = real[ref.node(n)]
            f = lambda x: "-" if x is None else f"{x * 1e12:6.1f}"
            print(f"{n:5s} {f(r['rise'])} {f(r['fall'])}          {f(slew[n]['rise'])} {f(slew[n]['fall'])}")

    # u2 A->Y fall: n1 rises; the design's waveform around its second rise
    tin = [tc for tc, e in ref.crossings(t, col["n_n1"], vdd / 2) if e == "rise"][1]
    tout = [tc for tc, e in ref.crossings(t, col["n_n2"], vdd / 2) if e == "fall" and tc > tin][0]
    w = (t > tin - 150e-12) & (t < tin + 150e-12)
    tw, vw = t[w] - t[w][0], col["n_n1"][w]
    arc = next(x for x in models["sg13g2_nand2_1"].arcs if (x.pin, x.output, x.edge) == ("A", "Y", "fall"))
    d_rcv = models["sg13g2_dfrbp_1"].receiver("D", "fall")
    rt, rv = ramp(vdd, real["n_n1"]["rise"], True, thr["slew_lower_rise"], thr["slew_upper_rise"], thr["slew_derate"])
    (tm_ramp, _), (tm_wave, _) = calc_many([Case(arc, rt, rv, Load(0.0), receivers=(d_rcv,)),
                                            Case(arc, tw, vw, Load(0.0), receivers=(d_rcv,))], thr)
    models_dir, cells = kit.corner_lib, kit.cell_spice
    pw = " ".join(f"{x:.6e} {y:.6f}" for x, y in zip(tw[::2], vw[::2]))
    text = (f"* bench/sdf_causes.py: u2 sg13g2_nand2_1 A->Y fall under pipe4's own n1 waveform\n"
            f".lib '{models_dir}' {ref.SECTION}\n.include '{cells}'\n.options num_threads=1\n.temp {ref.TEMP}\n"
            f"VDD vdd 0 {vdd:g}\nVA a 0 PWL({pw})\nVB b 0 {vdd:g}\nX1 y a b vdd 0 sg13g2_nand2_1\n"
            f"Xff q qn clk y rb vdd 0 sg13g2_dfrbp_1\nVclk clk 0 0\nVrb rb 0 {vdd:g}\n"
            f".tran 0.5p 400p 0 0.5p\n.measure tran tin when v(a)={vdd / 2:g} rise=1\n"
            f".measure tran tout when v(y)={vdd / 2:g} fall=1\n.end\n")
    (direct,) = runner.run_all([Deck("sdf_causes_u2_nand2_A_fall", text, measures=["tin", "tout"])])
    print(f"\nu2 A->Y fall (n1 rising, {real['n_n1']['rise'] * 1e12:.1f} ps 20-80% in the design; the load ff1's D):")
    print(f"  CSM, a ramp of that slew:         {tm_ramp.delay * 1e12:7.2f} ps")
    print(f"  CSM, the design's waveform:       {tm_wave.delay * 1e12:7.2f} ps")
    print(f"  direct ngspice, that waveform:    {(direct.measures['tout'] - direct.measures['tin']) * 1e12:7.2f} ps")
    print(f"  in the design:                    {(tout - tin) * 1e12:7.2f} ps")
    for p, e in (("A", "rise"), ("A", "fall")):
        for c in ("sg13g2_nand2_1", "sg13g2_inv_1"):
            r = models[c].receiver(p, e)
            print(f"  receiver {c} {p} {e}: measured in {r.state}, peak C(V) {max(r.c) * 1e15:.2f} fF")

    if a.waveforms:
        with tempfile.TemporaryDirectory() as tmp:
            copy = Path(tmp)
            shutil.copytree(ROOT / "ifstac", copy / "ifstac", ignore=shutil.ignore_patterns("__pycache__"))
            subprocess.run(["patch", "-p1", "--batch", "-d", str(copy), "-i", str(HERE / "sdf_waveforms.patch")],
                           check=True, capture_output=True)
            lib = Path(tmp) / "lib"
            script = ("import sys\nfrom pathlib import Path\nfrom ifstac.kit import Kit\n"
                      "from ifstac.csm.model import load, model_path\nfrom ifstac.emit import library, write_library\n"
                      "from ifstac.sdf import write_sdf\nkit = Kit(sys.argv[1], 'ihp-sg13g2'); typ = kit.corner('typ')\n"
                      "ms = [load(model_path(Path(sys.argv[2]), c, 'typ')) for c in sys.argv[5:]]\n"
                      "out = Path(sys.argv[4]); out.mkdir(parents=True, exist_ok=True)\n"
                      "write_library(out / 'x.lib', library(kit, typ, ms, {}))\n"
                      "write_sdf(kit, typ, Path(sys.argv[3]), out / 'x.lib', ms, out)\n")
            subprocess.run([sys.executable, "-c", script, str(Path(kit.root).parent), str(build), str(ref.PIPE4),
                            str(lib), *CELLS], env=dict(os.environ, PYTHONPATH=str(copy)), cwd=copy, check=True)
            evs = ref.events(res.wave, nl, ref.cell_ports(kit.cell_verilog))
            checked, bad, _ = ref.judge(ref.iopaths(lib / "pipe4.sdf"), evs, nl)
            print("\nwith the CSM's output waveforms propagated (bench/sdf_waveforms.patch):")
            for w_, v, r, _ in checked:
                if not w_.startswith("ff"):
                    print(f"  {w_}: {v * 1e12:.2f} / {r * 1e12:.2f} ps ({(v - r) / r:+.2%})")
            print("  worst: " + max(((v - r) / r for _, v, r, _ in checked), key=abs).__format__("+.2%"))


if __name__ == "__main__":
    main()
