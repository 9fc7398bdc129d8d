// Testbench: the RTL counter and its mapped netlist side by side, the same clock,
// reset and random enable; every cycle the outputs must agree.
`timescale 1ns/10ps
module tb;
  reg clk = 0, rst_n = 0, en = 0;
  wire [3:0] q_rtl, q_map;
  `DESIGN rtl (`PORTS q_rtl));
  `MAPPED map (`PORTS q_map));
  integer i, bad = 0, changes = 0;
  reg [3:0] last = 0;
  always #5 clk = ~clk;
  initial begin
    #12 rst_n = 1;
    for (i = 0; i < 200; i = i + 1) begin
      @(negedge clk);
      en = $random;
      if (i == 120) rst_n = 0;
      if (i == 123) rst_n = 1;
      #1;
      if (q_rtl !== q_map) begin
        bad = bad + 1;
        $display("MISMATCH at %0t: rtl %b mapped %b", $time, q_rtl, q_map);
      end
      if (q_rtl !== last) changes = changes + 1;
      last = q_rtl;
    end
    $display("RESULT cycles %0d mismatches %0d changes %0d", i, bad, changes);
    $finish;
  end
endmodule
