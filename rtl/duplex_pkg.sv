// Constants and PRBS7 arithmetic shared by the PHY's modules.
package duplex_pkg;

    localparam logic [15:0] MARKER = 16'h06b7;   // its 16 rotations differ in 8 bits or more
    localparam logic [15:0] START = 16'hfa84;    // 6 bits or more from every marker rotation

    localparam int LAG_BITS = 6;
    localparam int WINDOW = 81;                  // sent bits behind 64 lags, 16 bits and neighbours

    typedef enum logic [4:0] {
        OP_NONE,
        OP_OFS_ZERO,
        OP_OFS_DECIDE,
        OP_PROBE_START,
        OP_PROBE_LAG,
        OP_BAL_ZERO,
        OP_BAL_DECIDE,
        OP_SIG_UP,
        OP_SIG_LAG,
        OP_SIG_DSK_SET,
        OP_SIG_DSK_EVAL,
        OP_SIG_DOWN,
        OP_SIG_LOW_EVAL,
        OP_SIG_DONE,
        OP_DSK_START,
        OP_DSK_EVAL,
        OP_DSK_DONE,
        OP_CLEAR
    } op_t;

    typedef enum logic [1:0] {
        LAG_SWEEP,
        LAG_ECHO,
        LAG_SIGNATURE
    } lag_select_t;

    // Trim ids of the failure word
    localparam logic [2:0] TRIM_ZQ_UP = 3'd0;
    localparam logic [2:0] TRIM_ZQ_DN = 3'd1;
    localparam logic [2:0] TRIM_OFS_A = 3'd2;
    localparam logic [2:0] TRIM_OFS_B = 3'd3;
    localparam logic [2:0] TRIM_BAL = 3'd4;
    localparam logic [2:0] TRIM_DSK = 3'd5;

    // Failure causes
    localparam logic [3:0] CAUSE_RANGE = 4'd1;
    localparam logic [3:0] CAUSE_TIMEOUT = 4'd2;
    localparam logic [3:0] CAUSE_FAULTS = 4'd3;
    localparam logic [3:0] CAUSE_MAPS = 4'd4;
    localparam logic [3:0] CAUSE_SKEW = 4'd5;

    // Offset codes are sign and magnitude, bit 6 moving the threshold up
    function automatic logic signed [7:0] ofs_value(input logic [6:0] code);
        return code[6] ? $signed({2'b00, code[5:0]}) : -$signed({2'b00, code[5:0]});
    endfunction

    function automatic logic [6:0] ofs_code(input logic signed [7:0] value);
        logic signed [7:0] v;
        v = value > 63 ? 8'sd63 : (value < -63 ? -8'sd63 : value);
        return v > 0 ? {1'b1, v[5:0]} : {1'b0, 6'(-v)};
    endfunction

    // Sixteen steps of PRBS7, bit 0 first. The state holds the last seven bits, newest in
    // bit 0. Side A runs x^7+x^6+1 and side B x^7+x+1.
    function automatic logic [22:0] prbs7_step16(input logic [6:0] state, input logic side_b);
        logic [6:0]  s;
        logic [15:0] word;
        logic        bit_next;
        s = state;
        for (int i = 0; i < 16; i++) begin
            bit_next = side_b ? (s[6] ^ s[0]) : (s[6] ^ s[5]);
            word[i] = bit_next;
            s = {s[5:0], bit_next};
        end
        return {s, word};
    endfunction

    // State after count bits from all ones, so a lane's stream starts at that index
    function automatic logic [6:0] prbs7_seed(input int count, input logic side_b);
        logic [6:0] s;
        s = 7'h7f;
        for (int i = 0; i < count; i++) s = {s[5:0], side_b ? (s[6] ^ s[0]) : (s[6] ^ s[5])};
        return s;
    endfunction

    // Bits of a received word that break the far end's recurrence, given the word before it
    function automatic logic [15:0] prbs7_breaks(input logic [15:0] word, input logic [15:0] last,
                                                 input logic far_b);
        logic [31:0] stream;
        logic [15:0] breaks;
        stream = {word, last};
        for (int i = 0; i < 16; i++)
            breaks[i] = stream[16+i] ^ stream[9+i] ^ (far_b ? stream[15+i] : stream[10+i]);
        return breaks;
    endfunction

    function automatic logic [4:0] ones16(input logic [15:0] value);
        logic [4:0] count;
        count = '0;
        for (int i = 0; i < 16; i++) count = count + 5'(value[i]);
        return count;
    endfunction

endpackage
