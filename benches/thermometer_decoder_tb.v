// ============================================================================
// thermometer_decoder_tb.v    Prints the decoder's lines at all 64 codes
// ============================================================================

`timescale 1ns / 1ps

module thermometer_decoder_tb;

    reg  [5:0] code;
    wire       t1, t2, t3, t4, t5, t6, t7, b2, b1, b0;
    integer    value;

    thermometer_decoder dut (
        .code (code),
        .t1   (t1), .t2 (t2), .t3 (t3), .t4 (t4), .t5 (t5), .t6 (t6), .t7 (t7),
        .b2   (b2), .b1 (b1), .b0 (b0)
    );

    initial begin
        for (value = 0; value < 64; value = value + 1) begin
            code = value;
            #1;
            $display("code %0d t1 %b t2 %b t3 %b t4 %b t5 %b t6 %b t7 %b b2 %b b1 %b b0 %b",
                     code, t1, t2, t3, t4, t5, t6, t7, b2, b1, b0);
        end
        $display("end %0d", value);
        $finish;
    end

endmodule
