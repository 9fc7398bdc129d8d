"""The supply search's ngspice side, small: the adder is an adder, benches scaled at a low VDD
still agree with direct ngspice, and one probe of rca2 at 0.70 V by CSM against its path deck."""
import random
import re
import subprocess
from pathlib import Path

import pytest

from conftest import own_and_settled
from ifstac.path import open_design
from ifstac.supply import Supply
from ifstac.leftout import judge, read_table
from ifstac.validate import BAR, arc_items, failures, validate

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_rca8_adds(kit, tmp_path):
    """rca8.v, with the kit's Verilog models, registers a + b for 400 random operand pairs."""
    cells = re.sub(r"\bspecify\b.*?\bendspecify\b", "", kit.cell_verilog.read_text(), flags=re.S)
    (tmp_path / "cells.v").write_text(re.sub(r"\bdelayed_(\w+)", r"\1", cells))
    rng = random.Random(7)
    pairs = [(rng.randrange(256), rng.randrange(256)) for _ in range(400)] + [(255, 1), (0, 0), (170, 85)]
    conn = ", ".join([f".a{i}(a[{i}]), .b{i}(b[{i}]), .s{i}(s[{i}])" for i in range(8)])
    vec = "\n".join(f"    a = 8'd{a}; b = 8'd{b}; #10 clk = 1; #10 clk = 0; #10 clk = 1; #10 clk = 0;\n"
                    f"    if ({{cout, s}} !== 9'd{a + b}) err = err + 1;" for a, b in pairs)
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns/1ps\nmodule tb;\n  reg clk = 0, rst_n = 0; reg [7:0] a, b; wire [7:0] s; wire cout;\n"
        f"  integer err = 0;\n  rca8 dut (.clk(clk), .rst_n(rst_n), {conn}, .cout(cout));\n"
        f"  initial begin\n    #5 rst_n = 1;\n{vec}\n    $display(\"RESULT %0d\", err); $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-o", "sim", "tb.v", str(CASES / "rca8.v"), "cells.v", str(kit.udp_verilog)],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "sim"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    assert "RESULT 0" in out, out[-300:]


def test_a21oi_stack_node(kit, typ, runner, build_dir):
    """sg13g2_a21oi_1's A2 arcs: both stack nodes switch, so the output table takes the one of the
    network that makes the edge as an axis (with neither, A2:Y:rise was 8.8% off in slew at typ)."""
    only = {("sg13g2_a21oi_1", a) for a in ("A2:Y:rise", "A2:Y:fall")}
    pts = validate(kit, typ, ["sg13g2_a21oi_1"], runner, build_dir, per_family=1, loads_per_wave=1, only=only)
    assert len(own_and_settled(pts)[0]) == 8 and not failures(pts), failures(pts)


def test_scaled_bench_at_low_vdd(kit, runner, build_dir):
    """At 0.60 V the benches run eight times longer (the inverter is 10.7x slower than at typ);
    sg13g2_a21oi_1's CSM there agrees with direct ngspice within the 5% bar on every arc from the
    model's own walk; from the state settled two rise arcs miss, listed."""
    c = kit.corner("tt:0.60V:25C")
    assert c.tscale == 8.0 and c.name == "tt_0p60V_25C"
    assert kit.corner("tt:0.605V:25C").name == "tt_0p605V_25C"
    pts = validate(kit, c, ["sg13g2_a21oi_1"], runner, build_dir, per_family=1, loads_per_wave=1)
    own, settled = own_and_settled(pts)
    assert len(own) == 6 * 4 and settled
    assert not failures(own), failures(own)          # from the model's own walk, every arc
    # from the state settled (issue 54) A1:Y:rise and A2:Y:rise miss: they stand on UNMET.md's
    # left-out table at this corner (own cases: these four an arc), and a miss not listed fails
    rows = read_table(kit=kit)
    assert judge(rows, "validate", c, "schematic", arc_items(pts), own_cases=lambda r: r.same_cases(c, 1, 1)) == []
    assert max(p.spice_delay for p in pts) > 0.5e-9          # it is slow there: a scaled bench was needed


def test_rca2_probe_against_its_path_deck(kit, runner, build_dir):
    """One probe of the search at 0.70 V: the critical path of rca2 (launch flop, half-adder
    carry, full-adder sum) by CSM within 10% of its transistor-level deck; the setup positive."""
    d = open_design(kit, CASES / "rca2.v")
    s = Supply(kit, kit.corner("typ"), d, runner, build_dir, clock=5e-9, clock_slew=60e-12)
    p = s.csm_probe(0.70)
    c = p.crit
    assert c.pe.path.end.name in ("ffs1", "ffc") and c.setup > 0
    sp = s.spice_probe(0.70, c.pe.path, s.models(p.corner))
    se = next(e for e in sp.timings if e.pe.launch_edge == c.pe.launch_edge)
    assert abs(c.arrival - se.arrival) / se.arrival < 0.10
    assert se.arrival > 2 * 0.3e-9                             # several gates of a slow corner
    assert [h is not None for h in se.hops] == [True] * len(c.pe.hops)
    assert BAR == 0.05
