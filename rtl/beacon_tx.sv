// Sends a slow in-band message as a sync pattern and Manchester-coded bits.
module beacon_tx #(
    parameter int LANES = 17,
    parameter int SYMBOL = 4                  // words a symbol
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             send,
    input  logic [1:0]       kind,
    input  logic [2:0]       count,
    input  logic [LANES-1:0] map,
    output logic             level,
    output logic             frame_end         // last word of a frame
);

    localparam int BITS = 5 + LANES;
    localparam int SYMBOLS = 8 + 2 * BITS;
    localparam logic [7:0] SYNC = 8'b1110_0010;   // runs of three never occur in Manchester data

    logic [$clog2(SYMBOL+1)-1:0]  word_index;
    logic [$clog2(SYMBOLS+1)-1:0] symbol_index;
    logic [SYMBOLS-1:0]           frame;

    // Symbol 0 leaves first
    wire [BITS-1:0]    data = {map, count, kind};
    logic [SYMBOLS-1:0] encoded;

    for (genvar i = 0; i < 8; i++) begin : g_sync
        assign encoded[i] = SYNC[7-i];
    end

    for (genvar i = 0; i < BITS; i++) begin : g_data
        assign encoded[8+2*i] = data[i];
        assign encoded[9+2*i] = ~data[i];
    end

    wire last_word = word_index == ($bits(word_index))'(SYMBOL - 1);
    wire last_symbol = symbol_index == ($bits(symbol_index))'(SYMBOLS - 1);

    // The first frame is taken from the inputs on the first cycle of send, whose first word
    // repeats the sync's leading symbol
    logic active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            word_index <= '0;
            symbol_index <= '0;
            frame <= '0;
        end else if (!send || !active) begin
            active <= send;
            word_index <= '0;
            symbol_index <= '0;
            frame <= encoded;
        end else if (last_word) begin
            word_index <= '0;
            if (last_symbol) begin
                symbol_index <= '0;
                frame <= encoded;
            end else begin
                symbol_index <= symbol_index + 1'b1;
            end
        end else begin
            word_index <= word_index + 1'b1;
        end
    end

    assign level = frame[symbol_index];
    assign frame_end = send && active && last_word && last_symbol;

endmodule
