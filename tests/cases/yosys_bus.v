/* In the form of Yosys's write_verilog -noattr output: bus ports, escaped names, bit-selects,
   sized constants, an assign of a bit-select and one of a concatenation. */

module yosys_bus(clk, din, \ctl.sel , dout, flag);
  input clk;
  wire clk;
  input [1:0] din;
  wire [1:0] din;
  input \ctl.sel ;
  wire \ctl.sel ;
  output [1:0] dout;
  wire [1:0] dout;
  output flag;
  wire flag;
  wire _0_;
  wire [1:0] \st.q ;
  wire [3:0] \n$w ;
  sg13g2_nand2_1 _1_ (
    .A(din[0]),
    .B(\ctl.sel ),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(\st.q [1]),
    .Y(\n$w [2])
  );
  sg13g2_dfrbp_1 _3_ (
    .CLK(clk),
    .D(_0_),
    .Q(\st.q [0]),
    .Q_N(),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbp_1 _4_ (
    .CLK(clk),
    .D({ \n$w [2] }),
    .Q(\st.q [1]),
    .Q_N(),
    .RESET_B(din[1])
  );
  assign dout = { \st.q [0], \n$w [2] };
  assign flag = 1'b0;
endmodule
