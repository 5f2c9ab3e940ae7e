// Counts one lane's received bits over a dwell for the training searches.
module lane_corr (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         side_b,
    input  logic [15:0]                  raw,        // received word, any bit phase
    input  logic [duplex_pkg::WINDOW-1:0] sent,      // our bits around the held word, oldest first
    input  logic [duplex_pkg::LAG_BITS-1:0] lag,
    input  logic                         active,     // a search is running
    input  logic                         every_bit,  // count every bit, not only run bits
    input  logic                         clear,
    input  logic                         enable,
    output logic [13:0]                  agree,      // counted bits equal to the sent bit
    output logic [13:0]                  runs,
    output logic [12:0]                  ones_a,     // odd bits, slicer A
    output logic [12:0]                  ones_b,     // even bits, slicer B
    output logic [13:0]                  ones,
    output logic [9:0]                   words,
    output logic [13:0]                  breaks
);

    import duplex_pkg::*;

    // INPUT, HELD BETWEEN SEARCHES
    logic [15:0] word;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      word <= '0;
        else if (active) word <= raw;
    end

    // SENT BITS AT THIS LAG
    // Received bit j meets sent bit 64 + j - lag of the window, with a neighbour on each side
    wire [17:0]       near = 18'(sent >> (6'd63 - lag));
    wire [15:0]       reference = near[16:1];
    wire [15:0]       run_bit = ~(near[15:0] ^ near[16:1]) & ~(near[16:1] ^ near[17:2]);

    // WORD COUNTS
    logic [6:0]  last;
    logic [4:0]  agree_word, runs_word, ones_word, breaks_word;
    logic [3:0]  ones_a_word, ones_b_word;

    // Run bits of PRBS7 also agree exactly at 55 bits from the echo, so the echo probe counts
    // every bit, whose agreement peaks at the echo's lag alone
    wire  [15:0] counted = every_bit ? 16'hffff : run_bit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last <= '0;
            agree_word <= '0;
            runs_word <= '0;
            ones_word <= '0;
            ones_a_word <= '0;
            ones_b_word <= '0;
            breaks_word <= '0;
        end else if (active) begin
            last <= word[15:9];
            agree_word <= ones16(counted & ~(word ^ reference));
            runs_word <= ones16(counted);
            ones_word <= ones16(word);
            ones_a_word <= 4'(ones16(word & 16'haaaa));
            ones_b_word <= 4'(ones16(word & 16'h5555));
            breaks_word <= ones16(prbs7_breaks(word, last, ~side_b));
        end
    end

    // ACCUMULATORS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            agree <= '0;
            runs <= '0;
            ones_a <= '0;
            ones_b <= '0;
            ones <= '0;
            words <= '0;
            breaks <= '0;
        end else if (clear) begin
            agree <= '0;
            runs <= '0;
            ones_a <= '0;
            ones_b <= '0;
            ones <= '0;
            words <= '0;
            breaks <= '0;
        end else if (enable) begin
            agree <= agree + 14'(agree_word);
            runs <= runs + 14'(runs_word);
            ones_a <= ones_a + 13'(ones_a_word);
            ones_b <= ones_b + 13'(ones_b_word);
            ones <= ones + 14'(ones_word);
            words <= words + 1'b1;
            breaks <= breaks + 14'(breaks_word);
        end
    end

endmodule
