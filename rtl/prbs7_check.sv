// Counts bit errors of a lane's aligned words against the far end's PRBS7 from the start word on.
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,            // start word on the aligned stream
    input  logic [15:0] expected,        // far end's word for this lane, from the word after load
    input  logic        run,
    input  logic [15:0] word,
    input  logic        clear,
    output logic [31:0] errors
);

    import duplex_pkg::*;

    wire [4:0] wrong = ones16(word ^ expected);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= '0;
        else if (clear || load)
            errors <= '0;
        else if (run && errors < 32'hffff_ffe0)
            errors <= errors + 32'(wrong);
        else if (run)
            errors <= 32'hffff_ffff;
    end

endmodule
