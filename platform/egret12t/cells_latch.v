// -----------------------------------------------------------------------------
// cells_latch.v    latch mapping of the egret library for yosys
// -----------------------------------------------------------------------------

module $_DLATCH_P_ (input E, input D, output Q);
  egret__cfglat_1 _TECHMAP_REPLACE_ (.D(D), .G(E), .Q(Q));
endmodule
