"""Structural Verilog reader: case netlists, path enumeration and errors."""
from pathlib import Path

import pytest

from ifstac.errors import InputError
from ifstac.netlist import read_netlist, timing_paths

CASES = Path(__file__).resolve().parents[1] / "cases"
CELLS = {
    "sg13g2_dfrbp_1": (["CLK", "D", "RESET_B"], ["Q", "Q_N"]),
    "sg13g2_inv_1": (["A"], ["Y"]),
    "sg13g2_nand2_1": (["A", "B"], ["Y"]),
    "sg13g2_mux2_1": (["A0", "A1", "S"], ["X"]),
}
SEQ = {"sg13g2_dfrbp_1"}
CLK = {"sg13g2_dfrbp_1": "CLK"}
DATA = {"sg13g2_dfrbp_1": ["D"]}


def _read(path, **kw):
    return read_netlist(path, CELLS, sequential=SEQ, **kw)


def _paths(name):
    nl = _read(CASES / f"{name}.v")
    return nl, timing_paths(nl, SEQ, CLK, DATA)


def test_pipe4_paths_and_ports():
    nl, paths = _paths("pipe4")
    assert nl.name == "pipe4"
    assert nl.inputs == ["clk", "rst_n", "din", "sel"] and nl.outputs == ["dout"]
    assert [p.name for p in paths] == [
        "ff0/CLK->ff1/D via u1,u2",
        "ff1/CLK->ff2/D via u3",
        "ff2/CLK->ff3/D via u4,u5,u6",
    ]
    p = paths[2]
    assert p.start.name == "ff2" and p.start_pin == "Q" and p.end_pin == "D"
    assert [(i.name, a, b) for i, a, b in p.stages] == [
        ("u4", "A", "Y"), ("u5", "A", "Y"), ("u6", "A", "Y")]


def test_pipe4_constants_aliases_and_unconnected():
    nl, _ = _paths("pipe4")
    by = {i.name: i for i in nl.instances}
    assert by["u6"].conns["B"] == "1'b1"       # via assign tie1 = 1'b1
    assert "Q_N" not in by["ff0"].conns           # .Q_N() left open
    assert nl.driver("tie1") is None and nl.driver("clk") is None
    drv = nl.driver("dout")                       # assign dout = q3
    assert drv is not None and (drv[0].name, drv[1]) == ("ff3", "Q")
    assert [(i.name, p) for i, p in nl.loads("sel")] == [("u2", "B"), ("u3", "B")]
    assert "n6" in nl.nets() and "1'b1" not in nl.nets()


def test_reconv_paths():
    nl, paths = _paths("reconv")
    names = [p.name for p in paths]
    assert len(paths) == 5
    assert names[:2] == ["ffa/CLK->ffb/D via u1,u4", "ffa/CLK->ffb/D via u2,u3,u4"]
    assert set(names[2:]) == {"ffa/CLK->ffc/D via u5", "ffb/CLK->ffc/D via u5",
                              "ffc/CLK->ffa/D via u6"}
    # deterministic
    assert [p.name for p in timing_paths(nl, SEQ, CLK, DATA)] == names
    # a limit stops the walk one path past it
    assert [p.name for p in timing_paths(nl, SEQ, CLK, DATA, limit=2)] == names[:3]
    # RESET_B as a constrained pin adds no paths (driven by a primary input)
    more = timing_paths(nl, SEQ, CLK, {"sg13g2_dfrbp_1": ["D", "RESET_B"]})
    assert len(more) == 5


def test_top_selection_and_ansi(tmp_path):
    f = tmp_path / "two.v"
    f.write_text("module leaf (input a, output y);\n"
                 "  sg13g2_inv_1 u (.A(a), .Y(y));\nendmodule\n"
                 "module top (input wire a, output y);\n  wire m;\n"
                 "  leaf l0 (.a(a), .y(m));\n  assign y = m;\nendmodule\n"
                 "module other (input b, output z);\n  assign z = b;\nendmodule\n")
    assert _read(f, top="leaf").instances[0].conns == {"A": "a", "Y": "y"}
    # 'other' is the last module nobody instantiates; 'leaf' is instantiated
    nl = _read(f)
    assert nl.name == "other" and nl.driver("z") is None and nl.instances == []


HEAD = "module m (a, b, y);\n  input a, b;\n  output y;\n  wire n1, n2;\n"
BAD = {
    # name: (body lines after HEAD -> line 5 is the first, expected line, text)
    "syntax": ("  sg13g2_inv_1 u1 (.A(a) .Y(y));\n", 5, "expected"),
    "unknown_cell": ("  sg13g2_inv_1 u0 (.A(a), .Y(n1));\n  sg13g2_foo_1 u1 (.A(n1), .Y(y));\n",
                     6, "sg13g2_foo_1"),
    "unknown_port": ("  sg13g2_inv_1 u1 (.A(a),\n    .Z(y));\n", 6, "'Z'"),
    "open_input": ("  sg13g2_nand2_1 u1 (.A(a), .B(), .Y(y));\n", 5, "input pin B"),
    "missing_input": ("  sg13g2_nand2_1 u1 (.A(a), .Y(y));\n", 5, "input pin B"),
    "undeclared": ("  sg13g2_inv_1 u1 (.A(a), .Y(y));\n  sg13g2_inv_1 u2 (.A(nx), .Y(n1));\n",
                   6, "'nx'"),
    "two_drivers": ("  sg13g2_inv_1 u1 (.A(a), .Y(y));\n  sg13g2_inv_1 u2 (.A(b), .Y(y));\n",
                    6, "one driver"),
    "drives_input": ("  sg13g2_inv_1 u1 (.A(b), .Y(y));\n  sg13g2_inv_1 u2 (.A(y),\n .Y(a));\n",
                     6, "one driver"),
    "no_driver": ("  sg13g2_inv_1 u1 (.A(a), .Y(y));\n  sg13g2_inv_1 u2 (.A(n2), .Y(n1));\n",
                  6, "a driver for net 'n2'"),
    "undriven_output": ("  assign n1 = a;\n", 3, "a driver for net 'y'"),
    "loop": ("  sg13g2_nand2_1 u1 (.A(a), .B(n2), .Y(n1));\n"
             "  sg13g2_inv_1 u2 (.A(n1), .Y(n2));\n  assign y = n1;\n", 5, "loop"),
}


@pytest.mark.parametrize("kind", sorted(BAD))
def test_errors_name_file_and_line(tmp_path, kind):
    body, line, text = BAD[kind]
    f = tmp_path / f"{kind}.v"
    f.write_text(HEAD + body + "endmodule\n")
    with pytest.raises(InputError) as ei:
        _read(f)
    msg = str(ei.value)
    assert msg.startswith(f"{f}:{line}: "), msg
    assert text in msg and "\n" not in msg


def test_loop_through_flop_is_fine_but_not_without_sequential(tmp_path):
    f = tmp_path / "osc.v"
    f.write_text("module osc (clk, rst_n, q);\n input clk, rst_n;\n output q;\n"
                 " wire nq; // toggle flop\n"
                 " sg13g2_inv_1 u1 (.A(q), .Y(nq));\n"
                 " sg13g2_dfrbp_1 ff (.CLK(clk), .D(nq), .RESET_B(rst_n), .Q(q), .Q_N());\n"
                 "endmodule\n")
    nl = _read(f)
    assert [p.name for p in timing_paths(nl, SEQ, CLK, DATA)] == ["ff/CLK->ff/D via u1"]
    with pytest.raises(InputError, match=r"osc\.v:\d+: no combinational loop"):
        read_netlist(f, CELLS)


def test_constant_assign_and_alias_chain(tmp_path):
    f = tmp_path / "c.v"
    f.write_text("/* tie cells\n spanning lines */\nmodule c (input a, output y, output z);\n"
                 "  wire hi, h2;\n  assign hi = 1'b1;\n  assign h2 = hi;\n"
                 "  sg13g2_nand2_1 u1 (.A(a), .B(h2), .Y(y));\n  assign z = 1'b0;\nendmodule\n")
    nl = _read(f)
    assert nl.instances[0].conns["B"] == "1'b1"
    assert nl.driver("h2") is None and nl.driver("z") is None
    assert nl.loads("hi")[0][0].name == "u1"


def test_yosys_buses_escaped_names_selects_and_constants():
    """The constructs of Yosys's write_verilog: bus ports split into bits named name[i], escaped
    names without their backslash, bit-selects, 1'h1, a one-bit concatenation on a port, and
    assigns of a concatenation and a constant bit by bit."""
    nl, paths = _paths("yosys_bus")
    assert nl.inputs == ["clk", "din[1]", "din[0]", "ctl.sel"]
    assert nl.outputs == ["dout[1]", "dout[0]", "flag"]
    by = {i.name: i for i in nl.instances}
    assert by["_1_"].conns == {"A": "din[0]", "B": "ctl.sel", "Y": "_0_"}
    assert by["_2_"].conns == {"A": "st.q[1]", "Y": "n$w[2]"}
    assert by["_3_"].conns["RESET_B"] == "1'b1" and by["_4_"].conns["D"] == "n$w[2]"
    assert nl.resolve("dout[1]") == "st.q[0]" and nl.resolve("dout[0]") == "n$w[2]"
    assert nl.resolve("flag") == "1'b0"
    assert [p.name for p in paths] == ["_4_/CLK->_4_/D via _2_"]
    assert "n$w[3]" in nl.nets() and "n$w" not in nl.nets()


def test_sized_constants_and_part_selects(tmp_path):
    f = tmp_path / "k.v"
    f.write_text("module k (input [3:0] a, output [3:0] y, output [1:0] z);\n"
                 "  assign y[3:2] = 2'b10;\n  assign y[1:0] = a[2:1];\n  assign z = {a[0], 1'h0};\nendmodule\n")
    nl = _read(f)
    assert [nl.resolve(f"y[{i}]") for i in (3, 2, 1, 0)] == ["1'b1", "1'b0", "a[2]", "a[1]"]
    assert [nl.resolve(f"z[{i}]") for i in (1, 0)] == ["a[0]", "1'b0"]


YOSYS_BAD = {
    # name: (body, line, text)
    "select_on_scalar": ("  wire n;\n  sg13g2_inv_1 u (.A(n[0]), .Y(y[0]));\n", 3, "a bus, not 'n'"),
    "index_out_of_range": ("  sg13g2_inv_1 u (.A(a[4]), .Y(y[0]));\n", 2, "an index of a[3:0], not 4"),
    "x_constant": ("  assign y = 4'b10x1;\n", 2, "a constant of 0s and 1s"),
    "width_mismatch": ("  assign y = a[2:0];\n", 2, "as many bits on each side of assign, not 4 = 3"),
    "bus_on_one_bit_port": ("  sg13g2_inv_1 u (.A(a), .Y(y[0]));\n", 2, "one bit on port A of u, not 4"),
    "constant_on_left": ("  assign {y[3:1], 1'b0} = a;\n", 2, "a net on the left of assign"),
    "two_ranges": ("  wire [1:0] a;\n", 2, "one range for bus 'a'"),
    "assign_ring": ("  wire p, q;\n  assign p = q;\n  assign q = p;\n  assign y = a;\n", 3, "a ring of assigns"),
}


@pytest.mark.parametrize("kind", sorted(YOSYS_BAD))
def test_bus_errors_name_file_and_line(tmp_path, kind):
    body, line, text = YOSYS_BAD[kind]
    f = tmp_path / f"{kind}.v"
    f.write_text("module m (input [3:0] a, output [3:0] y);\n" + body + "endmodule\n")
    with pytest.raises(InputError) as ei:
        _read(f)
    msg = str(ei.value)
    assert msg.startswith(f"{f}:{line}: "), msg
    assert text in msg and "\n" not in msg


def test_dc_relevant_cuts_the_cell_at_held_nets(kit):
    """A stage table's deck keeps only what decides the node's DC current: sg13g2_dfrbp_1's net5
    with its stage inputs swept and the master latch held keeps the slave latch (net5 and its
    keeper) and drops the master and the input inverters; the run-time subckt holds just those
    transistors, no capacitor, and ties an output nothing kept touches to ground."""
    from ifstac.cells import exposed, load_cell
    from ifstac.structure import dc_relevant
    c = load_cell(kit, "sg13g2_dfrbp_1")
    fixed = {"clkneg", "clkpos", "net5", "net6", "net4", "Db", "CLK", "D", "RESET_B", "VDD", "VSS"}
    keep, free = dc_relevant(c, "net5", fixed)
    names = {m.name for m in c.mos}
    assert keep < names and len(keep) < len(names) / 2
    # every kept transistor touches net5 or a free net; every free net's channel transistors are kept
    for m in c.mos:
        if m.name in keep:
            assert {m.d, m.g, m.s} & ({"net5"} | free)
        if {m.d, m.s} & free or "net5" in (m.d, m.s, m.g):
            assert m.name in keep
    assert not free & fixed
    text = exposed(c, ["net5"], "x_ifstac", keep=keep, tie=("Q",))
    lines = [l for l in text.splitlines()[1:] if l.split() and not l.startswith((".", "*", "+"))]
    assert {l.split()[0] for l in lines if not l.startswith("R_ifstac_tie")} == keep
    assert "R_ifstac_tie_Q Q VSS 1e12" in text and text.splitlines()[0].endswith(" net5")
