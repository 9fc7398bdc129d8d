// One sg13g2_mux2_1 between ports: its S -> X arc is non-unate (tests/sim/test_emit.py, SDF COND).
module muxd (a0, a1, s, x);
  input a0, a1, s;
  output x;
  sg13g2_mux2_1 u3 (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
