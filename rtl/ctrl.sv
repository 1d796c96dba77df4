// Control logic

module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic [3:0] band,
    input  logic       en,
    output logic       range_q,
    output logic [3:0] band_q,
    output logic       en_q,
    output logic       ready
);

    localparam int SETTLE_CYCLES = 16;

    logic       range_meta;
    logic [3:0] band_meta;
    logic       en_meta;
    logic       changed;
    logic [4:0] settle_count;

    // Two-flop synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_meta <= 1'b0;
            band_meta  <= 4'd0;
            en_meta    <= 1'b0;
            range_q    <= 1'b0;
            band_q     <= 4'd0;
            en_q       <= 1'b0;
        end else begin
            range_meta <= range;
            band_meta  <= band;
            en_meta    <= en;
            range_q    <= range_meta;
            band_q     <= band_meta;
            en_q       <= en_meta;
        end
    end

    // Detect a change one cycle ahead, so the count restarts as the outputs take it
    assign changed = {range_meta, band_meta, en_meta} != {range_q, band_q, en_q};

    // Settling count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settle_count <= 5'd0;
        else if (changed)
            settle_count <= 5'd0;
        else if (settle_count != 5'(SETTLE_CYCLES))
            settle_count <= settle_count + 5'd1;
    end

    assign ready = en_q && settle_count == 5'(SETTLE_CYCLES);

endmodule
