"""What `ifstac supply` reports beside VDD_min, each checked against direct ngspice:

- summary: the critical path at VDD_min, its CSM arrival, the gate-sum estimate of
  Subthreshold CMOS Cell Library by 22 nm FDSOI Technology, section 4.4 (its equations 18-20: the sum of the single gates' worst delays, each from the
  worst-case walk of `ifstac worst` at that VDD), the same path as one transistor-level deck,
  and the bisection of VDD on SPICE alone;
- validate_at: the CSM of every arc on the critical path against direct ngspice at VDD_min
  on the unseen waveform families (the 5% bar of `ifstac validate`);
- degradation: delay at VDD_min over delay at the top of the range, per hop of the path (CSM
  path and path deck) and per arc of every cell used (the CSM driven and loaded as in the
  worst bench, beside that bench's transistor-level transient), and the worst-state leakage
  (`.op`) of each cell at both VDDs;
- report_md: the markdown report.
"""
from __future__ import annotations

import math
from pathlib import Path

from .errors import MeasureError
from .supply import DRIVER, GRID, Search, Supply


def _ns(x) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e9:.4f}"


def _same_edge(p, et):
    return next(e for e in p.timings if e.pe.path is et.pe.path and e.pe.launch_edge == et.pe.launch_edge)


# --- the seed's estimate -----------------------------------------------------------
def worst_reports(s: Supply, corner) -> dict:
    """`ifstac worst` of every cell of the design at the corner (gates walked in full)."""
    if corner.name not in s.worst:
        from .worst import run_worst
        s.worst[corner.name] = {c: run_worst(s.kit, corner, c, s.runner, view=s.view,
                                             combinational=c not in s.d.sequential) for c in s.cells}
    return s.worst[corner.name]


def gate_worst(rep, clock_pin: str | None = None) -> float:
    """A cell's worst delay in the worst bench; for a flop, over the transitions its clock causes."""
    ds = [sw.delay for t in rep.transitions for sw in t.switches if clock_pin is None or clock_pin in sw.cause]
    if not ds:
        raise MeasureError(f"{rep.cell} at {rep.corner}: no switching transition for the gate-sum estimate")
    return max(ds)


def gate_sum(s: Supply, corner, et) -> tuple[float, list]:
    reps = worst_reports(s, corner)
    pe = et.pe
    terms = [(pe.hops[0].cell, gate_worst(reps[pe.hops[0].cell], pe.path.clock_pin))]
    terms += [(h.cell, gate_worst(reps[h.cell])) for h in pe.hops[1:]]
    return sum(x for _, x in terms), terms


# --- summary -----------------------------------------------------------------------
def summary(s: Supply, res: Search, against: list[str], say) -> dict:
    p = res.at(res.vdd_min)
    c = p.crit
    est, terms = gate_sum(s, p.corner, c)
    out = {"vdd_min_csm": res.vdd_min, "path": c.pe.path.name, "launch_edge": c.pe.launch_edge,
           "end_edge": c.pe.end_edge, "csm_arrival": c.arrival, "setup": c.setup, "slack": p.slack,
           "gate_sum": est, "probes_csm": [(q.vdd, q.slack) for q in res.probes],
           "side_inputs": {f"{h.inst}.{k}": v for h in c.pe.hops for k, v in h.side.items()}}
    say(f"VDD_min (CSM): {res.vdd_min:.3f} V: {c.pe.path.name}, launch {c.pe.launch_edge}, capture {c.pe.end_edge}")
    say(f"  CSM arrival {_ns(c.arrival)} ns + setup {_ns(c.setup)} ns (transistor bisection) = {_ns(c.need)} ns; "
        f"slack {p.slack * 1e12:+.1f} ps")
    say(f"  gate-sum estimate (seed eq. 18-20, worst-bench delays at {res.vdd_min:.3f} V): {_ns(est)} ns = "
        + " + ".join(f"{_ns(x)} ({cell.replace('sg13g2_', '')})" for cell, x in terms))
    if "spice" not in against:
        return out
    sp = s.spice_probe(res.vdd_min, c.pe.path, s.models(p.corner))
    se = _same_edge(sp, c)
    err = (c.arrival - se.arrival) / se.arrival
    out.update(spice_arrival=se.arrival, spice_setup=se.setup, csm_error=err)
    say(f"  SPICE path deck at {res.vdd_min:.3f} V: arrival {_ns(se.arrival)} ns; CSM {err:+.2%} (bar 10%)")
    sres = spice_search(s, res, c.pe.path, say)
    out["vdd_min_spice"] = sres.vdd_min
    out["probes_spice"] = [(q.vdd, q.slack) for q in sres.probes]
    if sres.vdd_min is not None:
        diff = res.vdd_min - sres.vdd_min
        out["vdd_diff"] = diff
        say(f"VDD_min (SPICE): {sres.vdd_min:.3f} V; CSM - SPICE {diff * 1e3:+.0f} mV (bar 20 mV)")
    return out


def spice_search(s: Supply, res: Search, path, say) -> Search:
    """Bisection of VDD with the path timed by its transistor-level deck alone.  The bracket
    starts 20 mV either side of the CSM's VDD_min and widens (doubling) until SPICE itself
    shows its low end failing and its high end passing; both ends are always run."""
    models = s.models(s.corner_at(res.vdd_min))
    probe = lambda v: s.spice_probe(v, path, models)
    probes = []
    top = res.probes[0].vdd
    w = 4
    while True:
        lo = max(res.probes[1].vdd, res.vdd_min - w * GRID)
        hi = min(top, res.vdd_min + w * GRID)
        got = {}
        for v in (hi, lo):
            got[v] = probe(v)
            probes.append(got[v])
            say(_line_spice(got[v]))
        if got[hi].meets and not got[lo].meets:
            break
        if (hi >= top and not got[hi].meets) or (lo <= res.probes[1].vdd and got[lo].meets):
            sr = s.search(probe, res.probes[1].vdd, top, "SPICE", log=lambda q: say(_line_spice(q)))
            sr.probes = probes + sr.probes
            return sr
        w *= 2
    ilo, ihi = round(lo / GRID), round(hi / GRID)
    while ihi - ilo > 1:
        mid = (ilo + ihi) // 2
        q = probe(mid * GRID)
        probes.append(q)
        say(_line_spice(q))
        if q.meets:
            ihi = mid
        else:
            ilo = mid
    return Search("SPICE", ihi * GRID, probes)


def _line_spice(p) -> str:
    return p.line("SPICE")


# --- validation at VDD_min -----------------------------------------------------------
def validate_at(s: Supply, res: Search, say) -> dict:
    from .validate import BAR, validate
    p = res.at(res.vdd_min)
    pe = p.crit.pe
    only = {(h.cell, f"{h.pin}:{h.out}:{h.edge}") for h in pe.hops}
    cells = sorted({c for c, _ in only})
    pts = validate(s.kit, p.corner, cells, s.runner, s.build, per_family=1, loads_per_wave=1, jobs=s.threads,
                   view=s.view, only=only)
    from .leftout import worst_abs
    worst = worst_abs([e for q in pts for e in (q.delay_err, q.slew_err)])    # NaN: not measured, not a pass
    ok = bool(worst <= BAR)
    say(f"validation of the path's {len(only)} arcs at {res.vdd_min:.3f} V (CSM vs direct ngspice, {len(pts)} unseen "
        f"waveforms): worst {worst:.2%} {'within' if ok else 'ABOVE'} the {BAR:.0%} bar")
    return {"cases": len(pts), "worst": worst, "pass": ok}


# --- degradation ----------------------------------------------------------------------
def spice_bench(rep, am):
    """The arc's transition in `ifstac worst`'s run: the arc's previous state (inputs and
    outputs), then only its pin flipped; (Transition, its Switch) or None."""
    inputs = list(rep.states[0].inputs)
    for t in rep.transitions:
        if any(t.before.get(k) != v for k, v in am.state.items()):
            continue
        if any(t.after[k] != (1 - am.state[k] if k == am.pin else am.state[k]) for k in inputs):
            continue
        for sw in t.switches:
            if sw.pin == am.output and sw.edge == am.edge:
                return t, sw
    return None


def csm_bench(models: dict, am, corner, tr) -> float | None:
    """The same arc's delay by its CSM, driven by the waveform the worst bench's driving
    inverter made at the pin in that transient (read from its wave file: from half an input
    interval before the pin's last threshold crossing), loaded by sg13g2_inv_1's receiver C(V)
    (the bench's 5 fF sits on that inverter's output).  Only the arc's model is between them."""
    from .csm.direct import Load
    from .dcalc.batch import Case, calc_many
    from .measure import crossings
    from .sim import read_wrdata
    from .worst import TSEP
    w = read_wrdata(Path(tr.deck).parent / "wave.txt")
    t, v = w["time"], w[f"v({am.pin.lower()})"]
    xs = [x for x, sg in crossings(t, v, am.vdd / 2) if sg == (1 if am.pin_edge == "rise" else -1)]
    if not xs:
        raise MeasureError(f"{tr.deck}: {am.pin} never crosses VDD/2 {am.pin_edge}")
    m = t >= xs[-1] - 0.5 * TSEP * corner.tscale
    ld = models[DRIVER].receiver("A", am.edge)
    ((tm, _),) = calc_many([Case(am, t[m] - t[m][0], v[m], Load(0.0), receivers=(ld,))],
                           corner.header.thresholds(), errors="none")
    return None if tm is None else tm.delay


def degradation(s: Supply, res: Search, say) -> dict:
    top = res.probes[0]
    low = res.at(res.vdd_min)
    c = low.crit
    out = {"top": top.vdd, "low": low.vdd, "hops": [], "arcs": [], "leakage": []}
    # per hop of the critical path
    ct = _same_edge(top, c)
    sp_top = s.spice_probe(top.vdd, c.pe.path, s.models(low.corner), settle=ct.arrival)
    sp_low = s.spice_probe(low.vdd, c.pe.path, s.models(low.corner))
    st, sl = _same_edge(sp_top, c), _same_edge(sp_low, c)

    def hop_delays(hops):
        prev, outd = 0.0, []
        for x in hops:
            outd.append(None if x is None or prev is None else x - prev)
            prev = x
        return outd

    cols = [hop_delays(x.hops) for x in (ct, c, st, sl)]
    for k, h in enumerate(c.pe.hops):
        a, b, e, f = (col[k] for col in cols)
        out["hops"].append({"inst": h.inst, "cell": h.cell, "arc": f"{h.pin}:{h.out}:{h.edge}",
                            "csm_top": a, "csm_low": b, "spice_top": e, "spice_low": f})
    out["path"] = {"csm_top": ct.arrival, "csm_low": c.arrival, "spice_top": st.arrival, "spice_low": sl.arrival}
    # per arc of every cell used
    mt, ml = s.models(top.corner), s.models(low.corner)
    wt, wl = worst_reports(s, top.corner), worst_reports(s, low.corner)
    for cell in s.cells:
        for am_t in mt[cell].arcs:
            am_l = ml[cell].arc(am_t.pin, am_t.output, am_t.edge)
            row = {"cell": cell, "arc": f"{am_t.pin}:{am_t.output}:{am_t.edge}"}
            for tag, am, rep, models, corner in (("top", am_t, wt[cell], mt, top.corner),
                                                 ("low", am_l, wl[cell], ml, low.corner)):
                got = spice_bench(rep, am)
                if got is None:
                    raise MeasureError(f"{cell} at {corner.name}: `worst` has no transition for the arc {row['arc']}")
                row[f"spice_{tag}"] = got[1].delay
                row[f"csm_{tag}"] = csm_bench(models, am, corner, got[0])
            out["arcs"].append(row)
        lt = max(x.leakage for x in wt[cell].states)
        ll = max(x.leakage for x in wl[cell].states)
        out["leakage"].append({"cell": cell, "top": lt, "low": ll,
                               "top_state": next(x.when for x in wt[cell].states if x.worst),
                               "low_state": next(x.when for x in wl[cell].states if x.worst)})
    say(f"degradation {low.vdd:.3f} V over {top.vdd:.3f} V: path x{c.arrival / ct.arrival:.2f} (CSM), "
        f"x{sl.arrival / st.arrival:.2f} (SPICE); per arc and leakage in the report")
    return out


def _ratio(a, b):
    return None if a is None or b is None or b == 0 else a / b


def _r(x) -> str:
    return "-" if x is None else f"{x:.2f}"


# --- the report ----------------------------------------------------------------------------
def report_md(runs: list, base, command: str | None = None, notes=()) -> str:
    """runs: (netlist, clock, out dict of cmd_supply) each."""
    L = [f"# Supply search at {base.section} {base.temperature:g} C", ""]
    L += ["The lowest VDD at which each adder's critical register-to-register path meets the clock "
          "(`ifstac supply`), after *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology*, section 4.4: VDD bisected on a 5 mV grid, "
          "models built at every probed VDD (a custom corner), the path timed by its cells' CSMs "
          "(waveforms propagated stage by stage, side inputs at the seed's worst case: a_i != b_i at every "
          "full adder), plus the capture flop's setup by transistor-level bisection (10% CLK->Q pushout). "
          "Checked against direct ngspice only: the path as one transistor-level deck, and the same "
          "bisection with that deck alone.", ""]
    L += ["| design | clock | VDD_min CSM | VDD_min SPICE | CSM - SPICE | critical path | arrival CSM | "
          "arrival SPICE | CSM err | gate-sum estimate | setup | validation at VDD_min |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for net, clock, o in runs:
        if o.get("vdd_min_csm") is None:
            L.append(f"| {net} | {clock * 1e9:g} ns | below {o['floor']:.3f} V | - | - | met at the floor "
                     f"{o['floor']:.3f} V, the lowest VDD where the models validate | - | - | - | - | - | - |")
            continue
        v = o.get("validation", {})
        L.append(f"| {net} | {clock * 1e9:g} ns | {o['vdd_min_csm']:.3f} V | "
                 f"{o['vdd_min_spice']:.3f} V | {o['vdd_diff'] * 1e3:+.0f} mV | {o['path']} "
                 f"({o['launch_edge'][0]}->{o['end_edge'][0]}) | {_ns(o['csm_arrival'])} ns | "
                 f"{_ns(o['spice_arrival'])} ns | {o['csm_error']:+.2%} | {_ns(o['gate_sum'])} ns | "
                 f"{_ns(o['setup'])} ns | {v.get('worst', float('nan')):.2%} over {v.get('cases', 0)} cases |")
    for net, clock, o in runs:
        g = o.get("degradation")
        if not g:
            continue
        L += ["", f"## {net}, clock {clock * 1e9:g} ns: {g['low']:.3f} V against {g['top']:.3f} V", "",
              "Per hop of the critical path (delay from the previous hop's output crossing; factor = delay at "
              "VDD_min / delay at the top):", "",
              "| hop | cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) "
              "| factor SPICE |", "|---|---|---|---|---|---|---|---|---|"]
        for h in g["hops"]:
            L.append(f"| {h['inst']} | {h['cell']} | {h['arc']} | {_ns(h['csm_top'])} | {_ns(h['csm_low'])} | "
                     f"{_r(_ratio(h['csm_low'], h['csm_top']))} | {_ns(h['spice_top'])} | {_ns(h['spice_low'])} | "
                     f"{_r(_ratio(h['spice_low'], h['spice_top']))} |")
        pth = g["path"]
        L.append(f"| path | | | {_ns(pth['csm_top'])} | {_ns(pth['csm_low'])} | "
                 f"{_r(_ratio(pth['csm_low'], pth['csm_top']))} | {_ns(pth['spice_top'])} | {_ns(pth['spice_low'])} | "
                 f"{_r(_ratio(pth['spice_low'], pth['spice_top']))} |")
        L += ["", "Every arc of the cells used, in the worst bench (driven through sg13g2_inv_1, loaded by "
              "sg13g2_inv_1 with 5 fF on that inverter's output). SPICE: `ifstac worst`'s transient of the arc's "
              "state and input change; CSM: the arc's model driven by the pin waveform of that transient, "
              "loaded by the load inverter's receiver C(V). Factor = delay at VDD_min / delay at the top:", "",
              "| cell | arc | CSM top (ns) | CSM VDD_min (ns) | factor CSM | SPICE top (ns) | SPICE VDD_min (ns) | "
              "factor SPICE | factor error |", "|---|---|---|---|---|---|---|---|---|"]
        for a in g["arcs"]:
            fc, fs = _ratio(a["csm_low"], a["csm_top"]), _ratio(a["spice_low"], a["spice_top"])
            fe = "-" if fc is None or fs is None else f"{(fc - fs) / fs:+.1%}"
            L.append(f"| {a['cell']} | {a['arc']} | {_ns(a['csm_top'])} | {_ns(a['csm_low'])} | {_r(fc)} | "
                     f"{_ns(a['spice_top'])} | {_ns(a['spice_low'])} | {_r(fs)} | {fe} |")
        L += ["", "Worst-state leakage (`.op` after the settled state, as `ifstac worst`):", "",
              "| cell | top (nW) | worst state at top | VDD_min (nW) | worst state at VDD_min | factor |",
              "|---|---|---|---|---|---|"]
        for x in g["leakage"]:
            L.append(f"| {x['cell']} | {x['top'] * 1e9:.4g} | `{x['top_state']}` | {x['low'] * 1e9:.4g} | "
                     f"`{x['low_state']}` | {x['low'] / x['top']:.3f} |")
    L += list(notes)
    if command:
        L += ["", f"Generated by `{command}`."]
    return "\n".join(L) + "\n"
