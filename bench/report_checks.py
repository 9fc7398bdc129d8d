"""Timing checks through the CSM against the transistor-level bisection: reports/checks_typ.md.

For every cell, check (setup, hold; recovery, removal with --kinds) and side (rise, fall):
the state is the one `ifstac.constraint.characterise` would table (the largest transistor-
level value at the constraint index's second point among the candidate states), then at
each chosen point of the kit's CONSTRAINT_4x4 index both searches run in that state at the
same slews: the transistor-level bisection (ifstac.constraint, ngspice) and the same
bisection on CSM runs (ifstac.dcalc.checks, the check model of ifstac.csm.checkmodel).
Bar: |CSM - SPICE| within max(5% of SPICE, 2 ps) at every point.

Costs per point: runs and seconds.  SPICE seconds are each run's ngspice time (the run
folder's deck.sp written to result.json written; one ngspice process, one thread; cached
runs keep the time they took when they ran); CSM seconds are the point's share of the
wall time of each batch of the integrator it was in.  The model build (training
bisections and group tables, ngspice) is reported per cell beside them.

    python3 bench/report_checks.py --jobs 4                       # all six cells
    python3 bench/report_checks.py --cells sg13g2_dfrbp_1 --points all
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ifstac.constraint import CheckBench, candidate_checks, pick_point, run_worst_searches, start_search  # noqa: E402
from ifstac.csm.checkmodel import (DIVS, FLOATING, MILLER_KNOTS, TRAIN_SLEWS, build_family, family_key,  # noqa: E402
                                   model_file, run_training)
from ifstac.dcalc import checks as ck  # noqa: E402
from ifstac.emit import template_indices  # noqa: E402
from ifstac.kit import Kit  # noqa: E402
from ifstac.sim import Runner  # noqa: E402
from ifstac.worst import open_bench  # noqa: E402

CELLS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1",
         "sg13g2_slgcp_1"]
POINTS = {"all": [(i, j) for i in range(4) for j in range(4)],
          "five": [(0, 0), (1, 1), (0, 3), (3, 0), (3, 3)],
          "four": [(0, 0), (1, 1), (0, 3), (3, 0)]}
PCT, FLOOR = 0.05, 2e-12


def run_seconds(deck: str) -> float:
    d = Path(deck).parent
    return (d / "result.json").stat().st_mtime - (d / "deck.sp").stat().st_mtime


def worst_states(b, cands: dict, idx, runner) -> tuple[dict, dict]:
    """key -> the candidate check with the largest SPICE value at the pick point (as
    constraint.characterise), and key -> the runs that choice took."""
    st, par = b.explore()
    keys = [k for k, v in cands.items()]
    s = pick_point(idx)
    groups = [[start_search(CheckBench(b, c, s, s, par)) for c in cands[k]] for k in keys]
    multi = [(k, g) for k, g in zip(keys, groups) if len(g) > 1]
    out = {k: cands[k][0] for k in keys}
    cost = {k: 0 for k in keys}
    if multi:
        res = run_worst_searches([g for _, g in multi], runner)
        for (k, g), (w, v) in zip(multi, res):
            out[k] = cands[k][w]
            cost[k] = sum(x.runs for x in g)
    return out, cost


def report_cell(kit, corner, cell, kinds, points, runner, build, lines, summary, pins=None):
    b = open_bench(kit, corner, cell)
    st, par = b.explore()
    idx = [x * corner.header.time_unit for x in template_indices(corner)["constraint"][0]]
    allc = candidate_checks(b, st)
    cands = {k: v for k, v in allc.items() if k[0] in kinds and (pins is None or k[1] in pins)}
    if not cands:
        return
    chosen, wcost = worst_states(b, cands, idx, runner)
    # models, one per family
    fams: dict = {}
    for k, c in chosen.items():
        fams.setdefault(family_key(c, b), []).append(c)
    models, bcost = {}, []
    for fk, checks in fams.items():
        runs0 = runner.runs
        m = build_family(b, par, checks, runner, build)
        P = ck.Packed(m)
        for c in checks:
            models[c] = P
        secs = sum(run_seconds(d) for d in m.decks)
        bcost.append((fk, checks, m, len(m.decks), secs, runner.runs - runs0))
    # SPICE bisections (cached decks are read back), keeping every run for its cost
    keys = sorted(chosen, key=lambda k: (k[1], k[0] != "setup" and k[0] != "recovery", k[0], k[2]))
    sp_searches, meta = [], []
    for k in keys:
        for i, j in points:
            sp_searches.append(start_search(CheckBench(b, chosen[k], idx[i], idx[j], par)))
            meta.append((k, i, j))
    kept = run_training(sp_searches, runner, desc=f"{cell} spice checks")
    # CSM bisections, all in one lock step
    pts = [ck.start_point(models[chosen[k]], b, chosen[k], idx[i], idx[j], par) for k, i, j in meta]
    t0 = time.perf_counter()
    ck.run_points(pts)
    csm_wall = time.perf_counter() - t0
    lines += [f"## {cell}", ""]
    for fk, checks, m, nd, secs, fresh in bcost:
        lines.append(f"- Model `{model_file(Path(build), b, checks).name}` ({', '.join(c.name for c in checks)}): "
                     f"{len(m.nodes)} integrated nodes ({', '.join(m.nodes)}), held {m.held or 'none'}, "
                     f"{len(m.groups)} group tables; built from {nd} ngspice runs "
                     f"({len(m.groups)} table decks, {len(m.cmeas)} capacitance ramps, "
                     f"{nd - len(m.groups) - len(m.cmeas)} training runs) taking {secs:.0f} s of "
                     f"ngspice time; floating in training (capacitances scaled to their ramps): "
                     f"{', '.join(f'{n} (table current {m.drive[n]:.1e} of its charging current)' for n in m.floating) or 'none'}; "
                     f"worst C(V) fit residual {max(m.fit_rms.values()):.3f} ({max(m.fit_rms, key=m.fit_rms.get)}).")
    multi = {k: v for k, v in wcost.items() if v}
    if multi:
        lines.append(f"- Worst state chosen by the transistor bisection at the index's second point: "
                     + "; ".join(f"{k[0]} {k[1]} {k[2]}: {b.state_label(chosen[k].state)} ({v} runs)"
                                 for k, v in multi.items()))
    lines += ["", "| check | pin | side | state | point | constrained / related (ns) | CSM (ps) | SPICE (ps) | "
                  "error (ps) | error (%) | bar (ps) | pass | CSM runs | CSM s | SPICE runs | SPICE s |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (k, i, j), s, runs, p in zip(meta, sp_searches, kept, pts):
        v_sp, v_cs = s.value, p.search.value
        err = v_cs - v_sp
        bar = max(PCT * abs(v_sp), FLOOR)
        ok = abs(err) <= bar
        sp_s = sum(run_seconds(d) for *_, d in runs)
        pct = f"{100 * err / abs(v_sp):+.2f}" if v_sp else "n/a"
        lines.append(f"| {k[0]} | {k[1]} | {k[2]} | {b.state_label(chosen[k].state)} | ({i},{j}) | "
                     f"{idx[i] * 1e9:.4g} / {idx[j] * 1e9:.4g} | {v_cs * 1e12:.2f} | {v_sp * 1e12:.2f} | "
                     f"{err * 1e12:+.2f} | {pct} | {bar * 1e12:.2f} | {'pass' if ok else '**FAIL**'} | "
                     f"{p.search.runs} | {p.seconds:.3f} | {s.runs} | {sp_s:.1f} |")
        summary.append(dict(cell=cell, kind=k[0], pin=k[1], side=k[2], i=i, j=j, csm=v_cs, spice=v_sp, err=err,
                            bar=bar, ok=ok, csm_runs=p.search.runs, csm_s=p.seconds, sp_runs=s.runs, sp_s=sp_s))
    n = len(meta)
    lines += ["", f"{n} points; CSM bisections in one batch: {csm_wall:.1f} s wall ({csm_wall / n:.3f} s per point).",
              ""]


def tolerance_study(kit, corner, runner, build, lines):
    """Every D check of sg13g2_dfrbp_1 at (0,0) and (1,1) under several integrator tolerances."""
    cell = "sg13g2_dfrbp_1"
    b = open_bench(kit, corner, cell)
    st, par = b.explore()
    idx = [x * corner.header.time_unit for x in template_indices(corner)["constraint"][0]]
    cands = candidate_checks(b, st)
    checks = [cands[(k, "D", e)][0] for k in ("setup", "hold") for e in ("rise", "fall")]
    P = ck.Packed(build_family(b, par, checks, runner, build))
    rows = {}
    for rtol, atol in ((1e-5, 1e-6), (1e-4, 1e-5), (1e-3, 1e-4), (3e-3, 3e-4)):
        pts = [ck.start_point(P, b, c, idx[i], idx[i], par) for c in checks for i in (0, 1)]
        t0 = time.perf_counter()
        vals = ck.run_points(pts, rtol=rtol, atol=atol)
        rows[(rtol, atol)] = (np.array(vals), np.array([p.search.ref for p in pts]), time.perf_counter() - t0)
    base_v, base_r, _ = rows[(1e-5, 1e-6)]
    lines += ["## Integrator tolerance", "",
              "The eight D checks of sg13g2_dfrbp_1 at index points (0,0) and (1,1), against rtol 1e-5 / atol 1 uV "
              "(the bisection itself stops at 1 ps):", "",
              "| rtol | atol (V) | worst value change (ps) | worst reference delay change (ps) | wall (s) |",
              "|---|---|---|---|---|"]
    for (rtol, atol), (v, r, w) in rows.items():
        mark = "**" if (rtol, atol) == (ck.RTOL, ck.ATOL) else ""
        lines.append(f"| {mark}{rtol:g}{mark} | {mark}{atol:g}{mark} | {np.max(np.abs(v - base_v)) * 1e12:.2f} | "
                     f"{np.max(np.abs(r - base_r)) * 1e12:.3f} | {w:.1f} |")
    lines.append("")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--kinds", default="setup,hold")
    ap.add_argument("--points", default=None, help="all | five | four (default: all for sg13g2_dfrbp_1, five "
                                                   "otherwise)")
    ap.add_argument("--pins", default=None, help="only checks of these constrained pins (comma-separated)")
    ap.add_argument("--restrict", action="append", default=[], metavar="CELL=PINS@POINTS",
                    help="for one cell only the checks of PINS (comma-separated) at POINTS (all|five|four)")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--out", default=None, help="default reports/checks_<corner>.md")
    ap.add_argument("--no-tolerances", action="store_true")
    a = ap.parse_args(argv)
    kit = Kit()
    corner = kit.corner(a.corner)
    a.out = a.out or str(ROOT / "reports" / f"checks_{corner.name}.md")
    runner = Runner(kit, Path(a.build), jobs=a.jobs, progress=False)
    kinds = a.kinds.split(",")
    body, summary = [], []
    t0 = time.time()
    restrict = {}
    for r in a.restrict:
        cell, _, rest = r.partition("=")
        pins, _, pts = rest.partition("@")
        restrict[cell] = (pins.split(",") if pins else None, pts or None)
    for cell in a.cells.split(","):
        rp, rpts = restrict.get(cell, (None, None))
        name = rpts or a.points or ("all" if cell == "sg13g2_dfrbp_1" else "five")
        pins = rp or (a.pins.split(",") if a.pins else None)
        report_cell(kit, corner, cell, kinds, POINTS[name], runner, a.build, body, summary, pins)
        print(f"{cell}: done ({time.time() - t0:.0f} s)", file=sys.stderr)
    if not a.no_tolerances and "sg13g2_dfrbp_1" in a.cells.split(","):
        tolerance_study(kit, corner, runner, a.build, body)
    corner_vdd = corner.voltage
    ok = [s for s in summary if s["ok"]]
    errs = np.array([abs(s["err"]) for s in summary]) * 1e12
    rel = [abs(s["err"] / s["spice"]) * 100 for s in summary if s["spice"]]
    head = [f"# Timing checks through the CSM against the transistor-level bisection ({corner.name})", "",
            "Each value is the smallest separation that passes the criterion of `ifstac.constraint` (10% CLK->Q "
            "pushout over the run's own far-apart reference, or 10% VDD glitch where the output must hold), found "
            "by bisection to 1 ps: on ngspice runs of the kit netlist (SPICE) and on runs of the check model "
            "(CSM: `ifstac.csm.checkmodel`, integrated by `ifstac.dcalc.checks`), in the same state (the worst "
            "candidate state of the transistor search at the index's second point, as `emit` tables it) at the "
            "same constrained and related transitions (the kit's CONSTRAINT_4x4 index, ideal linear ramps, 5 fF "
            "on every output). The CSM's reference delay is its own far-apart run. "
            f"Bar: |error| within max(5% of SPICE, 2 ps) at every point. Training runs of the models: the "
            f"transistor bisections at (constrained, related) transitions "
            f"{', '.join(f'({p * 1e9:g}, {r * 1e9:g}) ns' for p, r in TRAIN_SLEWS)}, none an index point.", "",
            "Check models (`ifstac/csm/checkmodel.py`): every net that moves in the family's training runs is "
            "integrated (stack nets included), one `.dc` table per transistor group (at most three axes: "
            f"{', '.join(f'{d}-D on {1000 * corner_vdd / DIVS[d]:.0f} mV' for d in sorted(DIVS))}), C(V) per node and "
            f"a Miller capacitance per neighbouring pair piecewise linear in the voltage across it "
            f"({MILLER_KNOTS} knots), fitted by NNLS; each node's C(V) also measured by a ramp across the rails "
            f"and back of its transistors alone, the rest at the rest point, and a node whose table currents in "
            f"training are under {100 * FLOATING:g}% of its measured charging current (moved by coupling alone, "
            f"its capacitances' scale unseen) fitted with its ramp and scaled to it. Integrator: TR-BDF2 (rtol {ck.RTOL:g}, atol {ck.ATOL:g} V), "
            f"engine {'numba (`ifstac/dcalc/checks_jit.py`)' if ck.JIT else 'numpy (`ifstac/dcalc/checks.py`)'}.", "",
            f"**{len(ok)} of {len(summary)} points within the bar**; |error| median {np.median(errs):.2f} ps, "
            f"worst {errs.max():.2f} ps; relative median {np.median(rel):.2f}%. "
            f"CSM {np.mean([s['csm_runs'] for s in summary]):.1f} runs and "
            f"{np.mean([s['csm_s'] for s in summary]):.3f} s per point; SPICE "
            f"{np.mean([s['sp_runs'] for s in summary]):.1f} runs and "
            f"{np.mean([s['sp_s'] for s in summary]):.1f} s of ngspice per point.", ""]
    fails = [s for s in summary if not s["ok"]]
    if fails:
        head += ["Points outside the bar:", ""] + [
            f"- {s['cell']} {s['kind']} {s['pin']} {s['side']} ({s['i']},{s['j']}): CSM {s['csm'] * 1e12:.2f} ps, "
            f"SPICE {s['spice'] * 1e12:.2f} ps, error {s['err'] * 1e12:+.2f} ps (bar {s['bar'] * 1e12:.2f} ps)"
            for s in fails] + [""]
    tail = ["---", "", f"Regenerate: `python3 bench/report_checks.py {' '.join(argv or sys.argv[1:])}`".rstrip() +
            f" (this run: {time.time() - t0:.0f} s, {runner.runs} new ngspice runs, {runner.hits} cached)."]
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text("\n".join(head + body + tail) + "\n")
    print(f"wrote {a.out}: {len(ok)}/{len(summary)} within the bar", file=sys.stderr)
    return 0 if not fails else 1


if __name__ == "__main__":
    sys.exit(main())
