// ------------------------------------------------------------------------------
// egret__buf_1.v        buffer, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module egret__buf_1 (
    X   ,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    output X   ;
    input  A   ;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB ;
    inout  VNB ;
`endif

    assign X = A;

endmodule
`endcelldefine

`default_nettype wire
