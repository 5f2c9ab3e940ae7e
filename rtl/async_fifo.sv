// Gray-coded FIFO from the received clock into the word clock, primed before it is read.
module async_fifo #(
    parameter int WIDTH = 16,
    parameter int DEPTH = 8,                 // power of two
    parameter int PRIME = 2                  // entries seen before the first read
) (
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write_en,
    input  logic [WIDTH-1:0] write_data,
    input  logic             read_clk,
    input  logic             read_rst_n,
    output logic [WIDTH-1:0] read_data,
    output logic             read_valid
);

    localparam int ABITS = $clog2(DEPTH);

    function automatic logic [ABITS:0] to_gray(input logic [ABITS:0] value);
        return value ^ (value >> 1);
    endfunction

    logic [WIDTH-1:0] memory [DEPTH];

    // WRITE SIDE
    logic [ABITS:0] write_ptr, write_gray;

    always_ff @(posedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_ptr <= '0;
            write_gray <= '0;
        end else if (write_en) begin
            write_ptr <= write_ptr + 1'b1;
            write_gray <= to_gray(write_ptr + 1'b1);
        end
    end

    // Entries are read only after their pointer has crossed, so they need no reset
    always_ff @(posedge write_clk) begin
        if (write_en) memory[write_ptr[ABITS-1:0]] <= write_data;
    end

    // READ SIDE
    logic [ABITS:0] gray_meta, gray_sync, read_ptr;
    logic           primed;

    logic [ABITS:0] write_seen;

    for (genvar i = 0; i <= ABITS; i++) begin : g_binary
        assign write_seen[i] = ^gray_sync[ABITS:i];
    end

    wire [ABITS:0] level = write_seen - read_ptr;
    wire           take = primed ? (level != 0) : (level >= (ABITS+1)'(PRIME));

    always_ff @(posedge read_clk or negedge read_rst_n) begin
        if (!read_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            read_ptr <= '0;
            primed <= 1'b0;
            read_valid <= 1'b0;
        end else begin
            gray_meta <= write_gray;
            gray_sync <= gray_meta;
            read_valid <= take;
            if (take) begin
                primed <= 1'b1;
                read_ptr <= read_ptr + 1'b1;
            end
        end
    end

    always_ff @(posedge read_clk) begin
        if (take) read_data <= memory[read_ptr[ABITS-1:0]];
    end

endmodule
