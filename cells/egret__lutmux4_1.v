// ------------------------------------------------------------------------------
// egret__lutmux4_1.v        LUT multiplexer, 4 to 1, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module egret__lutmux4_1 (
    Z   ,
    A0  ,
    A1  ,
    A2  ,
    A3  ,
    S0  ,
    S1
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    output Z   ;
    input  A0  ;
    input  A1  ;
    input  A2  ;
    input  A3  ;
    input  S0  ;
    input  S1  ;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB ;
    inout  VNB ;
`endif

    assign Z = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);

endmodule
`endcelldefine

`default_nettype wire
