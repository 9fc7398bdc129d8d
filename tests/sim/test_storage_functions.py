"""Every cell's function in the libraries CI writes, against the kit's Verilog model: each pin's
direction, each output's `function` / `state_function`, and each storage group (`ff`, `latch`,
the clock gate's `statetable`), read by the project's Liberty reader, are turned into a Verilog
module by this file's own writer, and Icarus simulates it beside the kit's model of the cell
(`sg13g2_stdcell.v` and its UDPs, the specify blocks left out and their `delayed_` nets tied to
the pins: ifstac.synth.check.sim_cells) under 3000 single
input changes drawn with a fixed seed: an output that differs wherever the kit's is 0 or 1
fails, and every output must move (the check is not vacuous).  The typ library CI writes, the
left-out cells' typ groups (written by the same code: the latch and the clock gate are left
out of the typ library) and the fast_1p65V library are read.

`tests/fixtures/c-latch-map` (a copy of the case): latch4.v mapped by Yosys (`dfflibmap`, `abc`)
onto the written cells and simulated beside its RTL: four sg13g2_dllrq_1, MISMATCHES 0.  The
latch written with its enable inverted (tests/faults/latch-enable-inverted.patch on a copy)
must fail both."""
import functools
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from conftest import Started, copy_build, left_at_typ, not_ifstacs, patched_copy
from ifstac.errors import LibertySyntaxError
from ifstac.liberty.reader import parse_liberty, read_liberty
from ifstac.synth.check import sim_cells
from test_sdf_reference import cell_ports

STEPS, SEED = 3000, 20261221
CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-latch-map"
UDP = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}


def cells_of(lib: Path) -> dict:
    """cell name -> its group, from a Liberty file (the project's reader: a file that does not
    read is a LibertySyntaxError naming its line)."""
    return {g.name: g for g in read_liberty(lib).find_groups("cell")}


def expr(s: str) -> str:
    """A Liberty boolean expression as fully bracketed Verilog, by Liberty's precedence (highest
    first: postfix `'` and `!`, then `^`, then `&`, `*` or operands side by side, then `|`, `+`)."""
    toks = re.findall(r"\w+|[!'&*|+^()]|\S", s)
    bad = [t for t in toks if not re.fullmatch(r"\w+|[!'&*|+^()]", t)]
    assert not bad, f"expression {s!r}: {bad[0]!r}"
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take(t=None):
        assert peek() is not None and (t is None or peek() == t), f"expression {s!r}: expected {t or 'more'}"
        pos[0] += 1
        return toks[pos[0] - 1]

    def unary():
        if peek() == "!":
            take()
            return f"(~{unary()})"
        t = take()
        if t == "(":
            e = disj()
            take(")")
        else:
            assert re.fullmatch(r"\w+", t), f"expression {s!r}: unexpected {t!r}"
            e = f"1'b{t}" if t in ("0", "1") else t
        while peek() == "'":
            take()
            e = f"(~{e})"
        return e

    def xor():
        e = unary()
        while peek() == "^":
            take()
            e = f"({e} ^ {unary()})"
        return e

    def conj():
        e = xor()
        while peek() in ("&", "*") or (peek() is not None and (re.fullmatch(r"\w+", peek()) or peek() in "(!")):
            if peek() in ("&", "*"):
                take()
            e = f"({e} & {xor()})"
        return e

    def disj():
        e = conj()
        while peek() in ("|", "+"):
            take()
            e = f"({e} | {conj()})"
        return e

    out = disj()
    assert peek() is None, f"expression {s!r}: unexpected {peek()!r}"
    return out


def verilog_of(cell, kit_ports: dict) -> str:
    """The Verilog module `lib_<cell>` that the cell's Liberty group describes."""
    name = cell.name
    pins = {g.name: g for g in cell.find_groups("pin")}
    dirs = {p: g.get("direction") for p, g in pins.items() if g.get("direction") in ("input", "output")}
    assert dirs == kit_ports, f"{name}: pins {dirs} against the kit's {kit_ports}"
    lines = [f"module lib_{name} ({', '.join(dirs)});"]
    lines += [f"  {d} {p};" for p, d in dirs.items()]
    store = [g for g in cell.groups if g.kind in ("ff", "latch", "statetable")]
    assert len(store) <= 1, f"{name}: {len(store)} storage groups"
    for g in store:
        kind, args, a = g.kind, g.args, {x.name: g.get(x.name) for x in g.attrs}
        if kind in ("ff", "latch"):
            q, qn = args
            lines.append(f"  reg {q}, {qn};")
            clr, pre = expr(a["clear"]) if "clear" in a else "1'b0", expr(a["preset"]) if "preset" in a else "1'b0"
            v1, v2 = UDP.get(a.get("clear_preset_var1", "X"), q), UDP.get(a.get("clear_preset_var2", "X"), qn)
            levels = [f"    if (({clr}) && ({pre})) begin {q} = {v1}; {qn} = {v2}; end",
                      f"    else if ({clr}) begin {q} = 1'b0; {qn} = 1'b1; end",
                      f"    else if ({pre}) begin {q} = 1'b1; {qn} = 1'b0; end"]
            if kind == "ff":
                # clear and preset are levels: the state follows them whenever either changes (a
                # preset let go while clear holds clears), and the clock loads only while both are off
                nxt = expr(a["next_state"])
                lines += [f"  always @({clr} or {pre})", *levels,
                          f"  always @(posedge ({expr(a['clocked_on'])}))",
                          f"    if (!({clr}) && !({pre})) begin {q} = {nxt}; {qn} = ~({nxt}); end"]
            else:
                nxt, en = expr(a["data_in"]), expr(a["enable"])
                lines += ["  always @*", *levels, f"    else if ({en}) begin {q} = {nxt}; {qn} = ~({nxt}); end"]
        else:
            ins, (node,) = args[0].split(), args[1:]
            lines += [f"  reg {node};", "  always @*"]
            first = True
            for row in a["table"].split(","):
                m = re.fullmatch(r"\s*([LH\- ]+?)\s*:\s*-\s*:\s*([LHN])\s*", row)
                assert m and len(m.group(1).split()) == len(ins), f"{name}: statetable row {row!r}"
                cond = " && ".join(f"{p} == {UDP[v]}" for p, v in zip(ins, m.group(1).split()) if v != "-") or "1'b1"
                act = "begin end" if m.group(2) == "N" else f"{node} = {UDP[m.group(2)]};"
                lines.append(f"    {'if' if first else 'else if'} ({cond}) {act}")
                first = False
    for p, g in pins.items():
        if dirs.get(p) == "output":
            f = g.get("function") or g.get("state_function")
            assert f, f"{name}: output {p} has no function"
            lines.append(f"  assign {p} = {expr(f)};")
    return "\n".join(lines + ["endmodule", ""])


def bench_text(name: str, ports: dict) -> str:
    ins = [p for p, d in ports.items() if d == "input"]
    outs = [p for p, d in ports.items() if d == "output"]
    conn = lambda sfx: ", ".join(f".{p}({p}{'' if ports[p] == 'input' else sfx})" for p in ports)
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};",
             f"  wire {', '.join(o + s for o in outs for s in ('_kit', '_lib'))};",
             f"  {name} kit ({conn('_kit')});", f"  lib_{name} lib ({conn('_lib')});",
             f"  integer i, k, seed = {SEED};", "  integer " + ", ".join(f"bad_{o} = 0, known_{o} = 0, moves_{o} = 0"
                                                                         for o in outs) + ";",
             f"  reg {', '.join('last_' + o for o in outs)};",
             "  initial begin"]
    lines += [f"    {p} = $random(seed);" for p in ins]
    lines += [f"    last_{o} = 1'bx;" for o in outs]
    lines += [f"    for (i = 0; i < {STEPS}; i = i + 1) begin",
              f"      #5 k = {{$random(seed)}} % {len(ins)};"]
    lines += [f"      if (k == {j}) {p} = ~{p};" for j, p in enumerate(ins)]
    lines.append("      #5;")
    for o in outs:
        lines += [f"      if ({o}_kit === 1'b0 || {o}_kit === 1'b1) begin",
                  f"        known_{o} = known_{o} + 1;",
                  f"        if ({o}_lib !== {o}_kit) begin bad_{o} = bad_{o} + 1;",
                  f"          if (bad_{o} <= 3) $display(\"DIFF {o} step %0d: kit %b lib %b\", i, {o}_kit, {o}_lib); end",
                  f"        if (last_{o} !== 1'bx && {o}_kit !== last_{o}) moves_{o} = moves_{o} + 1;",
                  f"        last_{o} = {o}_kit;", "      end"]
    lines.append("    end")
    lines += [f"    $display(\"RESULT {o} bad %0d known %0d moves %0d\", bad_{o}, known_{o}, moves_{o});" for o in outs]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def kit_sim_models(kit, where: Path) -> list[Path]:
    """The kit's cell models as Icarus compiles them (ifstac.synth.check.sim_cells) and its UDPs."""
    where.mkdir(parents=True, exist_ok=True)
    return [sim_cells(kit, where), Path(kit.udp_verilog)]


@functools.lru_cache(maxsize=4)
def kit_ports(path: str) -> dict:
    return cell_ports(Path(path))


def check_cell(kit, cell, where: Path, models: list[Path]) -> list[str]:
    """The cell's Liberty function against the kit's model (`models`: kit_sim_models): one line
    per output that differs (with its count) or never moves; an error naming the cell if a tool
    fails."""
    name = cell.name
    ports = kit_ports(str(kit.cell_verilog))[name]
    d = where / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "lib.v").write_text(verilog_of(cell, ports))
    (d / "tb.v").write_text(bench_text(name, ports))
    r = subprocess.run(["iverilog", "-o", "sim", "tb.v", "lib.v", *map(str, models)], cwd=d,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, f"{name}: iverilog: {r.stderr[-500:]}"
    r = subprocess.run(["vvp", "-n", "sim"], cwd=d, capture_output=True, text=True, timeout=300)
    res = re.findall(r"^RESULT (\w+) bad (\d+) known (\d+) moves (\d+)$", r.stdout, re.M)
    outs = [p for p, x in ports.items() if x == "output"]
    assert r.returncode == 0 and sorted(o for o, *_ in res) == sorted(outs), f"{name}: vvp: {r.stdout[-500:]}{r.stderr}"
    bad = []
    for o, nbad, known, moves in res:
        if int(nbad) or int(known) < STEPS // 2 or int(moves) == 0:
            diffs = " ".join(ln for ln in r.stdout.splitlines() if ln.startswith(f"DIFF {o} "))[:300]
            bad.append(f"{name} {o}: {nbad} of {known} steps differ from the kit's model, it moved {moves} times"
                       + (f" ({diffs})" if diffs else ""))
    return bad


def check_library(kit, lib: Path, where: Path) -> tuple[list[str], list[str]]:
    """(cells checked, lines of misses) of every cell in a Liberty file."""
    cells = cells_of(lib)
    assert cells, f"{lib}: no cells"
    models = kit_sim_models(kit, where)
    bad = []
    for cell in cells.values():
        bad += check_cell(kit, cell, where, models)
    return sorted(cells), bad


def map_latch4(kit, libs: list[Path], where: Path) -> tuple[dict, str]:
    """tests/fixtures/c-latch-map's commands: ({cell: count} of the mapped netlist, the
    simulation's MISMATCHES line); a Yosys, Icarus or simulation failure is an AssertionError
    with the tool's first error line."""
    models = kit_sim_models(kit, where)
    flop_lib, gate_lib = libs
    y = subprocess.run(["yosys", "-q", "-p", f"read_verilog {CASE / 'latch4.v'}; synth -top latch4; dfflibmap -liberty "
                        f"{flop_lib}; abc -liberty {gate_lib}; opt_clean; write_verilog -noattr mapped.v"],
                       cwd=where, capture_output=True, text=True, timeout=600)
    err = next((ln for ln in (y.stdout + y.stderr).splitlines() if "ERROR" in ln), (y.stderr or "")[-200:])
    assert y.returncode == 0, f"yosys: {err}"
    mapped = (where / "mapped.v").read_text()
    (where / "mapped_r.v").write_text(re.sub(r"^module latch4\b", "module mapped", mapped, flags=re.M))
    used = dict(Counter(re.findall(r"^\s*(sg13g2_\w+)\s", mapped, re.M)))
    r = subprocess.run(["iverilog", "-o", "sim", str(CASE / "latch4.v"), "mapped_r.v", str(CASE / "tb.v"),
                        *map(str, models)], cwd=where, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, f"iverilog: {r.stderr[-300:]}"
    r = subprocess.run(["vvp", "-n", "sim"], cwd=where, capture_output=True, text=True, timeout=300)
    m = re.search(r"^MISMATCHES \d+ CHANGES \d+$", r.stdout, re.M)
    assert r.returncode == 0 and m, f"the simulation printed no result: {r.stdout[-300:]}"
    return used, m.group(0)


@pytest.fixture(scope="module")
def faulted_groups(kit, build_dir, left_typ, tmp_path_factory):
    """The left-out cells' typ groups written by the copy with latch-enable-inverted.patch (the
    models the session built, copied into a build folder of the copy's own)."""
    root = patched_copy("latch-enable-inverted", tmp_path_factory.mktemp("latchfault") / "copy")
    b = copy_build(build_dir, root.parent / "build", models=True)
    script = ("import sys\nfrom pathlib import Path\nfrom ifstac.kit import Kit\nfrom ifstac.sim import Runner\n"
              "from ifstac.emit_cmd import left_out_tables\nfrom ifstac.views import SCHEMATIC\n"
              "kit = Kit(sys.argv[1], 'ihp-sg13g2')\nb = Path(sys.argv[2])\n"
              "print(left_out_tables(kit, kit.corner('typ'), sys.argv[3].split(','), Runner(kit, b, progress=False), b, "
              "SCHEMATIC)[0])\n")
    r = Started([str(Path(kit.root).parent), str(b), ",".join(left_at_typ(kit))], timeout=1800, root=root,
                code=script).ok()
    out = Path(r.stdout.strip().splitlines()[-1])
    assert out.is_file() and str(out).startswith(str(root.parent)), out
    return out


def test_every_cell_function_is_the_kits(kit, emitted, left_typ, lib_1p65, tmp_path):
    """Every cell of the typ library CI writes, of the left-out cells' typ groups and of the
    fast_1p65V library: pins, functions and storage groups agree with the kit's model."""
    seen = {}
    for tag, lib in (("typ", emitted), ("left_typ", left_typ), ("fast_1p65V", lib_1p65[0])):
        cells, bad = check_library(kit, lib, tmp_path / tag)
        seen[tag] = cells
        assert bad == [], (tag, bad)
    print(seen)
    kinds = {g.kind for lib in (emitted, left_typ) for c in cells_of(lib).values() for g in c.groups}
    assert {"ff", "latch", "statetable"} <= kinds
    assert {"sg13g2_dllrq_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1", "sg13g2_dfrbp_1", "sg13g2_mux2_1"} <= \
        set(seen["typ"]) | set(seen["left_typ"])


def test_case_latch_map(kit, emitted, left_typ, tmp_path):
    """tests/fixtures/c-latch-map: latch4.v onto the written cells (the latch from the left-out
    typ groups: the typ library leaves sg13g2_dllrq_1 out; the gates from the typ library):
    four sg13g2_dllrq_1, MISMATCHES 0, the latches moved."""
    used, line = map_latch4(kit, [left_typ, emitted], tmp_path)
    assert used.get("sg13g2_dllrq_1") == 4, used
    mism, changes = map(int, re.findall(r"\d+", line))
    assert mism == 0 and changes > 0, line
    # the case as its README states it, onto the typ library alone: a listed miss (UNMET.md, row of
    # issue 58) while the library has no latch; once it maps, its row must go
    assert "sg13g2_dllrq_1" not in cells_of(emitted), "the typ library writes the latch now: remove UNMET's row 58"
    with pytest.raises(AssertionError, match="D latches with async set or reset are not supported"):
        map_latch4(kit, [emitted, emitted], tmp_path / "typ_alone")


def test_planted_inverted_latch_enable_fails(kit, emitted, faulted_groups, tmp_path):
    """The copy's sg13g2_dllrq_1 says `enable : "!(!GATE_N)"`: its function check fails on Q
    (every other cell of the file passes), and latch4.v either does not map or simulates wrong."""
    cells = cells_of(faulted_groups)
    assert cells["sg13g2_dllrq_1"].find_group("latch").get("enable") == "!(!GATE_N)"
    _, bad = check_library(kit, faulted_groups, tmp_path / "fn")
    print("\n".join(bad))
    assert len(bad) == 1 and bad[0].startswith("sg13g2_dllrq_1 Q: ") and not bad[0].startswith("sg13g2_dllrq_1 Q: 0 ")
    try:
        used, line = map_latch4(kit, [faulted_groups, emitted], tmp_path / "map")
    except AssertionError as e:
        print(e)
        return                                                    # Yosys refused the latch: caught
    assert int(re.findall(r"\d+", line)[0]) > 0, (used, line)


def test_expressions_and_groups_turn_into_verilog():
    """Made-up groups: each operator of a function string, a latch with clear and preset both
    on (clear_preset_var), a statetable row that holds; a garbled file is an error naming
    its line."""
    assert expr("!A&B") == "((~A) & B)" and expr("(A|B)^C") == "((A | B) ^ C)"
    assert expr("A&B^C") == "(A & (B ^ C))" and expr("A|B&C") == "(A | (B & C))"
    assert expr("A B") == "(A & B)" and expr("A' + 1") == "((~A) | 1'b1)" and expr("!(!G)") == "(~(~G))"
    for bad in ("A ? B", "A &", "(A", "A)"):
        with pytest.raises(AssertionError, match="expression"):
            expr(bad)
    lib = ('library (x) {\n cell (c) {\n  latch (IQ, IQN) { enable : "!G"; data_in : "D"; clear : "!R"; preset : "!S";'
           ' clear_preset_var1 : H; clear_preset_var2 : L; }\n  pin (D) { direction : input; }\n'
           '  pin (G) { direction : input; }\n  pin (R) { direction : input; }\n  pin (S) { direction : input; }\n'
           '  pin (Q) { direction : output; function : "IQ"; }\n }\n}\n')
    cell = parse_liberty(lib).find_group("cell")
    v = verilog_of(cell, {"D": "input", "G": "input", "R": "input", "S": "input", "Q": "output"})
    assert "if (((~R)) && ((~S))) begin IQ = 1'b1; IQN = 1'b0; end" in v and "else if ((~G)) begin IQ = D;" in v
    with pytest.raises(AssertionError, match="pins"):
        verilog_of(cell, {"D": "input", "G": "input", "Q": "output"})
    with pytest.raises(LibertySyntaxError, match=r":8:\d+: expected"):
        parse_liberty(lib.replace("function : \"IQ\";", "function \"IQ\""))
    with pytest.raises(LibertySyntaxError, match=r"expected .* found end of file"):
        parse_liberty(lib[:-2])


def test_a_garbled_library_fails(kit, left_typ, tmp_path):
    """sg13g2_dllrq_1's latch group removed, or its Q without a function: an error naming the
    cell, never a pass."""
    text = left_typ.read_text()
    at = re.search(r'cell \("?sg13g2_dllrq_1"?\)', text).start()
    head, cell = text[:at], text[at:]
    latch = re.search(r"latch \(IQ, IQN\) \{.*?\}", cell, re.S).group(0)
    for bad, match in ((head + cell.replace(latch, "", 1), r"sg13g2_dllrq_1: iverilog"),
                       (head + cell.replace('function : "IQ";', 'nothing : "IQ";', 1),
                        r"sg13g2_dllrq_1: output Q has no function")):
        f = tmp_path / "bad.lib"
        f.write_text(not_ifstacs(bad))
        with pytest.raises(AssertionError, match=match):
            check_library(kit, f, tmp_path / "w")
