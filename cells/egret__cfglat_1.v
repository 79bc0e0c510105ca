// ------------------------------------------------------------------------------
// egret__cfglat_1.v        configuration latch, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module egret__cfglat_1 (
    Q   ,
    QN  ,
    D   ,
    G
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB ,
    VNB
`endif
);

    output Q   ;
    output QN  ;
    input  D   ;
    input  G   ;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB ;
    inout  VNB ;
`endif

    reg state;

    // transparent while G is high
    always @(*)
        if (G)
            state = D;

    assign Q  = state;
    assign QN = ~state;

endmodule
`endcelldefine

`default_nettype wire
