// Constants and PRBS7 arithmetic shared by the PHY's modules.
package duplex_pkg;

    localparam logic [15:0] MARKER = 16'h06b7;   // its 16 rotations differ in 8 bits or more

    // Start words in the order sent, the first in the low 16 bits. Each lies 6 bits or more
    // from every marker rotation and 10 or more from the other two.
    localparam int START_COUNT = 3;
    localparam logic [16*START_COUNT-1:0] START_WORDS = 48'hfa84_1376_08cb;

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
        OP_SIG_FINE_SET,
        OP_SIG_FINE_EVAL,
        OP_SIG_FINE_DONE,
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

    // What the lanes send
    localparam logic [1:0] TX_QUIET = 2'd0;
    localparam logic [1:0] TX_BEACON = 2'd1;
    localparam logic [1:0] TX_TRAIN = 2'd2;
    localparam logic [1:0] TX_DATA = 2'd3;
    localparam logic [1:0] DATA_MARKER = 2'd0;
    localparam logic [1:0] DATA_START = 2'd1;
    localparam logic [1:0] DATA_PRBS = 2'd2;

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
    localparam logic [3:0] CAUSE_FAR_END = 4'd6;

    // Offset codes are sign and magnitude, bit 6 moving the threshold up
    function automatic logic signed [7:0] ofs_value(input logic [6:0] code);
        return code[6] ? $signed({2'b00, code[5:0]}) : -$signed({2'b00, code[5:0]});
    endfunction

    function automatic logic [6:0] ofs_code(input logic signed [7:0] value);
        logic signed [7:0] v;
        v = value > 63 ? 8'sd63 : (value < -63 ? -8'sd63 : value);
        return v > 0 ? {1'b1, v[5:0]} : {1'b0, 6'(-v)};
    endfunction

    // One period from the all-ones state, earliest bit in bit 0
    function automatic logic [126:0] prbs7_period(input logic side_b);
        logic [6:0]   s;
        logic [126:0] bits;
        s = 7'h7f;
        for (int i = 0; i < 127; i++) begin
            s = {s[5:0], side_b ? (s[6] ^ s[0]) : (s[6] ^ s[5])};
            bits[i] = s[0];
        end
        return bits;
    endfunction

    // Bits of a received word that break the far end's recurrence, given the seven bits before it
    function automatic logic [15:0] prbs7_breaks(input logic [15:0] word, input logic [6:0] tail,
                                                 input logic far_b);
        logic [22:0] stream;
        stream = {word, tail};
        return stream[22:7] ^ stream[15:0] ^ (far_b ? stream[21:6] : stream[16:1]);
    endfunction

    function automatic logic [4:0] ones16(input logic [15:0] value);
        return 5'($countones(value));
    endfunction

endpackage
