// One lane's offset, balance, signature and deskew decisions during training.
module lane_train (
    input  logic                          clk,
    input  logic                          rst_n,

    // command from the sequencer, the same for every lane
    input  duplex_pkg::op_t               op,
    input  logic [5:0]                    op_step,     // search step, 0 for the end check
    input  logic [5:0]                    op_code,     // lag or deskew code
    input  duplex_pkg::lag_select_t       lag_select,
    input  logic [5:0]                    sweep_lag,
    input  logic                          deskew_on,     // lane takes part in deskew
    output logic [duplex_pkg::LAG_BITS-1:0] lag,

    // counts over the last dwell
    input  logic signed [13:0]            corr,
    input  logic [12:0]                   runs,
    input  logic signed [11:0]            lean_a,
    input  logic signed [11:0]            lean_b,
    input  logic                          saw_one,
    input  logic                          saw_zero,
    input  logic                          broken,
    input  logic                          counted,     // the dwell took a word

    // codes in the register block, and writes to them
    input  logic [6:0]                    ofs_a,
    input  logic [6:0]                    ofs_b,
    input  logic [5:0]                    bal,
    input  logic [5:0]                    dsk,
    output logic                          ofs_a_write,
    output logic                          ofs_b_write,
    output logic                          bal_write,
    output logic                          dsk_write,
    output logic [6:0]                    ofs_a_next,
    output logic [6:0]                    ofs_b_next,
    output logic [5:0]                    bal_next,
    output logic [5:0]                    dsk_next,

    // results
    output logic                          fault,
    output logic [1:0]                    kind,
    output logic [5:0]                    sig_lag,
    output logic [5:0]                    sig_dsk,
    output logic signed [9:0]             sig_corr,
    output logic [7:0]                    sig_runs,
    output logic [1:0]                    stuck,
    output logic [6:0]                    window,
    output logic                          out_of_range,
    output logic [2:0]                    range_trim,
    output logic                          range_high
);

    import duplex_pkg::*;

    localparam logic [1:0] KIND_NONE = 2'd0;
    localparam logic [1:0] KIND_OPEN = 2'd1;
    localparam logic [1:0] KIND_SHORT = 2'd2;
    localparam logic [1:0] KIND_RAIL = 2'd3;
    localparam logic signed [7:0] SIG_MOVE = 8'sd17;   // about 40 mV of offset

    // DECISIONS FROM THE COUNTS
    wire        [13:0] corr_size = corr < 0 ? 14'(-corr) : 14'(corr);
    wire               ofs_a_up = lean_a > 0;
    wire               ofs_b_up = lean_b > 0;
    wire               bal_up = corr > 0;
    wire               all_zero = !saw_one;
    wire               all_one = !saw_zero;
    wire               clean = !broken && counted;
    wire               decisive = {2'b00, corr_size, 2'b00} >= 18'(runs) * 3 && runs >= 13'd8;

    wire signed [7:0] bal_value = $signed({{2{bal[5]}}, bal});

    // END DECISION
    // The searches end on an odd code after their step of 1. A code that still leans up there
    // moves up by 1, so the search keeps the lowest code that leans down and every code can
    // be kept; a down step whose lean has turned is taken back by the same move. A lean
    // beyond an end of the search's reach flags the range.
    wire signed [7:0] step = $signed({2'b00, op_step == '0 ? 6'd1 : op_step});
    wire               ofs_a_end = ofs_a == (ofs_a_up ? 7'h7f : 7'h3f);    // +63 or -63
    wire               ofs_b_end = ofs_b == (ofs_b_up ? 7'h7f : 7'h3f);
    wire               bal_end = bal_up ? bal_value == 31 : bal_value == -31;

    function automatic logic [5:0] bal_code(input logic signed [7:0] value);
        return value > 31 ? 6'd31 : (value < -32 ? 6'b100000 : 6'(value));
    endfunction

    // Every counted bit equal to the sent bit (open) or to its complement (short)
    wire signed [13:0] all_runs = $signed({1'b0, runs});
    wire               pass_open = counted && runs >= 13'd8 && corr == all_runs;
    wire               pass_short = counted && runs >= 13'd8 && corr == -all_runs;

    // SIGNATURE STATE
    // The signature's decisive test is taken when a count is stored, so only its outcome is kept
    logic signed [13:0] best_corr;
    logic         [7:0] best_runs;                // saturates
    logic               best_decisive, low_decisive;
    logic         [5:0] echo_lag;
    logic signed [13:0] echo_corr;
    logic         [6:0] saved_a, saved_b;
    logic         [5:0] saved_bal, saved_dsk;
    logic               up_zero, up_one, down_zero, down_one;
    wire          [13:0] best_size = best_corr < 0 ? 14'(-best_corr) : 14'(best_corr);

    // DESKEW WINDOW
    logic       in_run, run_cut;
    logic [5:0] run_start, best_start;
    logic [6:0] best_length;
    wire  [6:0] length = {1'b0, op_code} - {1'b0, run_start};

    // SIGNATURE PASSING RUNS
    // Lags step by 1, coarse codes by 8 and fine codes by 1 around the coarse centre. A coarse
    // run is one polarity, so an open reading never joins a short reading.
    logic       run_short;
    logic [6:0] run_length;
    wire        fine = op == OP_SIG_FINE_EVAL;
    wire  [7:0] fine_code = {2'b00, sig_dsk} + {2'b00, op_code} - 8'd8;
    wire        fine_inside = !fine_code[7] && !fine_code[6];
    wire        sig_pass = fine ? fine_inside && (kind == KIND_SHORT ? pass_short : pass_open)
                                : pass_open | pass_short;
    wire        sig_extend = in_run && (fine || (run_short ? pass_short : pass_open));
    wire  [6:0] sig_run = sig_extend ? run_length + 7'd1 : 7'd1;
    wire  [5:0] sig_start = sig_extend ? run_start : (fine ? fine_code[5:0] : op_code);
    wire        sig_best = sig_pass && sig_run > best_length;
    wire  [5:0] middle = best_start + 6'((best_length - 7'd1) >> 1);
    wire  [5:0] coarse_centre = best_start + 6'((best_length - 7'd1) << 2);
    wire  [5:0] sig_centre = best_length != '0 ? coarse_centre : sig_dsk;

    // RANGE FLAGS
    logic range_ofs_a, range_ofs_b, range_bal, range_dsk;
    logic high_ofs_a, high_ofs_b, high_bal;

    always_comb begin
        case (lag_select)
            LAG_ECHO:      lag = echo_lag;
            LAG_SIGNATURE: lag = sig_lag;
            default:       lag = sweep_lag;
        endcase
    end

    // ONE ADDER A TRIM
    // The signature's step down starts from the saved codes
    wire [6:0]         ofs_a_from = op == OP_SIG_DOWN ? saved_a : ofs_a;
    wire [6:0]         ofs_b_from = op == OP_SIG_DOWN ? saved_b : ofs_b;
    logic signed [7:0] ofs_a_move, ofs_b_move;

    always_comb begin
        case (op)
            OP_SIG_UP: begin
                ofs_a_move = SIG_MOVE;
                ofs_b_move = SIG_MOVE;
            end
            OP_SIG_DOWN: begin
                ofs_a_move = -SIG_MOVE;
                ofs_b_move = -SIG_MOVE;
            end
            default: begin
                ofs_a_move = ofs_a_up ? step : -step;
                ofs_b_move = ofs_b_up ? step : -step;
            end
        endcase
    end

    wire [6:0] ofs_a_moved = ofs_code(ofs_value(ofs_a_from) + ofs_a_move);
    wire [6:0] ofs_b_moved = ofs_code(ofs_value(ofs_b_from) + ofs_b_move);
    wire [5:0] bal_moved = bal_code(bal_value + (bal_up ? step : -step));

    // WRITES AND RESULTS
    // Only what the registers show or the sequencer reads is reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ofs_a_write <= 1'b0;
            ofs_b_write <= 1'b0;
            bal_write <= 1'b0;
            dsk_write <= 1'b0;
            best_corr <= '0;
            best_runs <= '0;
            sig_lag <= '0;
            sig_dsk <= '0;
            up_zero <= 1'b0;
            up_one <= 1'b0;
            down_zero <= 1'b0;
            down_one <= 1'b0;
            kind <= KIND_NONE;
            best_length <= '0;
            range_ofs_a <= 1'b0;
            range_ofs_b <= 1'b0;
            range_bal <= 1'b0;
            range_dsk <= 1'b0;
            high_ofs_a <= 1'b0;
            high_ofs_b <= 1'b0;
            high_bal <= 1'b0;
        end else begin
            ofs_a_write <= 1'b0;
            ofs_b_write <= 1'b0;
            bal_write <= 1'b0;
            dsk_write <= 1'b0;

            case (op)
                OP_CLEAR: begin
                    kind <= KIND_NONE;
                    best_corr <= '0;
                    best_runs <= '0;
                    sig_lag <= '0;
                    sig_dsk <= '0;
                    up_zero <= 1'b0;
                    up_one <= 1'b0;
                    down_zero <= 1'b0;
                    down_one <= 1'b0;
                    best_length <= '0;
                    range_ofs_a <= 1'b0;
                    range_ofs_b <= 1'b0;
                    range_bal <= 1'b0;
                    range_dsk <= 1'b0;
                end

                // STEP 2, OFFSETS
                OP_OFS_ZERO: begin
                    ofs_a_write <= 1'b1;
                    ofs_b_write <= 1'b1;
                end
                OP_OFS_DECIDE: begin
                    if (op_step != '0) begin
                        ofs_a_write <= 1'b1;
                        ofs_b_write <= 1'b1;
                    end else begin
                        range_ofs_a <= ofs_a_end;
                        range_ofs_b <= ofs_b_end;
                        high_ofs_a <= ofs_a_up;
                        high_ofs_b <= ofs_b_up;

                        // A trim at its end is put back, so the signature reads the lane at
                        // the codes it held before the search
                        ofs_a_write <= ofs_a_end || ofs_a_up;
                        ofs_b_write <= ofs_b_end || ofs_b_up;
                    end
                end

                // STEP 3, BALANCE
                OP_PROBE_START, OP_BAL_ZERO: bal_write <= 1'b1;
                OP_BAL_DECIDE: begin
                    if (op_step != '0) begin
                        bal_write <= 1'b1;
                    end else begin
                        range_bal <= bal_end;
                        high_bal <= bal_up;

                        // An open or shorted line rails the balance, which would move the
                        // signature's sampling phase, so the code held before the search returns
                        bal_write <= bal_end || bal_up;
                    end
                end

                // STEP 4, SIGNATURE
                OP_SIG_UP: begin
                    ofs_a_write <= 1'b1;
                    ofs_b_write <= 1'b1;
                    dsk_write <= 1'b1;
                    sig_dsk <= 6'd32;
                    best_corr <= '0;
                    best_runs <= '0;
                    sig_lag <= '0;
                    up_zero <= 1'b1;
                    up_one <= 1'b1;
                    best_length <= '0;
                end
                OP_SIG_LAG, OP_SIG_DSK_EVAL: begin
                    if (corr_size > best_size) begin
                        best_corr <= corr;
                        best_runs <= runs > 13'd255 ? 8'd255 : 8'(runs);
                        if (op == OP_SIG_LAG) sig_lag <= op_code;
                        else                  sig_dsk <= op_code;
                    end
                    up_zero <= up_zero & all_zero;
                    up_one <= up_one & all_one;
                    if (sig_best) best_length <= sig_run;
                end

                // Run bits agree at three neighbouring lags, and the eyes of the outer two lie a
                // UI either side of code 32, where an end of the deskew range can cut them. The
                // middle passing lag is taken as the coarse sweep starts at code 4.
                OP_SIG_DSK_SET: begin
                    dsk_write <= 1'b1;
                    if (op_code == 6'd4) begin
                        if (best_length != '0) sig_lag <= middle;
                        best_length <= '0;
                    end
                end
                // The centre of the passing coarse codes, or the largest correlation when none
                // passed
                OP_SIG_DOWN: begin
                    ofs_a_write <= 1'b1;
                    ofs_b_write <= 1'b1;
                    dsk_write <= 1'b1;
                    sig_dsk <= sig_centre;
                end
                OP_SIG_LOW_EVAL: begin
                    down_zero <= all_zero;
                    down_one <= all_one;
                end
                OP_SIG_DONE: begin
                    ofs_a_write <= 1'b1;
                    ofs_b_write <= 1'b1;
                    best_length <= '0;
                    // A rail holds both slicers, so one slicer out of trim is a range failure
                    if ((up_zero && down_zero) || (up_one && down_one)
                        || (range_ofs_a && range_ofs_b && high_ofs_a == high_ofs_b))
                        kind <= KIND_RAIL;
                    // Our own data in both settings is a fault whatever its sign, because the
                    // slicer can read the reflection or an over-strong replica by phase
                    else if (best_decisive && low_decisive)
                        kind <= best_corr[13] ? KIND_SHORT : KIND_OPEN;
                    else
                        kind <= KIND_NONE;
                end

                // Fine codes around the coarse centre at the trimmed ofs, every bit counted
                OP_SIG_FINE_SET: dsk_write <= fine_inside;
                OP_SIG_FINE_EVAL: if (sig_best) best_length <= sig_run;
                OP_SIG_FINE_DONE: begin
                    if (best_length != '0) sig_dsk <= middle;
                    best_length <= '0;
                    dsk_write <= 1'b1;
                end

                // STEP 5, DESKEW
                OP_DSK_START: begin
                    best_length <= '0;
                    dsk_write <= deskew_on;
                end
                OP_DSK_EVAL: begin
                    if (!clean && in_run && !run_cut && length > best_length) best_length <= length;
                    dsk_write <= deskew_on && op_code != 6'd63;
                end
                OP_DSK_DONE: begin
                    dsk_write <= deskew_on;
                    range_dsk <= deskew_on && best_length == '0;
                end

                default: ;
            endcase
        end
    end

    // WORKING VALUES
    always_ff @(posedge clk) begin
        case (op)
            OP_CLEAR: begin
                best_decisive <= 1'b0;
                low_decisive <= 1'b0;
                echo_lag <= '0;
            end

            OP_OFS_ZERO: begin
                saved_a <= ofs_a;
                saved_b <= ofs_b;
                ofs_a_next <= '0;
                ofs_b_next <= '0;
            end
            OP_OFS_DECIDE: begin
                ofs_a_next <= op_step == '0 && ofs_a_end ? saved_a : ofs_a_moved;
                ofs_b_next <= op_step == '0 && ofs_b_end ? saved_b : ofs_b_moved;
            end

            // The probe counts every bit, so the largest agreement marks the bit the slicer
            // follows, and the balance then counts run bits around exactly that bit
            OP_PROBE_START: begin
                saved_bal <= bal;
                bal_next <= 6'b100000;
                echo_corr <= 14'sh2000;
            end
            OP_PROBE_LAG: if (corr > echo_corr) begin
                echo_corr <= corr;
                echo_lag <= op_code;
            end
            OP_BAL_ZERO: bal_next <= '0;
            OP_BAL_DECIDE: bal_next <= op_step == '0 && bal_end ? saved_bal : bal_moved;

            OP_SIG_UP: begin
                saved_a <= ofs_a;
                saved_b <= ofs_b;
                ofs_a_next <= ofs_a_moved;
                ofs_b_next <= ofs_b_moved;
                saved_dsk <= dsk;
                dsk_next <= 6'd32;
                best_decisive <= 1'b0;
                in_run <= 1'b0;
                run_length <= '0;
            end
            OP_SIG_LAG, OP_SIG_DSK_EVAL, OP_SIG_FINE_EVAL: begin
                if (op != OP_SIG_FINE_EVAL && corr_size > best_size) best_decisive <= decisive;
                in_run <= sig_pass;
                if (sig_pass) begin
                    run_length <= sig_run;
                    run_start <= sig_start;
                    if (!sig_extend) run_short <= pass_short;
                end
                if (sig_best) best_start <= sig_start;
            end
            OP_SIG_DSK_SET: begin
                dsk_next <= op_code;
                if (op_code == 6'd4) in_run <= 1'b0;
            end
            OP_SIG_DOWN: begin
                ofs_a_next <= ofs_a_moved;
                ofs_b_next <= ofs_b_moved;
                dsk_next <= sig_centre;
            end
            OP_SIG_LOW_EVAL: low_decisive <= decisive;
            OP_SIG_DONE: begin
                ofs_a_next <= saved_a;
                ofs_b_next <= saved_b;
                in_run <= 1'b0;
            end
            OP_SIG_FINE_SET: dsk_next <= fine_code[5:0];
            OP_SIG_FINE_DONE: dsk_next <= saved_dsk;

            OP_DSK_START: begin
                in_run <= 1'b0;
                run_cut <= 1'b0;
                best_start <= '0;
                dsk_next <= '0;
            end
            OP_DSK_EVAL: begin
                if (clean && !in_run) begin
                    in_run <= op_code != 6'd63;
                    run_cut <= op_code == 6'd0;
                    run_start <= op_code;
                end else if (clean && op_code == 6'd63) begin
                    in_run <= 1'b0;
                end else if (!clean && in_run) begin
                    in_run <= 1'b0;
                    if (!run_cut && length > best_length) best_start <= run_start;
                end
                dsk_next <= op_code + 1'b1;
            end
            OP_DSK_DONE: dsk_next <= best_start + 6'(best_length >> 1);

            default: ;
        endcase
    end

    // OUTPUTS
    assign fault = kind != KIND_NONE;
    assign sig_corr = best_corr > 511 ? 10'sd511 : (best_corr < -512 ? -10'sd512 : 10'(best_corr));
    assign sig_runs = best_runs;
    assign stuck = {up_one & down_one, up_zero & down_zero};
    assign window = best_length;
    assign out_of_range = range_ofs_a | range_ofs_b | range_bal | range_dsk;

    always_comb begin
        range_trim = TRIM_DSK;
        range_high = 1'b0;
        if (range_ofs_a) begin
            range_trim = TRIM_OFS_A;
            range_high = high_ofs_a;
        end else if (range_ofs_b) begin
            range_trim = TRIM_OFS_B;
            range_high = high_ofs_b;
        end else if (range_bal) begin
            range_trim = TRIM_BAL;
            range_high = high_bal;
        end
    end

endmodule
