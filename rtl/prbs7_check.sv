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

    logic [6:0] state;
    wire [22:0] next = prbs7_step16(state, far_b);
    wire [4:0]  wrong = ones16(word ^ next[15:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= '0;
            errors <= '0;
        end else begin
            if (load)     state <= seed;
            else if (run) state <= next[22:16];
            if (clear || load)
                errors <= '0;
            else if (run && errors < 32'hffff_ffe0)
                errors <= errors + 32'(wrong);
            else if (run)
                errors <= 32'hffff_ffff;
        end
    end

endmodule
