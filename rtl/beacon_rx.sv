// Decodes the other die's slow in-band message by a majority over lanes.
module beacon_rx #(
    parameter int LANES = 17,
    parameter int SYMBOL = 4
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [LANES*16-1:0] raw,
    output logic                valid,          // one pulse a frame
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
    logic [LANES-1:0] levels, last_levels;
    logic             majority;

    for (genvar lane = 0; lane < LANES; lane++) begin : g_level
        assign levels[lane] = duplex_pkg::ones16(raw[lane*16 +: 16]) >= 5'd9;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_levels <= '0;
            majority <= 1'b0;
            edges <= 1'b0;
        end else begin
            last_levels <= levels;
            majority <= $countones(levels) > LANES / 2;
            edges <= $countones(levels ^ last_levels) > LANES / 2;
        end
    end

    // FRAME MATCH AT SYMBOL CENTRES
    logic [LENGTH-1:0]  history;                 // newest word in bit 0
    logic [SYMBOLS-1:0] symbols;
    logic [BITS-1:0]    data;
    logic [BITS-1:0]    halves;
    logic [7:0]         sync;
    logic [$clog2(LENGTH+1)-1:0] hold;

    for (genvar i = 0; i < SYMBOLS; i++) begin : g_symbol
        assign symbols[i] = history[(SYMBOLS-1-i)*SYMBOL + SYMBOL/2];
    end

    for (genvar i = 0; i < 8; i++) begin : g_sync
        assign sync[7-i] = symbols[i];
    end

    for (genvar i = 0; i < BITS; i++) begin : g_data
        assign data[i] = symbols[8+2*i];
        assign halves[i] = symbols[8+2*i] ^ symbols[9+2*i];
    end

    wire sync_ok = sync == SYNC;
    wire code_ok = &halves;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            hold <= '0;
            valid <= 1'b0;
            kind <= '0;
            count <= '0;
            map <= '0;
        end else begin
            history <= {history[LENGTH-2:0], majority};
            valid <= 1'b0;
            if (hold != '0) begin
                hold <= hold - 1'b1;
            end else if (sync_ok && code_ok) begin
                valid <= 1'b1;
                hold <= ($clog2(LENGTH+1))'(LENGTH / 2);
                {map, count, kind} <= data;
            end
        end
    end

endmodule
