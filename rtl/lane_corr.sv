// Counts one lane's received bits over a dwell for the training searches.
module lane_corr (
    input  logic                         clk,
    input  logic                         side_b,
    input  logic [15:0]                  word,       // received word, any bit phase, a clock late
    input  logic [duplex_pkg::WINDOW-1:0] sent,      // our bits around the held word, oldest first
    input  logic [duplex_pkg::LAG_BITS-1:0] lag,
    input  logic                         every_bit,  // count every bit, not only run bits
    input  logic                         clear,
    input  logic                         enable,
    output logic [4:0]                   level,      // ones in the word, for the in-band messages
    output logic signed [13:0]           corr,       // counted bits equal to the sent bit less those that differ
    output logic [12:0]                  runs,
    output logic signed [11:0]           lean_a,     // odd bits, slicer A, ones less half the bits
    output logic signed [11:0]           lean_b,     // even bits, slicer B
    output logic                         saw_one,
    output logic                         saw_zero,
    output logic                         broken      // a bit broke the far end's recurrence
);

    import duplex_pkg::*;

    // A dwell is at most 255 words, which the accumulator widths cover.

    // SENT BITS AT THIS LAG
    // Received bit j meets sent bit 64 + j - lag of the window, with a neighbour on each side.
    // The shift takes its largest step first, so every stage keeps only the bits still needed.
    wire [5:0]        shift = 6'd63 - lag;
    wire [48:0]       by_32 = shift[5] ? sent[80:32] : sent[48:0];
    wire [32:0]       by_16 = shift[4] ? by_32[48:16] : by_32[32:0];
    wire [24:0]       by_8 = shift[3] ? by_16[32:8] : by_16[24:0];
    wire [20:0]       by_4 = shift[2] ? by_8[24:4] : by_8[20:0];
    wire [18:0]       by_2 = shift[1] ? by_4[20:2] : by_4[18:0];
    wire [17:0]       near = shift[0] ? by_2[18:1] : by_2[17:0];
    wire [15:0]       reference = near[16:1];
    wire [15:0]       run_bit = ~(near[15:0] ^ near[16:1]) & ~(near[16:1] ^ near[17:2]);

    // WORD COUNTS
    logic [6:0]         last;
    logic signed [6:0]  corr_word;
    logic [4:0]         runs_word;
    logic signed [3:0]  lean_a_word, lean_b_word;
    logic               one_word, zero_word, broken_word;
    wire  [3:0]         ones_odd = 4'(ones16(word & 16'haaaa));
    wire  [3:0]         ones_even = 4'(ones16(word & 16'h5555));

    // Run bits of PRBS7 also agree exactly at 55 bits from the echo, so the echo probe counts
    // every bit, whose agreement peaks at the echo's lag alone
    wire  [15:0] counted = every_bit ? 16'hffff : run_bit;

    assign level = 5'(ones_odd) + 5'(ones_even);

    always_ff @(posedge clk) begin
        last <= word[15:9];
        corr_word <= $signed({1'b0, ones16(counted & ~(word ^ reference)), 1'b0}) - $signed({2'b00, ones16(counted)});
        runs_word <= ones16(counted);
        lean_a_word <= $signed(ones_odd - 4'd4);
        lean_b_word <= $signed(ones_even - 4'd4);
        one_word <= word != '0;
        zero_word <= word != '1;
        broken_word <= prbs7_breaks(word, last, ~side_b) != '0;
    end

    // ACCUMULATORS
    always_ff @(posedge clk) begin
        if (clear) begin
            corr <= '0;
            runs <= '0;
            lean_a <= '0;
            lean_b <= '0;
            saw_one <= 1'b0;
            saw_zero <= 1'b0;
            broken <= 1'b0;
        end else if (enable) begin
            corr <= corr + 14'(corr_word);
            runs <= runs + 13'(runs_word);
            lean_a <= lean_a + 12'(lean_a_word);
            lean_b <= lean_b + 12'(lean_b_word);
            saw_one <= saw_one | one_word;
            saw_zero <= saw_zero | zero_word;
            broken <= broken | broken_word;
        end
    end

endmodule
