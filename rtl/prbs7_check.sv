// PRBS7 checker that starts from a seed on the word after the start word and counts bit errors.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        far_b,           // far end runs x^7+x+1
    input  logic        load,            // start word on the aligned stream
    input  logic [6:0]  seed,
    input  logic        run,
    input  logic [15:0] word,
    input  logic        clear,
    output logic [31:0] errors
);

    import duplex_pkg::*;

    logic [6:0]  state, after;
    logic [15:0] expected;
    wire  [4:0]  wrong = ones16(word ^ expected);

    prbs7_word u_prbs (.state(state), .side_b(far_b), .word(expected), .next(after));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            errors <= '0;
        end else begin
            if (load)     state <= seed;
            else if (run) state <= after;
            if (clear || load)
                errors <= '0;
            else if (run && errors < 32'hffff_ffe0)
                errors <= errors + 32'(wrong);
            else if (run)
                errors <= 32'hffff_ffff;
        end
    end

endmodule
