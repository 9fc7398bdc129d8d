// Registered 2-bit ripple-carry adder of sg13g2 cells (written by bench/make_rca.py 2).
// Carry: one sg13g2_a21oi_1 per bit, polarity alternating (c1_n, c2, c3_n, ...);
// sums: four-NAND XORs; operands, sums and carry out in sg13g2_dfrbp_1 flops.
module rca2 (clk, rst_n, a0, a1, b0, b1, s0, s1, cout);
  input clk, rst_n, a0, a1, b0, b1;
  output s0, s1, cout;
  wire qa0, qb0, sd0, qa1, qb1, sd1, c1_n, x0_t1, x0_t2, g1, h1, p1;
  wire cd, x1_t1, x1_t2, sx1, y1_n, y1_t1, y1_t2;
  sg13g2_dfrbp_1 ffa0 (.CLK(clk), .D(a0), .RESET_B(rst_n), .Q(qa0), .Q_N());
  sg13g2_dfrbp_1 ffb0 (.CLK(clk), .D(b0), .RESET_B(rst_n), .Q(qb0), .Q_N());
  sg13g2_dfrbp_1 ffs0 (.CLK(clk), .D(sd0), .RESET_B(rst_n), .Q(s0), .Q_N());
  sg13g2_dfrbp_1 ffa1 (.CLK(clk), .D(a1), .RESET_B(rst_n), .Q(qa1), .Q_N());
  sg13g2_dfrbp_1 ffb1 (.CLK(clk), .D(b1), .RESET_B(rst_n), .Q(qb1), .Q_N());
  sg13g2_dfrbp_1 ffs1 (.CLK(clk), .D(sd1), .RESET_B(rst_n), .Q(s1), .Q_N());
  // bit 0: half adder
  sg13g2_nand2_1 ha_c (.A(qa0), .B(qb0), .Y(c1_n));
  sg13g2_nand2_1 x0_u1 (.A(qa0), .B(c1_n), .Y(x0_t1));
  sg13g2_nand2_1 x0_u2 (.A(qb0), .B(c1_n), .Y(x0_t2));
  sg13g2_nand2_1 x0_u3 (.A(x0_t1), .B(x0_t2), .Y(sd0));
  // bit 1: full adder, carry in inverted
  sg13g2_nand2_1 fa1_g (.A(qa1), .B(qb1), .Y(g1));
  sg13g2_nand2_1 x1_u1 (.A(qa1), .B(g1), .Y(x1_t1));
  sg13g2_nand2_1 x1_u2 (.A(qb1), .B(g1), .Y(x1_t2));
  sg13g2_nand2_1 x1_u3 (.A(x1_t1), .B(x1_t2), .Y(p1));
  sg13g2_nor2_1 fa1_h (.A(qa1), .B(qb1), .Y(h1));
  sg13g2_a21oi_1 fa1_c (.A1(c1_n), .A2(g1), .B1(h1), .Y(cd));
  sg13g2_nand2_1 y1_u0 (.A(p1), .B(c1_n), .Y(y1_n));
  sg13g2_nand2_1 y1_u1 (.A(p1), .B(y1_n), .Y(y1_t1));
  sg13g2_nand2_1 y1_u2 (.A(c1_n), .B(y1_n), .Y(y1_t2));
  sg13g2_nand2_1 y1_u3 (.A(y1_t1), .B(y1_t2), .Y(sx1));
  sg13g2_inv_1 fa1_s (.A(sx1), .Y(sd1));
  sg13g2_dfrbp_1 ffc (.CLK(clk), .D(cd), .RESET_B(rst_n), .Q(cout), .Q_N());
endmodule
