// ============================================================================
// thermometer_decoder.v    Tuning code to dac6 thermometer and binary lines
// ============================================================================

`timescale 1ns / 1ps

module thermometer_decoder (
    input  wire [5:0] code,
    output wire       t1,
    output wire       t2,
    output wire       t3,
    output wire       t4,
    output wire       t5,
    output wire       t6,
    output wire       t7,
    output wire       b2,
    output wire       b1,
    output wire       b0
);

    wire [2:0] major = code[5:3];

    // Unary segments
    assign t1 = major >= 3'd1;
    assign t2 = major >= 3'd2;
    assign t3 = major >= 3'd3;
    assign t4 = major >= 3'd4;
    assign t5 = major >= 3'd5;
    assign t6 = major >= 3'd6;
    assign t7 = major >= 3'd7;

    // Binary segments
    assign b2 = code[2];
    assign b1 = code[1];
    assign b0 = code[0];

endmodule
