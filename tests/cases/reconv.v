// Branching and reconvergent fanout between sg13g2_dfrbp_1 flops.
// ffa/Q fans out to u1 (short chain) and u2,u3 (long chain) which reconverge
// in nand u4 feeding ffb/D; ffa/Q and ffb/Q meet in mux u5 feeding ffc/D;
// ffc/Q feeds back through nand u6 to ffa/D (a loop broken by flops).
// Flop-to-flop paths (5):
//   ffa/CLK->ffb/D via u1,u4    ffa/CLK->ffb/D via u2,u3,u4
//   ffa/CLK->ffc/D via u5       ffb/CLK->ffc/D via u5
//   ffc/CLK->ffa/D via u6
module reconv (
  input wire clk, rst_n, din, sel,
  output dout
);
  wire qa, qb, qc, qbn;
  wire n1, n2, n3, n4, n5, n6;

  sg13g2_dfrbp_1 ffa (.CLK(clk), .D(n6), .RESET_B(rst_n), .Q(qa), .Q_N());
  sg13g2_inv_1   u1  (.A(qa), .Y(n1));
  sg13g2_inv_1   u2  (.A(qa), .Y(n2));
  sg13g2_inv_1   u3  (.A(n2), .Y(n3));
  sg13g2_nand2_1 u4  (.A(n1), .B(n3), .Y(n4));
  sg13g2_dfrbp_1 ffb (.CLK(clk), .D(n4), .RESET_B(rst_n), .Q(qb), .Q_N(qbn));
  sg13g2_mux2_1  u5  (.A0(qb), .A1(qa), .S(sel), .X(n5));
  sg13g2_dfrbp_1 ffc (.CLK(clk), .D(n5), .RESET_B(rst_n), .Q(qc), .Q_N());
  sg13g2_nand2_1 u6  (.A(din), .B(qc), .Y(n6));
  assign dout = qc;
endmodule
