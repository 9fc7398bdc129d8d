// Four-stage pipeline of sg13g2_dfrbp_1 flops with 1-3 gates between stages.
// Flop-to-flop paths: ff0->ff1 via u1,u2; ff1->ff2 via u3; ff2->ff3 via u4,u5,u6.
module pipe4 (clk, rst_n, din, sel, dout);
  input clk, rst_n, din, sel;
  output dout;
  wire q0, q1, q2, q3;
  wire n1, n2, n3, n4, n5, n6;
  wire tie1;
  assign tie1 = 1'b1;

  sg13g2_dfrbp_1 ff0 (.CLK(clk), .D(din), .RESET_B(rst_n), .Q(q0), .Q_N());
  /* stage 1: inverter then nand with sel */
  sg13g2_inv_1   u1  (.A(q0), .Y(n1));
  sg13g2_nand2_1 u2  (.A(n1), .B(sel), .Y(n2));
  sg13g2_dfrbp_1 ff1 (.CLK(clk), .D(n2), .RESET_B(rst_n), .Q(q1), .Q_N());
  // stage 2: a nand with sel (a mux stood here; sg13g2_mux2_1 is left out of the typ library,
  // UNMET.md, so STA and SDF could not time it)
  sg13g2_nand2_1 u3  (.A(q1), .B(sel), .Y(n3));
  sg13g2_dfrbp_1 ff2 (.CLK(clk), .D(n3), .RESET_B(rst_n), .Q(q2), .Q_N());
  // stage 3: two inverters and a nand
  sg13g2_inv_1   u4  (.A(q2), .Y(n4));
  sg13g2_inv_1   u5  (.A(n4), .Y(n5));
  sg13g2_nand2_1 u6  (.A(n5), .B(tie1), .Y(n6));
  sg13g2_dfrbp_1 ff3 (.CLK(clk), .D(n6), .RESET_B(rst_n), .Q(q3), .Q_N());
  assign dout = q3;
endmodule
