// Bit slip to the marker, start word detection and word delay for one lane.
module lane_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,          // alignment running
    input  logic [15:0] raw,             // received word, any bit phase
    input  logic        settle,          // every lane seen its start word on this cycle
    output logic        locked,
    output logic        started,
    output logic        start_now,       // last start word on this cycle
    output logic [2:0]  age,             // words since the last start word, 4 and over saturate
    output logic [3:0]  slip,
    output logic [1:0]  delay,
    output logic [15:0] last,            // raw word of the clock before
    output logic [15:0] word             // slipped and delayed
);

    import duplex_pkg::*;

    logic [15:0]            slipped, delayed [3];
    logic [1:0]             score;       // markers less other words at this slip, saturating
    logic [START_COUNT-1:0] due;         // bit k: last start word in slipped k cycles on

    // Slip into the pair of words, largest step first
    wire [22:0] by_8 = slip[3] ? {raw[14:0], last[15:8]} : {raw[6:0], last};
    wire [18:0] by_4 = slip[2] ? by_8[22:4] : by_8[18:0];
    wire [16:0] by_2 = slip[1] ? by_4[18:2] : by_4[16:0];
    wire [15:0] by_1 = slip[0] ? by_2[16:1] : by_2[15:0];

    always_ff @(posedge clk) begin
        last <= raw;
        slipped <= by_1;
        delayed[0] <= slipped;
        delayed[1] <= delayed[0];
        delayed[2] <= delayed[1];
    end

    // START WORDS
    // Words are compared before the slipped register, so a new slip is judged on the next word.
    // Each start word has its place in the sequence, so any one of them sets the cycle of the
    // last, and a lane that misses some still starts on the exact word.
    wire                   hunting = enable && locked && !started;
    wire                   marker = by_1 == MARKER;
    logic [START_COUNT-1:0] hit;

    for (genvar k = 0; k < START_COUNT; k++) begin : g_start
        assign hit[k] = hunting && by_1 == START_WORDS[16*(START_COUNT-1-k) +: 16];
    end

    always_ff @(posedge clk) begin
        if (!hunting) due <= '0;
        else          due <= hit | {1'b0, due[START_COUNT-1:1]};
    end

    assign start_now = enable && !started && due[0];

    // SLIP UNTIL MARKERS OUTNUMBER OTHER WORDS
    // A slip is left only when a word other than the marker arrives with no markers in hand,
    // so a few wrong bits cost no lock. The slip holds from the first start word seen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slip <= '0;
            score <= '0;
            locked <= 1'b0;
            started <= 1'b0;
            age <= '0;
            delay <= '0;
        end else if (!enable) begin
            score <= '0;
            locked <= 1'b0;
            started <= 1'b0;
            age <= '0;
        end else begin
            if (started) begin
                if (age != 3'd4) age <= age + 1'b1;
            end else if (start_now) begin
                started <= 1'b1;
                age <= 3'd1;
            end else if (hit == '0 && due == '0) begin
                if (marker) begin
                    if (score != 2'd3) score <= score + 1'b1;
                    if (score != '0) locked <= 1'b1;
                end else if (score != '0) begin
                    score <= score - 1'b1;
                end else begin
                    locked <= 1'b0;
                    slip <= slip + 1'b1;
                end
            end
            if (settle) delay <= start_now ? 2'd0 : age[1:0];
        end
    end

    assign word = delay == 2'd0 ? slipped : delayed[delay - 1'b1];

endmodule
