// Control logic testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int SETTLE_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range = 1'b0;
    logic [3:0] band = 4'd0;
    logic       en = 1'b0;
    logic       range_q;
    logic [3:0] band_q;
    logic       en_q;
    logic       ready;

    int failures = 0;
    int checks = 0;

    ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Stop a hung run after a fixed number of cycles
    initial begin
        repeat (5000) @(posedge clk);
        $display("error: watchdog stopped the run");
        $finish;
    end

    task automatic check(input string what, input logic [6:0] expected);
        checks++;
        if ({range_q, band_q, en_q, ready} !== expected) begin
            failures++;
            $display("FAIL %s at %0t ns: range_q %b band_q %b en_q %b ready %b, expected %b %b %b %b",
                     what, $time, range_q, band_q, en_q, ready,
                     expected[6], expected[5:2], expected[1], expected[0]);
        end
    endtask

    // Drive new inputs between edges, then follow outputs and ready edge by edge
    task automatic apply(input string what, input logic new_range, input logic [3:0] new_band,
                         input logic new_en);
        logic [5:0] old_inputs;
        logic [5:0] new_inputs;

        @(negedge clk);
        old_inputs = {range_q, band_q, en_q};
        new_inputs = {new_range, new_band, new_en};
        {range, band, en} = new_inputs;

        // outputs hold for one edge and follow on the second
        @(negedge clk);
        check({what, ", first synchroniser stage"}, {old_inputs, ready});
        @(negedge clk);
        check({what, ", synchroniser output"}, {new_inputs, 1'b0});

        // ready stays low for the settling count, then follows en
        for (int cycle = 1; cycle < SETTLE_CYCLES; cycle++) begin
            @(negedge clk);
            check($sformatf("%s, settling cycle %0d", what, cycle), {new_inputs, 1'b0});
        end
        @(negedge clk);
        check({what, ", settled"}, {new_inputs, new_en});
        @(negedge clk);
        check({what, ", still settled"}, {new_inputs, new_en});
    endtask

    initial begin
        $display("ctrl_tb: reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check("after reset", 7'b0);

        // enable
        $display("ctrl_tb: en");
        apply("en rises", 1'b0, 4'd0, 1'b1);

        // every input bit in turn, with en high
        $display("ctrl_tb: range and band bits");
        apply("range rises", 1'b1, 4'd0, 1'b1);
        apply("range falls", 1'b0, 4'd0, 1'b1);
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            apply($sformatf("band[%0d] rises", bit_index), 1'b0, 4'(1 << bit_index), 1'b1);
            apply($sformatf("band[%0d] falls", bit_index), 1'b0, 4'd0, 1'b1);
        end
        apply("range and band change together", 1'b1, 4'b1010, 1'b1);

        // ready low while en is low, also across changes
        $display("ctrl_tb: en low");
        apply("en falls", 1'b1, 4'b1010, 1'b0);
        apply("range falls with en low", 1'b0, 4'b1010, 1'b0);
        apply("band changes with en low", 1'b0, 4'b0101, 1'b0);
        repeat (40) begin
            @(negedge clk);
            check("en held low", {1'b0, 4'b0101, 1'b0, 1'b0});
        end
        apply("en rises again", 1'b0, 4'b0101, 1'b1);

        // a second change during settling restarts the count
        $display("ctrl_tb: restart of the settling count");
        @(negedge clk);
        band = 4'b0110;
        repeat (10) @(negedge clk);
        check("first change settling", {1'b0, 4'b0110, 1'b1, 1'b0});
        apply("second change during settling", 1'b1, 4'b0110, 1'b1);

        $display("ctrl_tb: reset during operation");
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("asynchronous reset", 7'b0);
        {range, band, en} = 6'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check("after second reset", 7'b0);

        $display("ctrl_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("ctrl_tb done");
        $finish;
    end

endmodule
