// -----------------------------------------------------------------------------
// cells_clkgate.v  clock gate of the egret library for yosys
// -----------------------------------------------------------------------------

// the library has no clock-gating cell, so a gate is left as a wire
module OPENROAD_CLKGATE (CK, E, GCK);
  input CK;
  input E;
  output GCK;

  assign GCK = CK;
endmodule
