"""Interpolation error of the CSM tables: the build's grid against one twice as fine.

Builds one arc's model twice (the build's grid, and DIV2/DIV3 doubled), then
 1. compares each table of the coarse model, interpolated, with the fine
    table's values at the fine grid points (between the coarse ones), inside
    the rails: the worst error as a fraction of the table's largest current;
 2. compares delay and slew of the two models on waveforms of every family.

    python3 bench/grid_check.py [--cell sg13g2_dfrbp_1] [--arc CLK:Q:rise]
"""
from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

import ifstac.csm.extract as ex
from ifstac.cases import family_waves
from ifstac.csm.build import build_cells
from ifstac.csm.direct import Load
from ifstac.csm.model import load
from ifstac.dcalc.csm import calc
from ifstac.kit import Kit
from ifstac.sim import Runner


def table_error(coarse, fine, vdd):
    pts = np.array(np.meshgrid(*fine.axes, indexing="ij")).reshape(len(fine.axes), -1).T
    inside = np.all((pts >= 0) & (pts <= vdd), axis=1)
    got = coarse.many(pts[inside])
    ref = fine.values.reshape(-1)[inside]
    return float(np.max(np.abs(got - ref)) / np.max(np.abs(ref)))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="sg13g2_dfrbp_1")
    ap.add_argument("--arc", default="CLK:Q:rise")
    ap.add_argument("--corner", default="typ")
    a = ap.parse_args()
    kit = Kit()
    corner = kit.corner(a.corner)
    pin, out, edge = a.arc.split(":")
    keep = lambda x: x.name == a.arc
    r = Runner(kit, Path("build"), progress=False)
    (pc,) = build_cells(kit, corner, [a.cell], r, Path("build/grid_coarse"), arc_filter=keep, force=True)
    ex.DIV2, ex.DIV3 = 2 * ex.DIV2, 2 * ex.DIV3
    ex.N2 = ex.DIV2 + 2 * round(ex.MARGIN * ex.DIV2) + 1
    ex.N3 = ex.DIV3 + 2 * round(ex.MARGIN * ex.DIV3) + 1
    (pf,) = build_cells(kit, corner, [a.cell], r, Path("build/grid_fine"), arc_filter=keep, force=True)
    mc, mf = load(pc).arc(pin, out, edge), load(pf).arc(pin, out, edge)
    print(f"{a.cell} {a.arc} at {corner.name}: tables on the build's grid vs a grid twice as fine")
    for sc, sf in zip(mc.stages, mf.stages):
        n = "x".join(str(len(x)) for x in sc.table.axes)
        print(f"  stage {sc.node:<8} {n:>9}: worst interpolation error {table_error(sc.table, sf.table, mc.vdd):.2%} "
              f"of the largest current")
    n = "x".join(str(len(x)) for x in mc.out_table.axes)
    print(f"  output {mc.output:<7} {n:>9}: worst interpolation error "
          f"{table_error(mc.out_table, mf.out_table, mc.vdd):.2%} of the largest current")
    th = load(pc).thresholds
    dd, ds = [], []
    for fam, name, t, v in family_waves(mc.vdd, 2):
        if mc.pin_edge == "fall":
            v = mc.vdd - v
        for ld in (Load(1e-15), Load(4e-15, 300, 12e-15), Load(100e-15)):
            c, _ = calc(mc, th, t, v, ld)
            f, _ = calc(mf, th, t, v, ld)
            dd.append(abs(c.delay - f.delay) / f.delay)
            ds.append(abs(c.slew - f.slew) / f.slew)
    print(f"  delay: worst {max(dd):.2%}, median {np.median(dd):.2%}; slew: worst {max(ds):.2%}, "
          f"median {np.median(ds):.2%} over {len(dd)} cases (build's grid vs twice as fine)")


if __name__ == "__main__":
    main()
