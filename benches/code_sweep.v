// ============================================================================
// code_sweep.v    Code counter and decoder for the d_cosim static bench
// ============================================================================

`timescale 1ns / 1ps

// Ports are scalars or vectors ending at bit 0 only. The Verilator shim of
// d_cosim hands each vector out from its top bit down, and reads a vector
// whose low index is not 0 from the wrong bits.
module code_sweep (
    input  wire       clk,
    output reg  [5:0] code,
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

    initial code = 6'd0;

    // Stops at full scale
    always @(posedge clk)
        if (code != 6'd63)
            code <= code + 6'd1;

    thermometer_decoder decoder (
        .code (code),
        .t1   (t1), .t2 (t2), .t3 (t3), .t4 (t4), .t5 (t5), .t6 (t6), .t7 (t7),
        .b2   (b2), .b1 (b1), .b0 (b0)
    );

endmodule
