// 8:16 capture on the received 2 GHz clock, with the halved clock that takes the words away.
module rx_deserialiser #(
    parameter int LANES = 17
) (
    input  logic                rx_clk,
    input  logic                rst_n,          // synchronous to rx_clk
    input  logic [LANES*8-1:0]  rx_d,
    output logic [LANES*16-1:0] words,          // changes on the falling edge of rx_half
    output logic                rx_half         // rx_clk divided by 2
);

    logic [LANES*8-1:0] first;
    logic [LANES*16-1:0] pair;
    logic               half;

    // Any pairing will do: the word boundary is found later by bit slip
    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        assign pair[lane*16 +: 16] = {rx_d[lane*8 +: 8], first[lane*8 +: 8]};
    end

    // The halved clock rises one 2 GHz cycle after the words change, so the words are
    // captured half a word period after they settle.
    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) half <= 1'b0;
        else        half <= ~half;
    end

    always_ff @(posedge rx_clk) begin
        if (!half) first <= rx_d;
        else       words <= pair;
    end

    // The flow declares the halved clock on this cell's output
    clock_buffer u_half_buffer (.clk_in(half), .clk_out(rx_half));

endmodule
