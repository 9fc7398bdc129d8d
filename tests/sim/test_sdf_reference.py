"""Every IOPATH of the SDF that `ifstac emit --sdf` writes for tests/cases/pipe4.v, against a
transistor-level simulation of the whole design that owes nothing to the project's bench: a
deck written here (each instance the kit's transistor netlist, `mos_tt`, 25 C, 1.2 V; the
primary inputs ideal ramps of the SDF's 60 ps Liberty transition, 0-100% = 100 ps; 1 ps
step), the netlist read by this file's own reader, and a walk of the inputs (STIMULUS) that
makes each flop's Q rise and fall on the clock, clears it with CLK low and with CLK high, and
moves every gate input that is not tied.

Each IOPATH entry (instance, source and its edge, output, COND, output edge) is matched with
the design's events: a crossing of the source at 50% of VDD followed by a crossing of the
output before any other input of the instance crosses (within 1.5 ns), the COND's pins at the
levels it names.  The reference of an entry is the greatest such delay (the SDF writes one value
for all of them: the plain IOPATH stands for the greatest of its states), bar 5%.  An entry the
walk never makes is an error unless its source is tied to a constant; an edge the design makes
where the SDF writes `()` is an error.  tests/fixtures/c-sdf-iopath (the four flops' CLK->Q)
is checked against its README, and this file's reference against the case's.  Four faults of
the SDF writer are planted on copies (tests/faults/sdf-*.patch) and must fail here."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import PIPE4, Started, patched_copy
from ifstac.liberty.reader import read_header
from ifstac.sim import Deck

BAR = 0.05
TRANSITION = 60e-12          # emit --sdf's clock and input transition (ifstac.sdf.write_sdf's defaults)
RAMP = TRANSITION / 0.6      # 0-100% of a 20-80% transition, derate 1 (the kit's typ header)
VDD, TEMP, SECTION = 1.2, 25, "mos_tt"
WINDOW = 1.5e-9              # an output crossing later than this after its source is not its event
PIN = 0.005                  # a listed miss must stay within this of its listed figure
CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-sdf-iopath" / "README.md"
UNMET = Path(__file__).resolve().parents[2] / "UNMET.md"
UNMET_SECTION = "## SDF IOPATH entries that miss their transistor reference"

# pipe4.v's inputs, walked on a 2 ns clock (rising at 1 ns + 2k ns).  din is sampled at each edge
# (it changes 0.5 ns before it): 1,0,1,0,1,0 toggles every flop each cycle (the gates' A inputs
# both ways); then 1,0,1,1 leaves all four Q high (q1 = q0 one edge late, q2 = !q1, q3 = !q2), cleared
# with CLK high (rst_n falls 0.4 ns after edge 9) and, after 0 and 1,0,1,1 again, with CLK low
# (1.3 ns after edge 14; din stays 1 until after Q has fallen).  sel falls and rises while
# u2's A (n1) and u3's A (q1) are both high (after edge 3).  The clears are released before the
# next edge (recovery) and sel is back before it (setup).
PERIOD, FIRST = 2e-9, 1e-9
DIN = [1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0]
STIMULUS = {
    "rst_n": [(0.0, 0), (0.6e-9, 1), (FIRST + 9 * PERIOD + 0.4e-9, 0), (FIRST + 9 * PERIOD + 1.5e-9, 1),
              (FIRST + 14 * PERIOD + 1.3e-9, 0), (FIRST + 14 * PERIOD + 1.7e-9, 1)],
    "sel": [(0.0, 1), (FIRST + 3 * PERIOD + 0.5e-9, 0), (FIRST + 3 * PERIOD + 0.8e-9, 1)],
    "din": [(0.0, DIN[0])] + [(FIRST + k * PERIOD - 0.5e-9, v) for k, v in enumerate(DIN) if k],
}
TSTOP = FIRST + len(DIN) * PERIOD


def strip_comments(text: str) -> str:
    """Verilog without its comments (a block comment keeps its line breaks), in one pass: a `/*`
    inside a line comment opens nothing."""
    return re.sub(r"//[^\n]*|/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)


def cell_ports(verilog: Path) -> dict:
    """cell -> {pin: 'input'|'output'} from the kit's Verilog models' declarations."""
    out = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", strip_comments(verilog.read_text()), re.S):
        dirs = {}
        for d in re.finditer(r"\b(input|output)\s+([\w\s,]+);", m.group(3)):
            for p in d.group(2).split(","):
                dirs[p.strip()] = d.group(1)
        out[m.group(1)] = dirs
    return out


def subckt_pins(spice: Path) -> dict:
    """cell -> its .subckt pin order in the kit's transistor netlist."""
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\w+)\s+([^\n]*)$", spice.read_text(),
                                                                re.M | re.I)}


def read_netlist(path: Path) -> dict:
    """A flat structural Verilog module of scalar nets: {'inputs', 'outputs', 'alias': {net: net or
    '0'/'1'}, 'instances': [(name, cell, {pin: net or None})]}.  A statement this reader does not
    know is an AssertionError naming the file and line."""
    text = strip_comments(path.read_text())
    out = {"inputs": [], "outputs": [], "alias": {}, "instances": []}
    pos = 0
    for m in re.finditer(r"[^;]*;", text):
        stmt, pos = m.group(0).strip(), m.end()
        line = text[:m.end()].count("\n") + 1 - stmt.count("\n")
        s = " ".join(stmt[:-1].split())
        if s.startswith("endmodule"):
            s = s[len("endmodule"):].strip()
        if re.fullmatch(r"module \w+ \([\w ,]*\)", s) or re.fullmatch(r"wire [\w ,]+", s):
            continue
        if (d := re.fullmatch(r"(input|output) ([\w ,]+)", s)):
            out[d.group(1) + "s"] += [n.strip() for n in d.group(2).split(",")]
        elif (a := re.fullmatch(r"assign (\w+) = (\w+|1'b[01])", s)):
            out["alias"][a.group(1)] = a.group(2)[-1] if a.group(2).startswith("1'b") else a.group(2)
        elif (i := re.fullmatch(r"(\w+) (\w+) \((.*)\)", s)):
            conns = {}
            for c in i.group(3).split(","):
                c = c.strip()
                p = re.fullmatch(r"\.(\w+)\s*\(\s*(\w+|1'b[01])?\s*\)", c)
                assert p, f"{path}:{line}: expected .PIN(net) in {c!r}"
                conns[p.group(1)] = p.group(2)[-1] if p.group(2) and p.group(2).startswith("1'b") else p.group(2)
            out["instances"].append((i.group(2), i.group(1), conns))
        else:
            raise AssertionError(f"{path}:{line}: expected a declaration, assign or instance, got {s!r}")
    assert not text[pos:].strip() or text[pos:].strip() == "endmodule", f"{path}: text after the last statement"
    assert out["instances"], f"{path}: no instances"
    return out


def resolve(nl: dict, net: str | None) -> str | None:
    seen = set()
    while net in nl["alias"] and net not in seen:
        seen.add(net)
        net = nl["alias"][net]
    return net


def node(net: str) -> str:
    return {"0": "0", "1": "vdd"}.get(net, "n_" + net)


def pin_node(nl: dict, inst: str, conns: dict, pin: str) -> str:
    """The deck's node on an instance's pin: its net's, or a node of its own where it is open."""
    net = resolve(nl, conns.get(pin))
    return node(net) if net else f"nc_{inst}_{pin}"


def pwl(events: list) -> str:
    pts, level = [], events[0][1]
    pts.append(f"0 {level * VDD:g}")
    for t, v in events[1:]:
        pts.append(f"{t:.6g} {level * VDD:g} {t + RAMP:.6g} {v * VDD:g}")
        level = v
    return "PWL(" + " ".join(pts) + ")"


def clock() -> str:
    pts = ["0 0"]
    for k in range(len(DIN)):
        t = FIRST + k * PERIOD
        pts += [f"{t:.6g} 0", f"{t + RAMP:.6g} {VDD:g}", f"{t + PERIOD / 2:.6g} {VDD:g}",
                f"{t + PERIOD / 2 + RAMP:.6g} 0"]
    return "PWL(" + " ".join(pts) + ")"


def design_deck(kit, netlist: Path = PIPE4) -> tuple[Deck, dict, list]:
    """The whole design at transistor level (this file's deck), its netlist and the nodes written."""
    models, spice = kit.corner_lib, kit.cell_spice
    nl = read_netlist(netlist)
    order, ports = subckt_pins(spice), cell_ports(kit.cell_verilog)
    clk = [n for n in nl["inputs"] if n not in STIMULUS]
    assert len(clk) == 1 and set(STIMULUS) | set(clk) == set(nl["inputs"]), (nl["inputs"], list(STIMULUS))
    lines = [f"* tests/sim/test_sdf_reference.py: {netlist.name} at transistor level", f".lib '{models}' {SECTION}",
             f".include '{spice}'", ".options num_threads=1", f".temp {TEMP}", f"VDD vdd 0 {VDD:g}",
             f"V_{clk[0]} {node(clk[0])} 0 {clock()}"]
    lines += [f"V_{p} {node(p)} 0 {pwl(ev)}" for p, ev in STIMULUS.items()]
    nodes = set()
    for name, cell, conns in nl["instances"]:
        assert cell in order and cell in ports, f"{netlist}: {cell} is not a kit cell"
        pins = []
        for p in order[cell]:
            if p in ("VDD", "VSS"):
                pins.append("vdd" if p == "VDD" else "0")
                continue
            assert p in ports[cell], f"{cell}: pin {p} of its .subckt is not in its Verilog model"
            n = pin_node(nl, name, conns, p)
            pins.append(n)
            if n not in ("0", "vdd"):
                nodes.add(n)
        lines.append(f"X{name} {' '.join(pins)} {cell}")
    vec = sorted(nodes)
    lines += [f".tran 1p {TSTOP:.6g} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "run", "wrdata wave.txt " + " ".join(f"v({n})" for n in vec), ".endc", ".end"]
    return Deck(f"sdf_reference_{netlist.stem}", "\n".join(lines) + "\n", wave="wave.txt"), nl, vec


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> list[tuple[float, str]]:
    """(time, 'rise'|'fall') of each crossing of `level`, linear between samples."""
    s = v - level
    out = []
    for k in np.nonzero(np.sign(s[:-1]) * np.sign(s[1:]) < 0)[0]:
        tc = t[k] + (t[k + 1] - t[k]) * s[k] / (s[k] - s[k + 1])
        out.append((float(tc), "rise" if s[k + 1] > 0 else "fall"))
    return out


def events(wave: Path, nl: dict, ports: dict) -> list[dict]:
    """Each instance's (pin crossing, then output crossing) pairs: source pin and edge, output and
    edge, delay, and the levels of the instance's other inputs at the source's crossing."""
    head = wave.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(wave, skiprows=1)
    assert data.ndim == 2 and data.shape[1] == len(head) and head[0] == "time", f"{wave}: not a wrdata table"
    t = data[:, 0]
    col = {h[2:-1]: data[:, k] for k, h in enumerate(head) if h.startswith("v(")}
    half = VDD / 2
    cross = {n: crossings(t, v, half) for n, v in col.items()}
    level = lambda n, tc: (1 if n == "vdd" else 0) if n in ("0", "vdd") else int(np.interp(tc, t, col[n]) > half)
    out = []
    for name, cell, conns in nl["instances"]:
        at_pin = {p: pin_node(nl, name, conns, p) for p in ports[cell]}
        ins = [p for p, d in ports[cell].items() if d == "input"]
        outs = [p for p, d in ports[cell].items() if d == "output"]
        for p in ins:
            for tin, ein in cross.get(at_pin[p], []):
                # the next crossing of any input of the instance (this one's included) ends the event
                others = [tc for q in ins for tc, _ in cross.get(at_pin[q], []) if tc > tin]
                for o in outs:
                    nxt = [(tc, e) for tc, e in cross[at_pin[o]] if tin < tc < tin + WINDOW]
                    if nxt and not any(tc < nxt[0][0] for tc in others):
                        out.append(dict(inst=name, pin=p, pin_edge=ein, out=o, edge=nxt[0][1], delay=nxt[0][0] - tin,
                                        at={q: level(at_pin[q], tin - 1e-12) for q in ins}))
    return out


SDF_LINE = re.compile(r"^\s*(?:\(COND (?P<cond>.+?) )?\(IOPATH (?:\((?P<kw>posedge|negedge) (?P<spin>\w+)\)|"
                      r"(?P<pin>\w+)) (?P<out>\w+) (?P<r>\(\)|\([-\d.]+::[-\d.]+\)) (?P<f>\(\)|\([-\d.]+::[-\d.]+\))\)?\)$")


def iopaths(sdf: Path) -> list[dict]:
    """Every IOPATH entry of an SDF: instance, source pin and edge (None: either), output, COND
    (None: plain), {'rise': s or None, 'fall': ...}; a line that does not read is an error."""
    text = sdf.read_text()
    ts = re.search(r"\(TIMESCALE (\d+(?:\.\d+)?)(ps|ns)\)", text)
    assert ts, f"{sdf}: no TIMESCALE"
    tu = float(ts.group(1)) * {"ps": 1e-12, "ns": 1e-9}[ts.group(2)]
    out, inst = [], None
    for n, ln in enumerate(text.split("\n"), 1):
        if (m := re.match(r"\s*\(INSTANCE (\S+)\)", ln)):
            inst = m.group(1)
        if "IOPATH" not in ln:
            continue
        m = SDF_LINE.match(ln)
        assert m and inst, f"{sdf}:{n}: expected (COND c (IOPATH src out (v::v) (v::v))), got {ln.strip()!r}"
        val = lambda g: None if g == "()" else float(g[1:-1].split("::")[0]) * tu
        mins = [g[1:-1].split("::") for g in (m.group("r"), m.group("f")) if g != "()"]
        assert all(a == b for a, b in mins), f"{sdf}:{n}: min and max differ"
        out.append(dict(inst=inst, pin=m.group("spin") or m.group("pin"),
                        pin_edge={"posedge": "rise", "negedge": "fall", None: None}[m.group("kw")],
                        out=m.group("out"), cond=m.group("cond"), rise=val(m.group("r")), fall=val(m.group("f")),
                        line=n))
    assert out, f"{sdf}: no IOPATH"
    return out


def cond_holds(cond: str | None, at: dict) -> bool:
    """An sdf_cond of `PIN == 1'bV` terms joined by && (and those by ||) at the given levels."""
    if cond is None:
        return True
    alts = []
    for alt in cond.split("||"):
        terms = []
        for term in alt.split("&&"):
            m = re.fullmatch(r"\(?\s*(\w+) == 1'b([01])\s*\)?", term.strip())
            assert m and m.group(1) in at, f"COND {cond!r}: expected PIN == 1'bV terms of the instance's inputs"
            terms.append(at[m.group(1)] == int(m.group(2)))
        alts.append(all(terms))
    return any(alts)


def what(e: dict) -> str:
    """An entry's name in the verdict: instance, COND, source edge, pin -> output."""
    cond = f"({e['cond']}) " if e["cond"] else ""
    edge = f"{e['pin_edge']} " if e["pin_edge"] else ""
    return f"{e['inst']} {cond}{edge}{e['pin']}->{e['out']}"


def judge(entries: list[dict], evs: list[dict], nl: dict) -> tuple[list, list, list]:
    """(checked: (entry and edge, written, reference, events), faults: lines, tied: entries whose
    source is tied to a constant).  The reference is the greatest delay of the entry's events.  A
    value with no event, an edge the design makes where the SDF writes (), and a plain entry below
    one of its COND entries are faults; the values are judged by `verdict`."""
    checked, bad, tied = [], [], []
    inst_conns = {name: conns for name, _, conns in nl["instances"]}
    plain = {(e["inst"], e["pin"], e["pin_edge"], e["out"]): e for e in entries if e["cond"] is None}
    for e in entries:
        w_ = what(e)
        assert e["inst"] in inst_conns, f"SDF instance {e['inst']} is not in the netlist"
        src = resolve(nl, inst_conns[e["inst"]].get(e["pin"]))
        if src in ("0", "1"):
            tied.append(w_)
            continue
        mine = [v for v in evs if v["inst"] == e["inst"] and v["pin"] == e["pin"] and v["out"] == e["out"]
                and (e["pin_edge"] is None or v["pin_edge"] == e["pin_edge"]) and cond_holds(e["cond"], v["at"])]
        for edge in ("rise", "fall"):
            w = e[edge]
            ds = [v["delay"] for v in mine if v["edge"] == edge]
            if w is None and ds:
                bad.append(f"{w_} {edge}: the design makes it ({max(ds) * 1e12:.2f} ps), the SDF writes ()")
            elif w is not None and not ds:
                bad.append(f"{w_} {edge}: written {w * 1e12:.2f} ps, no such event in the walk")
            elif w is not None:
                checked.append((f"{w_} {edge}", w, max(ds), len(ds)))
        p = plain.get((e["inst"], e["pin"], e["pin_edge"], e["out"]))
        for edge in ("rise", "fall"):
            if e["cond"] and p is not None and e[edge] is not None and (p[edge] is None or p[edge] < e[edge]):
                bad.append(f"{what(p)} {edge}: the plain IOPATH (line {p['line']}) is below its COND {e['cond']} "
                           f"(line {e['line']})")
    return checked, bad, tied


def verdict(checked: list, listed: dict, bar: float = BAR, pin: float = PIN) -> list[str]:
    """Each written value more than `bar` off its reference that UNMET.md does not list, each
    listed one that passes now or whose error moved more than `pin` from the listed figure, and
    each listed entry the SDF does not have: one line each, named by the entry."""
    out, seen = [], set()
    for w_, w, r, _ in checked:
        err = (w - r) / r if math.isfinite(w) and math.isfinite(r) and r > 0 else math.nan
        line = f"{w_}: written {w * 1e12:.2f} ps, reference {r * 1e12:.2f} ps ({err:+.2%})"
        if w_ in listed:
            seen.add(w_)
            if abs(err) <= bar:
                out.append(f"{line}: passes now: remove its row from UNMET.md")
            elif not abs(err - listed[w_]) <= pin:
                out.append(f"{line}: UNMET.md lists {listed[w_]:+.2%}")
        elif not abs(err) <= bar:
            out.append(line)
    out += [f"{k}: listed on UNMET.md, not in the SDF" for k in listed if k not in seen]
    return out


def listed_misses(path: Path = UNMET, design: str = "pipe4.v") -> dict:
    """{entry and edge: error} of UNMET.md's SDF section rows for `design`; a row that does not
    read is an error naming its line."""
    out, inside = {}, False
    for n, ln in enumerate(path.read_text().split("\n"), 1):
        if ln.startswith("## "):
            inside = ln.strip() == UNMET_SECTION
            continue
        if not inside or not ln.startswith("|") or ln.startswith("| design") or set(ln) <= set("|- "):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        m = re.fullmatch(r"([-+]\d+\.\d+)%", cells[4]) if len(cells) >= 6 else None
        if not m or not cells[1].startswith("`"):
            raise AssertionError(f"{path}:{n}: expected | design | `entry edge` | written | reference | error % | "
                                 f"command |, got {ln!r}")
        if cells[0] == design:
            out[cells[1].strip("`")] = float(m.group(1)) / 100
    return out


def case_rows(case: Path = CASE) -> dict:
    """instance -> (reference Q rise, reference Q fall, written rise, written fall) in s, from the
    case README's table; a row that does not read is an error naming its line."""
    out = {}
    for n, ln in enumerate(case.read_text().split("\n"), 1):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if not ln.startswith("|") or cells[0] in ("instance", "") or set(cells[0]) <= set("-"):
            continue
        try:
            vals = [float(x) * 1e-12 for x in re.fullmatch(r"([\d.]+) ps \| ([\d.]+) ps \| ([\d.]+) ps, ([\d.]+) ps",
                                                           " | ".join(cells[1:])).groups()]
        except AttributeError:
            raise AssertionError(f"{case}:{n}: expected '| instance | N ps | N ps | N ps, N ps |', got {ln!r}") from None
        out[cells[0]] = vals
    assert out, f"{case}: no rows"
    return out


@pytest.fixture(scope="module")
def reference(kit, runner):
    """pipe4.v at transistor level (this file's deck, run once): its netlist and events."""
    deck, nl, _ = design_deck(kit)
    (res,) = runner.run_all([deck])
    return nl, events(res.wave, nl, cell_ports(kit.cell_verilog))


FAULTS = ["sdf-iopath-x2", "sdf-iopath-half", "sdf-rise-fall-swap", "sdf-cond-least"]
WRITE = """import sys
from pathlib import Path
from ifstac.kit import Kit
from ifstac.csm.model import load, model_path
from ifstac.sdf import write_sdf
root, build, netlist, lib, out = sys.argv[1:6]
kit = Kit(str(Path(root).parent), Path(root).name)
typ = kit.corner("typ")
models = [load(model_path(Path(build), c, "typ")) for c in sys.argv[6:]]
write_sdf(kit, typ, Path(netlist), Path(lib), models, Path(out))
"""


@pytest.fixture(scope="module")
def fault_sdfs(kit, emitted, build_dir, tmp_path_factory):
    """name -> pipe4.sdf written by the copy of the package with tests/faults/<name>.patch, from the
    typ library CI writes and its models; the copies run at once."""
    cells = sorted({c for _, c, _ in read_netlist(PIPE4)["instances"]})
    runs = {}
    for name in FAULTS:
        root = patched_copy(name, tmp_path_factory.mktemp(name) / "copy")
        out = root.parent / "sdf"
        runs[name] = (Started([str(kit.root), str(build_dir), str(PIPE4), str(emitted), str(out), *cells],
                              timeout=1200, root=root, code=WRITE), out)
    for run, _ in runs.values():
        run.ok()
    return {name: out / "pipe4.sdf" for name, (_, out) in runs.items()}


def test_every_iopath_against_the_design_at_transistor_level(emitted, reference):
    """Every IOPATH entry of the SDF CI writes, plain and COND, each output edge: within 5% of the
    greatest delay the design makes at transistor level, or listed on UNMET.md with its error
    (within 0.5 points of it); no value without an event, no event without a value, no plain
    entry below a COND one.  The one entry not judged is u6's B, tied to 1'b1."""
    nl, evs = reference
    checked, bad, tied = judge(iopaths(emitted.parent / "pipe4.sdf"), evs, nl)
    print("\n".join(f"{w}: {v * 1e12:.2f} / {r * 1e12:.2f} ps ({(v - r) / r:+.2%}, {n} events)"
                    for w, v, r, n in checked))
    assert tied == ["u6 B->Y"]
    assert bad == []
    assert len(checked) == 4 * 10 + 16            # four flops of 10 edges, six gates
    assert verdict(checked, listed_misses()) == []


def test_case_sdf_iopath(emitted, reference):
    """tests/fixtures/c-sdf-iopath: each flop's (posedge CLK) Q in the SDF CI writes within 5% of
    the case's reference, and this file's reference within 0.5% of the case's."""
    rows = case_rows()
    nl, evs = reference
    checked, _, _ = judge(iopaths(emitted.parent / "pipe4.sdf"), evs, nl)
    by = {w: (v, r) for w, v, r, _ in checked}
    assert sorted(rows) == ["ff0", "ff1", "ff2", "ff3"]
    for inst, (ref_r, ref_f, _, _) in rows.items():
        for edge, ref in (("rise", ref_r), ("fall", ref_f)):
            written, mine = by[f"{inst} rise CLK->Q {edge}"]
            assert abs(written - ref) <= BAR * ref, (inst, edge, written, ref)
            assert abs(mine - ref) <= 0.005 * ref, (inst, edge, mine, ref)


@pytest.mark.parametrize("name", FAULTS)
def test_planted_sdf_faults_fail(name, emitted, reference, fault_sdfs):
    """Each planted fault of the SDF writer fails on every entry it moves by more than twice the
    bar (or empties or fills), and the least-group fault on every plain entry it moves at all
    (u6's B, tied to 1'b1, is judged by no event and left aside)."""
    nl, evs = reference
    clean = iopaths(emitted.parent / "pipe4.sdf")
    bad_entries = iopaths(fault_sdfs[name])
    assert [(e["inst"], e["pin"], e["out"], e["cond"]) for e in clean] == \
           [(e["inst"], e["pin"], e["out"], e["cond"]) for e in bad_entries]
    checked, faults, tied = judge(bad_entries, evs, nl)
    named = verdict(checked, listed_misses()) + faults
    touched = []
    for c, b in zip(clean, bad_entries):
        if what(c) in tied:                   # a source tied to a constant makes no event to judge by
            continue
        for edge in ("rise", "fall"):
            x, y = c[edge], b[edge]
            if (x is None) != (y is None) or (x is not None and (abs(y - x) > 2 * BAR * x
                                                                  or (name == "sdf-cond-least" and y != x))):
                touched.append(f"{what(c)} {edge}")
    missed = [t for t in touched if not any(n.startswith(t + ":") or n.startswith(t + " ") for n in named)]
    print("\n".join(named))
    assert touched and missed == [], missed


def test_one_value_just_past_the_bar_fails_alone():
    """Unequal made-up values: one entry 5.01% off fails alone (naming it), 4.99% passes, either
    sign; a listed entry that passes is named, and one 0.51 points off its listed figure."""
    base = [(f"e{k} rise", (100 + k) * 1e-12, (100 + k) * 1e-12, 1) for k in range(4)]
    for k in range(4):
        for f, n in ((1.0501, 1), (0.9499, 1), (1.0499, 0), (0.9501, 0), (math.nan, 1)):
            got = [(w, r * f if i == k else v, r, 1) for i, (w, v, r, _) in enumerate(base)]
            bad = verdict(got, {})
            assert len(bad) == n and all(b.startswith(f"e{k} rise:") for b in bad), (k, f, bad)
        for f, listed, n in ((1.10, 0.10, 0), (1.10, 0.1051, 1), (1.10, 0.0949, 1), (1.04, 0.04, 1),
                             (0.88, -0.12, 0), (0.88, -0.1251, 1)):
            got = [(w, r * f if i == k else v, r, 1) for i, (w, v, r, _) in enumerate(base)]
            bad = verdict(got, {f"e{k} rise": listed})
            assert len(bad) == n and all(b.startswith(f"e{k} rise:") for b in bad), (k, f, listed, bad)
    assert verdict(base, {"e9 rise": 0.10}) == ["e9 rise: listed on UNMET.md, not in the SDF"]


def test_the_reference_is_the_greatest_event_in_either_order():
    """Two events of one entry, unequal, in both orders: the reference is the greater; a COND
    entry takes only the events in its state; a plain entry below its COND one is named."""
    nl = {"inputs": ["a", "c"], "outputs": [], "alias": {}, "instances": [("u", "cellx", {"A": "a", "C": "c", "Y": "y"})]}
    ev = lambda d, c: dict(inst="u", pin="A", pin_edge="rise", out="Y", edge="fall", delay=d, at={"A": 0, "C": c})
    entry = lambda cond, v: dict(inst="u", pin="A", pin_edge=None, out="Y", cond=cond, rise=None, fall=v, line=1)
    for evs in ([ev(30e-12, 0), ev(40e-12, 1)], [ev(40e-12, 1), ev(30e-12, 0)]):
        checked, bad, _ = judge([entry(None, 40e-12), entry("C == 1'b0", 30e-12), entry("C == 1'b1", 40e-12)], evs, nl)
        assert bad == [] and [(w, r) for w, _, r, _ in checked] == [
            ("u A->Y fall", 40e-12), ("u (C == 1'b0) A->Y fall", 30e-12), ("u (C == 1'b1) A->Y fall", 40e-12)]
        _, bad, _ = judge([entry(None, 30e-12), entry("C == 1'b0", 30e-12), entry("C == 1'b1", 40e-12)], evs, nl)
        assert len(bad) == 1 and bad[0].startswith("u A->Y fall: the plain IOPATH")
        _, bad, _ = judge([entry(None, None)], evs, nl)
        assert bad == ["u A->Y fall: the design makes it (40.00 ps), the SDF writes ()"]
        _, bad, _ = judge([dict(entry(None, 40e-12), rise=40e-12)], evs, nl)
        assert bad == ["u A->Y rise: written 40.00 ps, no such event in the walk"]


def test_crossings_off_the_samples():
    """A crossing between samples is interpolated; each direction named; none on a flat wave."""
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 0.9, 0.1])
    assert crossings(t, v, 0.6) == [(1.5, "rise"), (3.375, "fall")]
    assert crossings(t, np.full(5, 0.3), 0.6) == []
    assert cond_holds("CLK == 1'b0 && D == 1'b1", {"CLK": 0, "D": 1})
    assert not cond_holds("CLK == 1'b0 && D == 1'b1", {"CLK": 0, "D": 0})
    assert cond_holds("(CLK == 1'b1) || (D == 1'b0)", {"CLK": 0, "D": 0})
    with pytest.raises(AssertionError, match="COND"):
        cond_holds("Q == 1'b0", {"CLK": 0})


def test_garbled_inputs_are_errors(emitted, tmp_path):
    """An SDF line that does not read, an SDF without IOPATH, a netlist statement this reader
    does not know, the case's README or UNMET.md's section garbled: each an error naming the
    file and line."""
    # a test's edited copy, not ifstac's output (test_written_files reads every SDF whose VENDOR is ifstac)
    sdf = (emitted.parent / "pipe4.sdf").read_text().replace('(VENDOR "ifstac")', '(VENDOR "a test")')
    for bad, match in ((sdf.replace("(IOPATH A Y (", "(IOPATH A Y ((", 1), r"pipe4.sdf:\d+: expected"),
                       (re.sub(r".*IOPATH.*\n", "", sdf), "no IOPATH"),
                       (sdf.replace("(0.20316::0.20316)", "(0.20316::0.30316)", 1), r"pipe4.sdf:\d+: min and max")):
        f = tmp_path / "pipe4.sdf"
        f.write_text(bad)
        with pytest.raises(AssertionError, match=match):
            iopaths(f)
    v = tmp_path / "bad.v"
    v.write_text(PIPE4.read_text().replace(".D(din),", ".D(din[0]),", 1))
    with pytest.raises(AssertionError, match=r"bad.v:11: expected .PIN\(net\)"):
        read_netlist(v)
    v.write_text(PIPE4.read_text().replace("assign tie1 = 1'b1;", "always @(*) tie1 = 1'b1;"))
    with pytest.raises(AssertionError, match=r"bad.v:\d+: expected a declaration"):
        read_netlist(v)
    case = tmp_path / "README.md"
    case.write_text(CASE.read_text().replace("| 205.16 ps |", "| 205.16 |", 1))
    with pytest.raises(AssertionError, match=r"README.md:\d+: expected"):
        case_rows(case)
    un = tmp_path / "UNMET.md"
    un.write_text(UNMET.read_text().replace("| pipe4.v | `", "| pipe4.v | ", 1))
    with pytest.raises(AssertionError, match=r"UNMET.md:\d+: expected"):
        listed_misses(un)
    assert listed_misses()                    # the section is there and has rows


def test_the_deck_measures_as_the_sdf_is_written(emitted):
    """The reference's ramps and thresholds are those the SDF is written with: write_sdf's
    clock and input transitions are TRANSITION, and the typ library's header has the 50%
    delay thresholds, the 20-80% slew thresholds and derate 1 that RAMP and the 50% crossings
    assume (and VDD and temperature those of the deck)."""
    import inspect
    from ifstac.sdf import write_sdf
    sig = inspect.signature(write_sdf).parameters
    assert sig["clk_slew"].default == sig["in_slew"].default == TRANSITION
    h = read_header(emitted)
    assert (h.input_threshold_rise, h.input_threshold_fall, h.output_threshold_rise, h.output_threshold_fall) == \
        (0.5, 0.5, 0.5, 0.5)
    assert (h.slew_lower_rise, h.slew_upper_rise, h.slew_lower_fall, h.slew_upper_fall, h.slew_derate) == \
        (0.2, 0.8, 0.2, 0.8, 1.0)
    assert math.isclose(h.nom_voltage, VDD) and math.isclose(h.nom_temperature, TEMP)
