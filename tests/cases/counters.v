// Two small counters for the Yosys mapping check (ifstac/synth/check.py).
module counter_rst (input clk, input rst_n, output reg [3:0] q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0;
    else q <= q + 4'd1;
endmodule

module counter_en (input clk, input rst_n, input en, output reg [3:0] q);
  wire [3:0] next = en ? q + 4'd1 : q;     // enable as a mux in front of the flops
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 4'd0;
    else q <= next;
endmodule
