// -----------------------------------------------------------------------------
// le4_stand_ins.v  behavioural stand-ins for cells not drawn yet
// -----------------------------------------------------------------------------

// These stand in for egret__cfglat_1, egret__lutmux4_1, egret__buf_1 and
// egret__tie_1 in the tests of the le4 testbench only, with the ports that
// the plan gives the cells. They are never used by the block flow.

`timescale 1ns / 1ps

module egret__cfglat_1 (input D, input G, output reg Q, output QN);
    always @* if (G) Q = D;
    assign QN = ~Q;
endmodule

module egret__lutmux4_1 (input A0, input A1, input A2, input A3, input S0, input S1, output Z);
    assign Z = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule

module egret__buf_1 (input A, output X);
    assign X = A;
endmodule

module egret__tie_1 (output HI, output LO);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
