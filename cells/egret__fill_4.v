// ------------------------------------------------------------------------------
// egret__fill_4.v        filler, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module egret__fill_4 (
    VPWR,
    VGND,
    VPB ,
    VNB
);

    inout VPWR;
    inout VGND;
    inout VPB ;
    inout VNB ;

endmodule
`else
module egret__fill_4 ();
endmodule
`endif
`endcelldefine

`default_nettype wire
