// ------------------------------------------------------------------------------
// egret__tlff_1.v        threshold-logic flip-flop, functional model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module egret__tlff_1 (
    Q   ,
    QN  ,
    CLK ,
    D0  ,
    D1  ,
    D2  ,
    T0  ,
    T1  ,
    T2
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND
`endif
);

    output Q   ;
    output QN  ;
    input  CLK ;
    input  D0  ;
    input  D1  ;
    input  D2  ;
    input  T0  ;
    input  T1  ;
    input  T2  ;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
`endif

    // weighted sums, weights 1, 3 and 4
    wire [3:0] data_sum      = (D0 ? 4'd1 : 4'd0) + (D1 ? 4'd3 : 4'd0) + (D2 ? 4'd4 : 4'd0);
    wire [3:0] threshold_sum = (T0 ? 4'd1 : 4'd0) + (T1 ? 4'd3 : 4'd0) + (T2 ? 4'd4 : 4'd0);

    reg state;

    always @(posedge CLK)
        state <= (data_sum >= threshold_sum);

    assign Q  = state;
    assign QN = ~state;

endmodule
`endcelldefine

`default_nettype wire
