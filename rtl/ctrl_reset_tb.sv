// Control logic reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       range = 1'bx;
    logic [3:0] band = 4'bx;
    logic       en = 1'bx;
    logic       range_q;
    logic [3:0] band_q;
    logic       en_q;
    logic       ready;

    int unknown_outputs = 0;
    int zero_misses = 0;
    int samples = 0;

    ctrl dut (.*);

    // Count every output bit that is X or Z, and every bit that reset leaves set
    task automatic sample(input string what, input bit expect_zero);
        logic [6:0] outputs;
        outputs = {range_q, band_q, en_q, ready};
        samples++;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("UNKNOWN %s at %0t ns: outputs %b", what, $time, outputs);
            end
        if (expect_zero && outputs !== 7'b0) begin
            zero_misses++;
            $display("NOT CLEARED %s at %0t ns: outputs %b", what, $time, outputs);
        end
    endtask

    initial begin
        // assert reset with no clock and unknown inputs
        $display("ctrl_reset_tb: reset without a clock");
        #5 rst_n = 1'b0;
        #5 sample("reset without a clock", 1'b1);

        // clock in reset, inputs still unknown
        $display("ctrl_reset_tb: clock during reset");
        repeat (4) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            sample("clock during reset", 1'b1);
        end

        // release with known inputs and run past the settling count
        $display("ctrl_reset_tb: release");
        {range, band, en} = 6'b0;
        #5 rst_n = 1'b1;
        repeat (40) begin
            #5 clk = 1'b1;
            #10 clk = 1'b0;
            #5 sample("after reset", 1'b1);
        end

        $display("ctrl_reset_tb: %0d samples, %0d outputs not cleared", samples, zero_misses);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", zero_misses);
        $display("ctrl_reset_tb done");
        $finish;
    end

endmodule
