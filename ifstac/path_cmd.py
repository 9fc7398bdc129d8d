"""`ifstac path`: the command's flow (options in, table or JSON out); the timing is in path.py."""
from __future__ import annotations

import hashlib
import json
import sys
from pathlib import Path

from .errors import IfstacError, InputError
from .units import eng, parse_spice


def cmd_path(args) -> int:
    """`ifstac path`: parse the options, time every path edge three ways, print."""
    from .csm.build import build_cells
    from .csm.direct import parse_load
    from .csm.model import load
    from .kit import Kit
    from .path import (clock_edge, csm_arrivals, design_paths, open_design, path_edges, path_misses, side,
                       spice_arrivals, spice_deck, sta_arrivals, write_wires)
    from .sim import Runner
    from .views import view_from_args
    view = view_from_args(args)
    kit = Kit()
    corner = kit.corner(args.corner)
    against = [a for a in args.against.split(",") if a and a != "none"]
    bad = [a for a in against if a not in ("spice", "sta")]
    if bad:
        raise InputError(f"--against {args.against!r}: expected a comma list of spice, sta (or none)")
    wire = parse_load(args.wire) if args.wire else None
    if args.spef and wire is None:
        raise InputError("--spef: there is no wire to write; give --wire too")
    d = open_design(kit, Path(args.netlist))
    thr = corner.header.thresholds()
    vdd = corner.voltage
    period = parse_spice(args.period, "--period")
    lib = Path(args.lib) if args.lib else Path(args.build) / "lib" / f"ifstac_{corner.name}{view.lib_suffix}.lib"
    if args.wave:
        from .waveform import check_wave, read_wave
        t, v, rows = read_wave(Path(args.wave))
        check_wave(args.wave, t, v, rows, vdd, thr["input_threshold_rise"], True)
        clk = clock_edge(vdd, thr, None, (t, v))
        clk_slew = _wave_slew(clk, vdd, thr)
    else:
        clk_slew = parse_spice(args.clock_slew, "--clock-slew")
        clk = clock_edge(vdd, thr, clk_slew)
    if args.worst is not None:
        if args.worst < 1:
            raise InputError("--worst must be 1 or more")
        if not lib.is_file():
            raise InputError(f"{lib}: no Liberty for OpenSTA to name the worst paths; run `ifstac emit --lib` first "
                             f"or give --lib")
        from .worst_paths import worst_paths
        setup, hold = worst_paths(lib, d, args.worst, clk_slew, period, corner.header.time_unit)
        paths = setup + hold
    else:
        paths = design_paths(d)
    if not paths:
        raise InputError(f"{args.netlist}: no flop-to-flop path")
    runner = Runner.from_args(kit, args)
    cells = sorted({i.cell for i in d.netlist.instances})
    models = {m.cell: m for m in (load(p) for p in build_cells(kit, corner, cells, runner, Path(args.build),
                                                                  view=view))}
    spef = None
    if wire is not None:
        spef = Path(args.spef) if args.spef else Path(args.build) / "path" / f"{d.netlist.name}.spef"
        write_wires(spef, d, wire)
    edges = [pe for p in paths for pe in path_edges(d, p, models)]
    live = [pe for pe in edges if not pe.blocked]
    for pe, x in zip(live, csm_arrivals(live, d, models, thr, clk, wire, threads=args.jobs)):
        pe.csm = x
    if "spice" in against:
        decks, meta = [], []
        for p in paths:
            mine = [pe for pe in live if pe.path is p]
            groups = {}
            for pe in mine:
                key = tuple(sorted((h.inst, k, v) for h in pe.hops for k, v in h.side.items()))
                groups.setdefault(key, []).append(pe)
            for k, grp in enumerate(groups.values()):
                via = '-'.join(h.inst for h in grp[0].hops[1:]) or 'direct'
                if len(via) > 60:          # a run folder's name stays short: the first and last stage, a hash
                    via = f"{grp[0].hops[1].inst}-{len(grp[0].hops) - 1}st-{grp[0].hops[-1].inst}-" \
                          f"{hashlib.sha1(via.encode()).hexdigest()[:8]}"
                name = f"path_{d.netlist.name}{view.model_suffix}_{corner.name}_{p.start.name}-{p.end.name}-{p.end_pin}_" \
                       f"{via}_{k}"
                dk, info = spice_deck(kit, corner, d, p, grp, clk, wire, name, view)
                decks.append(dk)
                meta.append((grp, info))
        for (grp, info), res in zip(meta, runner.run_all(decks, desc="path decks")):
            spice_arrivals(res, info, grp, thr, vdd)
    if "sta" in against or lib.is_file():
        if not lib.is_file():
            raise InputError(f"{lib}: no Liberty for OpenSTA and the setup times; run `ifstac emit --lib` first "
                             f"or give --lib")
        from .liberty.reader import read_liberty
        from .path import setup_time
        lg = read_liberty(lib)
        for pe in live:
            pe.setup = setup_time(lg, pe, thr, vdd, clk_slew, corner.header.time_unit)
        if "sta" in against:
            warns = sta_arrivals(lib, d, live, clk_slew, period, Path(args.sdf) if args.sdf else None,
                                 corner.header.time_unit, spef)
            if warns:
                raise IfstacError(f"OpenSTA warned on {args.netlist}: {warns[0]}")
    rows = []
    for pe in edges:
        r = {"check": pe.path.check or None, "startpoint": f"{pe.path.start.name}/{pe.path.clock_pin}",
             "endpoint": f"{pe.path.end.name}/{pe.path.end_pin}",
             "through": [h.inst for h in pe.hops[1:]], "through_pins": [f"{h.inst}/{h.pin}" for h in pe.hops[1:]],
             "launch_edge": pe.launch_edge,
             "end_edge": pe.end_edge, "csm": pe.csm, "spice": pe.spice, "sta": pe.sta, "setup": pe.setup,
             "slack_csm": None if pe.csm is None or pe.setup is None else period - pe.setup - pe.csm}
        if pe.blocked:
            r["blocked"] = pe.blocked
        rows.append(r)
    if args.json:
        print(json.dumps(rows, indent=1))
    else:
        print(f"{args.netlist} at {corner.name}: {len(paths)} paths, clock "
              f"{'from ' + args.wave if args.wave else 'ramp ' + eng(clk_slew, 's')}, period {eng(period, 's')}")
        print(f"{'path':<38} {'edge':<9} {'CSM':>9} {'SPICE':>9} {'STA':>9} {'CSM err':>8} {'STA err':>8} {'slack':>9}"
              f"   (err: o optimistic, p pessimistic)")
        for r, pe in zip(rows, edges):
            nm = (f"{pe.path.check} " if pe.path.check else "") + pe.path.name
            if pe.blocked:
                print(f"{nm:<38} {pe.launch_edge[0]}->{pe.end_edge[0]:<6} blocked: {pe.blocked}")
                continue
            f = lambda x: "-" if x is None else f"{x * 1e12:.1f}p"
            e = lambda x: "-" if x is None or pe.spice is None else \
                f"{100 * (x - pe.spice) / pe.spice:+.1f}%{side(pe.path.check, x - pe.spice)[0]}"
            print(f"{nm:<38} {pe.launch_edge[0]}->{pe.end_edge[0]:<6} {f(pe.csm):>9} {f(pe.spice):>9} "
                  f"{f(pe.sta):>9} {e(pe.csm):>8} {e(pe.sta):>8} {f(r['slack_csm']):>9}")
    misses = path_misses(edges, against, sta_judged=not args.wave)
    for line in misses:
        print(line, file=sys.stderr if args.json else sys.stdout)
    return 1 if misses else 0


def _wave_slew(clk, vdd, thr):
    from .measure import transition_time
    s = transition_time(clk[0], clk[1], vdd, thr["slew_lower_rise"], thr["slew_upper_rise"], +1, thr["slew_derate"])
    if s is None:
        raise InputError("--wave: the clock edge does not pass both slew thresholds")
    return s
