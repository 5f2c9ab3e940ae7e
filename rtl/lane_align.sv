// Bit slip to the marker, start word detection and word delay for one lane.
module lane_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,          // alignment running
    input  logic [15:0] raw,             // received word, any bit phase
    input  logic        settle,          // every lane seen its start word on this cycle
    output logic        locked,
    output logic        started,
    output logic        start_now,       // start word on this cycle
    output logic [2:0]  age,             // words since the start word, 4 and over saturate
    output logic [3:0]  slip,
    output logic [1:0]  delay,
    output logic [15:0] last,            // raw word of the clock before
    output logic [15:0] word             // slipped and delayed
);

    import duplex_pkg::*;

    logic [15:0] slipped, delayed [3];
    logic        hits, wait_slip;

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

    assign start_now = enable && locked && !started && slipped == START;

    // SLIP UNTIL TWO MARKERS IN A ROW
    // A new slip shows in the slipped word one cycle late, so the next compare is skipped
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slip <= '0;
            hits <= 1'b0;
            wait_slip <= 1'b0;
            locked <= 1'b0;
            started <= 1'b0;
            age <= '0;
            delay <= '0;
        end else if (!enable) begin
            hits <= 1'b0;
            wait_slip <= 1'b0;
            locked <= 1'b0;
            started <= 1'b0;
            age <= '0;
        end else begin
            wait_slip <= 1'b0;
            if (started) begin
                if (age != 3'd4) age <= age + 1'b1;
            end else if (start_now) begin
                started <= 1'b1;
                age <= 3'd1;
            end else if (wait_slip) begin
                hits <= 1'b0;
            end else if (slipped == MARKER) begin
                hits <= 1'b1;
                if (hits) locked <= 1'b1;
            end else begin
                hits <= 1'b0;
                locked <= 1'b0;
                if (!locked) begin
                    slip <= slip + 1'b1;
                    wait_slip <= 1'b1;
                end
            end
            if (settle) delay <= start_now ? 2'd0 : age[1:0];
        end
    end

    assign word = delay == 2'd0 ? slipped : delayed[delay - 1'b1];

endmodule
