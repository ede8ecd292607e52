// Latch mapping for Yosys: FURL's furl_dlhq_1 (D, GATE, Q; transparent while
// GATE is high).  A low-transparent latch gets an inverter on its gate.
module $_DLATCH_P_(input E, input D, output Q);
  furl_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module $_DLATCH_N_(input E, input D, output Q);
  wire en;
  furl_inv_1 inv (.A(E), .Y(en));
  furl_dlhq_1 _TECHMAP_REPLACE_ (.D(D), .GATE(en), .Q(Q));
endmodule
