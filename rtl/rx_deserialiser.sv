// 8:16 capture on the received 2 GHz clock, byte pairs in arrival order.
module rx_deserialiser #(
    parameter int LANES = 17
) (
    input  logic                rx_clk,
    input  logic                rst_n,          // synchronous to rx_clk
    input  logic [LANES*8-1:0]  rx_d,
    output logic [LANES*16-1:0] words,
    output logic                valid           // words complete on this cycle
);

    logic                phase;
    logic [LANES*8-1:0]  first;

    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 1'b0;
            first <= '0;
        end else begin
            phase <= ~phase;
            if (!phase) first <= rx_d;
        end
    end

    // Any pairing will do: the word boundary is found later by bit slip
    for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
        assign words[lane*16 +: 16] = {rx_d[lane*8 +: 8], first[lane*8 +: 8]};
    end
    assign valid = phase;

endmodule
