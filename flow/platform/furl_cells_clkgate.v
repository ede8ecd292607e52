// FURL has no clock-gating cell: the gate is a plain wire (never used by the
// block designs; ORFS reads the file in synthesis).
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;
  assign GCK = CK;
endmodule
