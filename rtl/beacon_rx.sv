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

    function automatic logic [5:0] ones_lanes(input logic [LANES-1:0] value);
        logic [5:0] total;
        total = '0;
        for (int i = 0; i < LANES; i++) total = total + 6'(value[i]);
        return total;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_levels <= '0;
            majority <= 1'b0;
            edges <= 1'b0;
        end else begin
            last_levels <= levels;
            majority <= ones_lanes(levels) > 6'(LANES / 2);
            edges <= ones_lanes(levels ^ last_levels) > 6'(LANES / 2);
        end
    end

    // FRAME MATCH AT SYMBOL CENTRES
    logic [LENGTH-1:0]  history;                 // newest word in bit 0
    logic [SYMBOLS-1:0] symbols;
    logic [BITS-1:0]    data;
    logic               sync_ok, code_ok;
    logic [$clog2(LENGTH+1)-1:0] hold;

    always_comb begin
        for (int i = 0; i < SYMBOLS; i++) symbols[i] = history[(SYMBOLS-1-i)*SYMBOL + SYMBOL/2];
        sync_ok = 1'b1;
        for (int i = 0; i < 8; i++) sync_ok = sync_ok & (symbols[i] == SYNC[7-i]);
        code_ok = 1'b1;
        for (int i = 0; i < BITS; i++) begin
            data[i] = symbols[8+2*i];
            code_ok = code_ok & (symbols[8+2*i] != symbols[9+2*i]);
        end
    end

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
