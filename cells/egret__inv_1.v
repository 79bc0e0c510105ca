// ------------------------------------------------------------------------------
// egret__inv_1.v        inverter, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module egret__inv_1 (
    Y   ,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    output Y   ;
    input  A   ;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB ;
    inout  VNB ;
`endif

    assign Y = ~A;

endmodule
`endcelldefine

`default_nettype wire
