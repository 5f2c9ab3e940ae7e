// Decodes the other die's slow in-band message by a majority over lanes.
module beacon_rx #(
    parameter int LANES = 17,
    parameter int SYMBOL = 4
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [LANES*5-1:0]  levels,         // ones in each lane's received word
    output logic                valid,          // one pulse a frame, held off for a symbol
    output logic [1:0]          kind,
    output logic [2:0]          count,
    output logic [LANES-1:0]    map,
    output logic                edges           // most lanes changed level on this word
);

    localparam int BITS = 5 + LANES;
    localparam int SYMBOLS = 8 + 2 * BITS;
    localparam int LENGTH = SYMBOLS * SYMBOL;
    localparam logic [7:0] SYNC = 8'b1110_0010;

    // LANE LEVELS AND MAJORITY
    // A word counts as a level only when nearly all its bits agree. Sixteen bits of PRBS7 hold
    // 3 to 11 ones, so the training streams, whose words repeat with a one-bit shift every
    // eight words, can never imitate a message.
    logic [LANES-1:0] high, low, last_high;
    logic             all_high, all_low;

    for (genvar lane = 0; lane < LANES; lane++) begin : g_level
        assign high[lane] = levels[lane*5 +: 5] >= 5'd13;
        assign low[lane] = levels[lane*5 +: 5] <= 5'd2;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_high <= '0;
            all_high <= 1'b0;
            all_low <= 1'b0;
            edges <= 1'b0;
        end else begin
            last_high <= high;
            all_high <= $countones(high) > LANES / 2;
            all_low <= $countones(low) > LANES / 2;
            edges <= $countones(high ^ last_high) > LANES / 2;
        end
    end

    // FRAME MATCH AT SYMBOL CENTRES
    logic [LENGTH-1:0]  history_high, history_low;   // newest word in bit 0
    logic [SYMBOLS-1:0] ones, zeros, expected, known;
    logic [BITS-1:0]    data;
    logic [$clog2(LENGTH+1)-1:0] hold;

    for (genvar i = 0; i < SYMBOLS; i++) begin : g_symbol
        assign ones[i] = history_high[(SYMBOLS-1-i)*SYMBOL + SYMBOL/2];
        assign zeros[i] = history_low[(SYMBOLS-1-i)*SYMBOL + SYMBOL/2];
    end

    // Every symbol must read as a clear level, the sync as sent and each data bit as itself
    // followed by its complement
    for (genvar i = 0; i < 8; i++) begin : g_sync
        assign expected[i] = SYNC[7-i];
    end

    for (genvar i = 0; i < BITS; i++) begin : g_data
        assign data[i] = ones[8+2*i];
        assign expected[8+2*i] = ones[8+2*i];
        assign expected[9+2*i] = ~ones[8+2*i];
    end

    assign known = (ones & expected) | (zeros & ~expected);

    // No reset on the history: its power-up contents would have to spell a whole frame
    always_ff @(posedge clk) begin
        history_high <= {history_high[LENGTH-2:0], all_high};
        history_low <= {history_low[LENGTH-2:0], all_low};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold <= '0;
            valid <= 1'b0;
            kind <= '0;
            count <= '0;
            map <= '0;
        end else begin
            valid <= 1'b0;
            // A frame matches at up to SYMBOL - 1 shifts in a row. The hold is kept that short
            // because a die can hear its own message through the residual echo while the far
            // end is quiet, and a longer hold could hide the far end's reply.
            if (hold != '0) begin
                hold <= hold - 1'b1;
            end else if (&known) begin
                valid <= 1'b1;
                hold <= ($clog2(LENGTH+1))'(SYMBOL);
                {map, count, kind} <= data;
            end
        end
    end

endmodule
