// ------------------------------------------------------------------------------
// egret__tie_1.v        tie-high and tie-low, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module egret__tie_1 (
    HI  ,
    LO
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    output HI  ;
    output LO  ;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB ;
    inout  VNB ;
`endif

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
`endcelldefine

`default_nettype wire
