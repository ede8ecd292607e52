// alu8: an 8-bit combinational ALU, FURL block flow development design
// (issue 10).  Uses adders, muxes, xor/xnor, and/or and constant outputs
// (tie cells) so that Yosys maps onto FURL's logic set.
module alu8 (
  input  [7:0] a,
  input  [7:0] b,
  input  [1:0] op,
  output [7:0] y,
  output       carry,
  output       zero,
  output       parity,
  output [1:0] id    // constant 2'b10: one tiehi, one tielo
);
  wire [8:0] sum = {1'b0, a} + {1'b0, b};
  reg  [7:0] r;
  always @* begin
    case (op)
      2'b00: r = sum[7:0];
      2'b01: r = a ^ b;
      2'b10: r = ~(a & b);
      default: r = a | ~b;
    endcase
  end
  assign y      = r;
  assign carry  = sum[8] & (op == 2'b00);
  assign zero   = ~|r;
  assign parity = ^r;
  assign id     = 2'b10;
endmodule
