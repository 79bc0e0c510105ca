// -----------------------------------------------------------------------------
// le4_stand_ins.v  behavioural stand-in for the CFGLAT
// -----------------------------------------------------------------------------

// This stands in for egret__cfglat_1, which is not in the library yet, in
// the tests of the le4 testbench only, with the ports of the cell's
// schematic. The block flow never reads it.

`timescale 1ns / 1ps

module egret__cfglat_1 (input D, input G, output reg Q, output QN);
    always @* if (G) Q = D;
    assign QN = ~Q;
endmodule
