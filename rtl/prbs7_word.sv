// Sixteen PRBS7 bits from a seven-bit state, on either side's polynomial.
module prbs7_word (
    input  logic [6:0]  state,           // last seven bits, newest in bit 0
    input  logic        side_b,
    output logic [15:0] word,
    output logic [6:0]  next
);

    // Oldest bit first: stream[0..6] is the state, stream[7+n] is bit n of the word
    logic [22:0] stream;

    for (genvar i = 0; i < 7; i++) begin : g_state
        assign stream[i] = state[6-i];
        assign next[i] = stream[22-i];
    end

    for (genvar n = 0; n < 16; n++) begin : g_bit
        assign stream[7+n] = stream[n] ^ (side_b ? stream[n+6] : stream[n+1]);
    end

    assign word = stream[22:7];

endmodule
