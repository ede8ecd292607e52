// A 16-bit up counter with enable and active-low asynchronous reset, a plain
// flip-flop stage without reset (a synchronous load) and a transparent latch:
// what Yosys must map with FURL's Liberty alone (tests/views/test_tools.py).
module counter (
  input clk,
  input rst_n,
  input en,
  input load,
  input [15:0] d,
  input gate,
  output reg [15:0] q,
  output reg [15:0] snap,
  output reg [3:0] held
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 16'd0;
    else if (en) q <= q + 16'd1;

  always @(posedge clk)
    if (load) snap <= d ^ q;

  always @*
    if (gate) held = q[3:0];
endmodule
