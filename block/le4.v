// -----------------------------------------------------------------------------
// le4.v            one logic element of the fabric
// -----------------------------------------------------------------------------

`default_nettype none

module le4 (
    input  wire       CLK,
    input  wire [3:0] I,
    input  wire [1:0] B,
    input  wire [3:0] CD,
    input  wire [4:0] CSN,
    output wire       Q,
    output wire       QN
);

    wire [3:0]  column;
    wire [4:0]  strobe;
    wire [15:0] table_bit;
    wire [2:0]  threshold;
    wire [3:0]  level;
    wire        lut;
    wire        tie_high;
    wire        tie_low;

    // ==========================================================================
    // Configuration lines
    // ==========================================================================

    egret__buf_1 column_buffer_0 (.A(CD[0]), .X(column[0]));
    egret__buf_1 column_buffer_1 (.A(CD[1]), .X(column[1]));
    egret__buf_1 column_buffer_2 (.A(CD[2]), .X(column[2]));
    egret__buf_1 column_buffer_3 (.A(CD[3]), .X(column[3]));

    egret__inv_1 strobe_inverter_0 (.A(CSN[0]), .Y(strobe[0]));
    egret__inv_1 strobe_inverter_1 (.A(CSN[1]), .Y(strobe[1]));
    egret__inv_1 strobe_inverter_2 (.A(CSN[2]), .Y(strobe[2]));
    egret__inv_1 strobe_inverter_3 (.A(CSN[3]), .Y(strobe[3]));
    egret__inv_1 strobe_inverter_4 (.A(CSN[4]), .Y(strobe[4]));

    // ==========================================================================
    // Configuration latches
    // ==========================================================================

    // frames 0 to 3 hold the truth table, four bits a frame
    egret__cfglat_1 table_latch_0  (.D(column[0]), .G(strobe[0]), .Q(table_bit[0]), .QN());
    egret__cfglat_1 table_latch_1  (.D(column[1]), .G(strobe[0]), .Q(table_bit[1]), .QN());
    egret__cfglat_1 table_latch_2  (.D(column[2]), .G(strobe[0]), .Q(table_bit[2]), .QN());
    egret__cfglat_1 table_latch_3  (.D(column[3]), .G(strobe[0]), .Q(table_bit[3]), .QN());
    egret__cfglat_1 table_latch_4  (.D(column[0]), .G(strobe[1]), .Q(table_bit[4]), .QN());
    egret__cfglat_1 table_latch_5  (.D(column[1]), .G(strobe[1]), .Q(table_bit[5]), .QN());
    egret__cfglat_1 table_latch_6  (.D(column[2]), .G(strobe[1]), .Q(table_bit[6]), .QN());
    egret__cfglat_1 table_latch_7  (.D(column[3]), .G(strobe[1]), .Q(table_bit[7]), .QN());
    egret__cfglat_1 table_latch_8  (.D(column[0]), .G(strobe[2]), .Q(table_bit[8]), .QN());
    egret__cfglat_1 table_latch_9  (.D(column[1]), .G(strobe[2]), .Q(table_bit[9]), .QN());
    egret__cfglat_1 table_latch_10 (.D(column[2]), .G(strobe[2]), .Q(table_bit[10]), .QN());
    egret__cfglat_1 table_latch_11 (.D(column[3]), .G(strobe[2]), .Q(table_bit[11]), .QN());
    egret__cfglat_1 table_latch_12 (.D(column[0]), .G(strobe[3]), .Q(table_bit[12]), .QN());
    egret__cfglat_1 table_latch_13 (.D(column[1]), .G(strobe[3]), .Q(table_bit[13]), .QN());
    egret__cfglat_1 table_latch_14 (.D(column[2]), .G(strobe[3]), .Q(table_bit[14]), .QN());
    egret__cfglat_1 table_latch_15 (.D(column[3]), .G(strobe[3]), .Q(table_bit[15]), .QN());

    // frame 4 holds the threshold; its fourth column has no latch
    egret__cfglat_1 threshold_latch_0 (.D(column[0]), .G(strobe[4]), .Q(threshold[0]), .QN());
    egret__cfglat_1 threshold_latch_1 (.D(column[1]), .G(strobe[4]), .Q(threshold[1]), .QN());
    egret__cfglat_1 threshold_latch_2 (.D(column[2]), .G(strobe[4]), .Q(threshold[2]), .QN());

    // ==========================================================================
    // LUT4
    // ==========================================================================

    egret__lutmux4_1 first_level_0 (.A0(table_bit[0]), .A1(table_bit[1]), .A2(table_bit[2]), .A3(table_bit[3]), .S0(I[0]), .S1(I[1]), .Z(level[0]));
    egret__lutmux4_1 first_level_1 (.A0(table_bit[4]), .A1(table_bit[5]), .A2(table_bit[6]), .A3(table_bit[7]), .S0(I[0]), .S1(I[1]), .Z(level[1]));
    egret__lutmux4_1 first_level_2 (.A0(table_bit[8]), .A1(table_bit[9]), .A2(table_bit[10]), .A3(table_bit[11]), .S0(I[0]), .S1(I[1]), .Z(level[2]));
    egret__lutmux4_1 first_level_3 (.A0(table_bit[12]), .A1(table_bit[13]), .A2(table_bit[14]), .A3(table_bit[15]), .S0(I[0]), .S1(I[1]), .Z(level[3]));
    egret__lutmux4_1 second_level (.A0(level[0]), .A1(level[1]), .A2(level[2]), .A3(level[3]), .S0(I[2]), .S1(I[3]), .Z(lut));

    // ==========================================================================
    // Threshold flip-flop
    // ==========================================================================

    egret__tlff_1 flop (
        .CLK(CLK),
        .D0(B[0]), .D1(B[1]), .D2(lut),
        .T0(threshold[0]), .T1(threshold[1]), .T2(threshold[2]),
        .Q(Q), .QN(QN)
    );

    egret__tie_1 tie (.HI(tie_high), .LO(tie_low));

endmodule

`default_nettype wire
