// -----------------------------------------------------------------------------
// le4_tb.v         function of le4 over a fixed list of configurations
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module le4_tb;

    reg        CLK = 1'b0;
    reg  [3:0] I   = 4'd0;
    reg  [1:0] B   = 2'd0;
    reg  [3:0] CD  = 4'd0;
    reg  [4:0] CSN = 5'b11111;
    wire       Q;
    wire       QN;

    le4 dut (.CLK(CLK), .I(I), .B(B), .CD(CD), .CSN(CSN), .Q(Q), .QN(QN));

    // ==========================================================================
    // Configurations
    // ==========================================================================

    localparam COUNT = 8;
    reg [15:0] truth_table [0:COUNT-1];
    reg [2:0]  threshold   [0:COUNT-1];

    initial begin
        truth_table[0] = 16'h0000;  threshold[0] = 3'b000;   // T = 0, always 1
        truth_table[1] = 16'hffff;  threshold[1] = 3'b100;   // T = 4, Q = LUT or B
        truth_table[2] = 16'h8000;  threshold[2] = 3'b100;   // AND4
        truth_table[3] = 16'hfffe;  threshold[3] = 3'b110;   // OR4, T = 7
        truth_table[4] = 16'h6996;  threshold[4] = 3'b111;   // XOR4, T = 8
        truth_table[5] = 16'hcafe;  threshold[5] = 3'b010;   // T = 3
        truth_table[6] = 16'h4d2b;  threshold[6] = 3'b001;   // T = 1, bits 1 and 2 of every nibble differ
        truth_table[7] = 16'h0f0f;  threshold[7] = 3'b101;   // T = 5
    end

    // ==========================================================================
    // Configuration write
    // ==========================================================================

    // every frame is written while CLK is low, as the block's constraints require
    task write_frame(input integer frame, input [3:0] column);
        begin
            CD = column;
            #2  CSN[frame] = 1'b0;
            #4  CSN[frame] = 1'b1;
            #2  CD = 4'd0;
            #2;
        end
    endtask

    task configure(input integer index);
        integer frame;
        begin
            for (frame = 0; frame < 4; frame = frame + 1)
                write_frame(frame, truth_table[index][4 * frame +: 4]);
            write_frame(4, {1'b0, threshold[index]});
        end
    endtask

    // ==========================================================================
    // Cycles
    // ==========================================================================

    integer index, code, errors, cycles;
    reg     lut, expected;
    reg [3:0] data_sum, threshold_sum;

    initial begin
        errors = 0;
        cycles = 0;
        for (index = 0; index < COUNT; index = index + 1) begin
            configure(index);
            for (code = 0; code < 64; code = code + 1) begin
                I = code[3:0];
                B = code[5:4];
                #5 CLK = 1'b1;
                #5;
                lut           = truth_table[index][I];
                data_sum      = B[0] + 3 * B[1] + 4 * lut;
                threshold_sum = threshold[index][0] + 3 * threshold[index][1] + 4 * threshold[index][2];
                expected      = data_sum >= threshold_sum;
                cycles        = cycles + 1;
                if (Q !== expected || QN !== ~expected) begin
                    errors = errors + 1;
                    if (errors <= 10)
                        $display("le4 error: configuration %0d, I = %b, B = %b: Q = %b QN = %b, expected %b",
                                 index, I, B, Q, QN, expected);
                end
                CLK = 1'b0;
            end
        end
        if (errors == 0)
            $display("le4 function PASS: %0d configurations, %0d cycles", COUNT, cycles);
        else
            $display("le4 function FAIL: %0d of %0d cycles wrong", errors, cycles);
        $finish;
    end

endmodule

`default_nettype wire
