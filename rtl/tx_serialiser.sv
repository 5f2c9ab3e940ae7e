// 16:8 stage on the 2 GHz clock, low byte of each word first, with the driver's idle.
module tx_serialiser #(
    parameter int LANES = 17
) (
    input  logic                clk_ser,
    input  logic                rst_n,
    input  logic                word_toggle,    // flips with every new word (clk_word)
    input  logic [LANES*16-1:0] words,          // clk_word
    input  logic [LANES-1:0]    idle,           // clk_word, with the words
    output logic [LANES*8-1:0]  tx_d,
    output logic [LANES-1:0]    tx_idle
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

    // BYTES
    logic [LANES*8-1:0] low, high;

    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        assign low[lane*8 +: 8] = words[lane*16 +: 8];
        assign high[lane*8 +: 8] = words[lane*16+8 +: 8];
    end

    always_ff @(posedge clk_ser) tx_d <= fresh ? low : high;

    // DRIVER IDLE
    // A byte reaches the pad about 590 ps after it leaves here, while idle acts on the driver
    // at once. The driver is therefore kept on from the serial cycle that launches a byte
    // until two cycles after it, which covers the byte at the pad over the corners' spread of
    // that delay, so the first and last bits of a frame leave whole.
    logic [LANES-1:0] byte_idle, byte_idle_before;
    wire  [LANES-1:0] next_idle = fresh ? idle : byte_idle;

    always_ff @(posedge clk_ser or negedge rst_n) begin
        if (!rst_n) begin
            byte_idle <= '1;
            byte_idle_before <= '1;
            tx_idle <= '1;
        end else begin
            byte_idle <= next_idle;
            byte_idle_before <= byte_idle;
            tx_idle <= next_idle & byte_idle & byte_idle_before;
        end
    end

endmodule
