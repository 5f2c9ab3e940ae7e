// 16:8 stage on the 2 GHz clock, low byte of each word first.
module tx_serialiser #(
    parameter int LANES = 17
) (
    input  logic               clk_ser,
    input  logic               rst_n,
    input  logic               word_toggle,    // flips with every new word (clk_word)
    input  logic [LANES*16-1:0] words,         // clk_word
    output logic [LANES*8-1:0] tx_d
);

    // The word clock's edges are serial edges, so both flops here see the word registers'
    // old values on a shared edge. The new word is first seen on the serial edge halfway
    // through the word, which sends the low byte, and the next edge sends the high byte.
    logic toggle_seen;
    wire  fresh = word_toggle ^ toggle_seen;

    always_ff @(posedge clk_ser or negedge rst_n) begin
        if (!rst_n) toggle_seen <= 1'b0;
        else        toggle_seen <= word_toggle;
    end

    logic [LANES*8-1:0] low, high;

    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        assign low[lane*8 +: 8] = words[lane*16 +: 8];
        assign high[lane*8 +: 8] = words[lane*16+8 +: 8];
    end

    always_ff @(posedge clk_ser or negedge rst_n) begin
        if (!rst_n) tx_d <= '0;
        else        tx_d <= fresh ? low : high;
    end

endmodule
