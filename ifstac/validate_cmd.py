"""`ifstac validate`: the command's flow (CSM or its ngspice playback against direct ngspice,
the table, the report and the CSV); the work is in validate.py and playback.py."""
from __future__ import annotations

from pathlib import Path

from .errors import InputError
from .fileio import cell_list as _cell_list, write_atomic as _write_atomic


def cmd_validate(args) -> int:
    import time
    from .kit import Kit, reference_step
    from .sim import Runner
    from .validate import (CELLS, _stats, arc_items, caught, failures, no_edge, not_measured, pct, report_md,
                           summarise, validate)
    from .views import view_from_args
    view = view_from_args(args)
    if args.playback and view.extracted:
        raise InputError("--playback plays back schematic-view models only (drop --view extracted)")
    if args.per_family < 1 or args.loads < 1:
        raise InputError("--per-family and --loads must be 1 or more")
    kit = Kit()
    corner = kit.corner(args.corner)
    cells = _cell_list(args.cells, CELLS)
    runner = Runner.from_args(kit, args)
    t0 = time.perf_counter()
    rep_kw = {}
    if args.playback:
        from .playback import playback, report_kw
        pts, calc = playback(kit, corner, cells, runner, Path(args.build), per_family=args.per_family,
                             loads_per_wave=args.loads, jobs=args.jobs)
        rep_kw = report_kw(args, corner, calc)
    else:
        pts = validate(kit, corner, cells, runner, Path(args.build), per_family=args.per_family,
                       loads_per_wave=args.loads, jobs=args.jobs, view=view)
    secs = time.perf_counter() - t0
    stats = summarise(pts)
    what = "playback" if args.playback else "CSM"
    title = f"{'playback ' if args.playback else ''}validation at {corner.name}" + (
        ", extracted view" if view.extracted else "")
    print(f"{title}: {len(pts)} cases")
    import numpy as np
    print(f"  {'arc':<34} {'n':>4} {'delay med':>9} {'p95':>8} {'worst':>8} {'slew med':>9} {'p95':>8} {'worst':>8}")
    for arc in stats:
        allp = [p for p in pts if f"{p.cell} {p.arc}" == arc]
        d = _stats([p.delay_err for p in allp])
        s = _stats([p.slew_err for p in allp])
        print(f"  {arc:<34} {len(allp):>4} {pct(d[0]):>9} {pct(d[1]):>8} {pct(d[2]):>8} "
              f"{pct(s[0]):>9} {pct(s[1]):>8} {pct(s[2]):>8}")
    from .validate import history_lines
    for line in history_lines(pts)[1:]:
        print("  " + line if line else "")
    if args.playback:
        print(rep_kw["summary"])
    figures = []
    if args.report and not args.playback and caught(pts):
        from .locate import locate, report_lines       # where each arc above the bar departs from SPICE
        located = locate(kit, corner, runner, Path(args.build), pts, args.per_family, args.loads, view=view)
        rep_kw["extra"] = report_lines(located)
        for line in rep_kw["extra"]:
            if line.startswith("- "):
                print("  " + line[2:])
    if args.report:
        from .plots import plot_histograms
        rep = Path(args.report)
        figdir = rep.parent / "figures"
        for cell in cells:
            errs = {p.arc: ([], []) for p in pts if p.cell == cell}
            for p in pts:
                if p.cell == cell:
                    errs[p.arc][0].append(100 * p.delay_err if np.isfinite(p.delay_err) else 100.0)
                    errs[p.arc][1].append(100 * p.slew_err if np.isfinite(p.slew_err) else 100.0)
            f = plot_histograms(figdir / f"{rep.stem}_{cell}.png", errs,
                                f"{cell} at {corner.name}: {what} vs ngspice, %")
            figures.append(str(f.relative_to(rep.parent)))
        _write_atomic(rep, report_md(pts, corner, cells, secs, runner.runs, figures, args.per_family, args.loads,
                                     runner.hits, view=view, step=reference_step(kit, corner) * corner.tscale,
                                     **{k: v for k, v in rep_kw.items() if k != "summary"}))
        print(f"report: {rep}")
    if args.csv:
        rows = ["cell,arc,state,history,family,wave,load,spice_delay,spice_slew,csm_delay,csm_slew,delay_err,slew_err"]
        for p in pts:
            rows.append(f"{p.cell},{p.arc},{p.state},{p.history},{p.family},{p.wave},{p.load},{p.spice_delay:.6e},{p.spice_slew:.6e},"
                        f"{'' if p.csm_delay is None else f'{p.csm_delay:.6e}'},"
                        f"{'' if p.csm_slew is None else f'{p.csm_slew:.6e}'},{p.delay_err:.5f},{p.slew_err:.5f}")
        _write_atomic(Path(args.csv), "\n".join(rows) + "\n")
    fails, by_value, dead = failures(pts), caught(pts), no_edge(pts)
    problems = []
    if not args.playback:      # the left-out table (ifstac.leftout) judges the CSM's own misses
        from .leftout import judge, left_out, read_table
        rows = read_table(kit=kit)
        problems = judge(rows, "validate", corner, view.name, arc_items(pts),
                         own_cases=lambda r: r.same_cases(corner, args.per_family, args.loads))
        listed = left_out(rows, corner, view.name)
        for it in arc_items(pts):
            for r in listed.get(it.cell, []) + listed.get("*", []):
                if r.covers(it.cell, it.arc) and r.figure == "validate":
                    print(f"left out ({r.text()}): {it.cell} {it.arc} measures {pct(it.error)} here")
        for line in problems:
            print(line)
    if fails:
        if by_value:
            print("FAIL: above the 5% bar: " + ", ".join(f"{k} ({pct(v)})" for k, v in by_value.items()))
        if dead:
            print("FAIL: no output edge from the model on: " + ", ".join(dead))
        if not_measured(pts):
            print("FAIL: a delay or slew not measured (not a number) on: " + ", ".join(not_measured(pts)))
        return 1
    if problems:
        print("FAIL: the left-out table is stale (above)")
        return 1
    print("PASS: every case within 5% in delay and slew")
    return 0
