"""Write tests/cases/rca<N>.v: a registered N-bit ripple-carry adder of kit cells.

    python3 bench/make_rca.py 8 16        # writes tests/cases/rca8.v and rca16.v

The kit has no full-adder cell, so each bit is built from kit gates, after the
adder of *Subthreshold CMOS Cell Library by 22 nm FDSOI Technology* (section 4.4: a half adder, then full adders whose
carry is a minority gate): the carry ripples through one inverting
and-or-invert gate per bit (sg13g2_a21oi_1, the minority of the bit's operands
and its carry in), so its polarity alternates from bit to bit:

- bit 0, a half adder: c1_n = nand2(a0, b0); s0 = a0 ^ b0.
- a bit whose carry in is inverted (c_n): c_out = a21oi(A1 = c_n, A2 = nand2(a, b),
  B1 = nor2(a, b)) = maj(a, b, c); s = !(p ^ c_n) with p = a ^ b.
- a bit whose carry in is true (c): c_out_n = a21oi(A1 = c, A2 = or2(a, b),
  B1 = and2(a, b)) = !maj(a, b, c); s = p ^ c.

Every XOR is the four-NAND XOR (nand2(a, b) = n, nand2(a, n), nand2(b, n), nand2 of
those two), and the inverted sums get an sg13g2_inv_1.  The operands, the sum
and the carry out are sg13g2_dfrbp_1 flops on one clock and reset.  The carry
chain's sensitising side inputs are those of the seed's worst case: a_i != b_i
at every full adder (A2 = 1, B1 = 0), b0 = 1 at the half adder.
"""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent.parent / "tests" / "cases"


def rca(n: int) -> str:
    lines = []
    ports = ["clk", "rst_n"] + [f"a{i}" for i in range(n)] + [f"b{i}" for i in range(n)]
    outs = [f"s{i}" for i in range(n)] + ["cout"]
    w = lines.append
    w(f"// Registered {n}-bit ripple-carry adder of sg13g2 cells (written by bench/make_rca.py {n}).")
    w("// Carry: one sg13g2_a21oi_1 per bit, polarity alternating (c1_n, c2, c3_n, ...);")
    w("// sums: four-NAND XORs; operands, sums and carry out in sg13g2_dfrbp_1 flops.")
    w(f"module rca{n} ({', '.join(ports + outs)});")
    w(f"  input {', '.join(ports)};")
    w(f"  output {', '.join(outs)};")
    wires = []
    body = []
    b = body.append

    def ff(name, d, q):
        b(f"  sg13g2_dfrbp_1 {name} (.CLK(clk), .D({d}), .RESET_B(rst_n), .Q({q}), .Q_N());")

    def g2(cell, name, a, bb, y, out="Y"):
        b(f"  {cell} {name} (.A({a}), .B({bb}), .{out}({y}));")

    def xor4(tag, a, bb, y, n=None):
        """y = a ^ b by four NANDs; n (nand2(a, b)) may already exist."""
        if n is None:
            n = f"{tag}_n"
            wires.append(n)
            g2("sg13g2_nand2_1", f"{tag}_u0", a, bb, n)
        wires.extend([f"{tag}_t1", f"{tag}_t2"])
        g2("sg13g2_nand2_1", f"{tag}_u1", a, n, f"{tag}_t1")
        g2("sg13g2_nand2_1", f"{tag}_u2", bb, n, f"{tag}_t2")
        g2("sg13g2_nand2_1", f"{tag}_u3", f"{tag}_t1", f"{tag}_t2", y)

    for i in range(n):
        wires += [f"qa{i}", f"qb{i}", f"sd{i}"]
        ff(f"ffa{i}", f"a{i}", f"qa{i}")
        ff(f"ffb{i}", f"b{i}", f"qb{i}")
        ff(f"ffs{i}", f"sd{i}", f"s{i}")
    b("  // bit 0: half adder")
    wires.append("c1_n")
    g2("sg13g2_nand2_1", "ha_c", "qa0", "qb0", "c1_n")
    xor4("x0", "qa0", "qb0", "sd0", n="c1_n")
    inverted = True                  # the carry into bit 1 is c1_n
    for i in range(1, n):
        b(f"  // bit {i}: full adder, carry in {'inverted' if inverted else 'true'}")
        cin = f"c{i}_n" if inverted else f"c{i}"
        last = i == n - 1
        cout = "cd" if last and inverted else (f"c{i + 1}" if inverted else f"c{i + 1}_n")
        wires += [f"g{i}", f"h{i}", f"p{i}", cout]
        g2("sg13g2_nand2_1", f"fa{i}_g", f"qa{i}", f"qb{i}", f"g{i}")            # nand(a, b)
        xor4(f"x{i}", f"qa{i}", f"qb{i}", f"p{i}", n=f"g{i}")
        if inverted:
            g2("sg13g2_nor2_1", f"fa{i}_h", f"qa{i}", f"qb{i}", f"h{i}")          # nor(a, b)
            b(f"  sg13g2_a21oi_1 fa{i}_c (.A1({cin}), .A2(g{i}), .B1(h{i}), .Y({cout}));")
            wires.append(f"sx{i}")
            xor4(f"y{i}", f"p{i}", cin, f"sx{i}")
            b(f"  sg13g2_inv_1 fa{i}_s (.A(sx{i}), .Y(sd{i}));")
        else:
            wires += [f"o{i}", f"e{i}"]
            g2("sg13g2_or2_1", f"fa{i}_o", f"qa{i}", f"qb{i}", f"o{i}", out="X")
            g2("sg13g2_and2_1", f"fa{i}_e", f"qa{i}", f"qb{i}", f"e{i}", out="X")
            b(f"  sg13g2_a21oi_1 fa{i}_c (.A1({cin}), .A2(o{i}), .B1(e{i}), .Y({cout}));")
            xor4(f"y{i}", f"p{i}", cin, f"sd{i}")
        if last:
            if inverted:
                ff("ffc", cout, "cout")
            else:
                wires.append("cd")
                b(f"  sg13g2_inv_1 fa{i}_co (.A({cout}), .Y(cd));")
                ff("ffc", "cd", "cout")
        inverted = not inverted
    seen = []
    for x in wires:
        if x not in seen:
            seen.append(x)
    for k in range(0, len(seen), 12):
        w("  wire " + ", ".join(seen[k:k + 12]) + ";")
    lines += body
    w("endmodule")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    for a in argv or ["8", "16"]:
        n = int(a)
        if n < 2:
            print(f"make_rca: {a}: at least 2 bits", file=sys.stderr)
            return 2
        out = HERE / f"rca{n}.v"
        out.write_text(rca(n))
        print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
