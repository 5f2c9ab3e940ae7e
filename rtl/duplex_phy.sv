// Logic of the bidirectional die-to-die PHY: serialisers, training, checkers and registers.
module duplex_phy #(
    parameter int          LANES = 17,
    parameter logic        AUTO_START = 1'b1,
    parameter logic [7:0]  SETTLE = 8'd8,
    parameter logic [7:0]  DWELL_ZQ = 8'd8,
    parameter logic [7:0]  DWELL_OFS = 8'd8,
    parameter logic [7:0]  DWELL_BAL = 8'd16,
    parameter logic [7:0]  DWELL_SIG = 8'd4,
    parameter logic [7:0]  DWELL_DSK = 8'd4,
    parameter logic [7:0]  MARKER_WORDS = 8'd64,
    parameter logic [3:0]  LAG_BASE = 4'd4,
    parameter logic [6:0]  LAG_COUNT = 7'd64,
    parameter logic [23:0] TIMEOUT = 24'd16384,
    parameter int          BEACON_SYMBOL = 4
) (
    input  logic                 clk_word,
    input  logic                 clk_ser,
    input  logic                 rst_n,
    input  logic                 side_b,

    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,

    output logic [LANES*8-1:0]   tx_d,
    input  logic                 rx_clk2g,
    input  logic [LANES*8-1:0]   rx_d,

    output logic [5:0]           zq_up,
    output logic [5:0]           zq_dn,
    output logic                 zq_sel,
    input  logic                 zq_cmp,
    output logic [LANES*6-1:0]   bal,
    output logic [LANES*7-1:0]   ofs_a,
    output logic [LANES*7-1:0]   ofs_b,
    output logic [LANES*6-1:0]   dsk,
    output logic [LANES-1:0]     tx_idle,

    output logic                 train_done,
    output logic                 train_fail,
    output logic                 link_up
);

    import duplex_pkg::*;
    import duplex_regs_pkg::*;

    localparam int SPARE = LANES - 1;
    localparam int HISTORY = 16;

    // RESETS
    logic rst_word_n, rst_ser_n, rst_rx_n, rst_late_n, rst_half_n;

    reset_sync u_reset_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));
    reset_sync u_reset_ser (.clk(clk_ser), .rst_n(rst_n), .rst_sync_n(rst_ser_n));
    reset_sync u_reset_rx (.clk(rx_clk2g), .rst_n(rst_n), .rst_sync_n(rst_rx_n));

    // CONTROL WIRES
    op_t                op;
    lag_select_t        lag_select;
    state_t             state, last_state;
    logic [5:0]         op_step, op_code, sweep_lag;
    logic               acc_clear, acc_enable, measure;
    logic               start, clear_errors, resume, halted, far_quiet;
    logic [4:0]         skip;
    logic [2:0]         halt_after;
    logic [1:0]         count_view;
    logic [1:0]         tx_pattern, last_pattern;
    logic [15:0]        tx_word;
    logic               repair_force;
    logic [4:0]         repair_lane;
    logic [7:0]         settle_words, dwell_zq, dwell_ofs, dwell_bal, dwell_sig, dwell_dsk;
    logic [7:0]         marker_words;
    logic [3:0]         lag_base;
    logic [6:0]         lag_count;
    logic [23:0]        timeout;
    logic               zq_up_write, zq_dn_write;
    logic [5:0]         zq_next;
    logic [1:0]         tx_mode, data_phase, send_mode, last_mode, start_index;
    logic [LANES-1:0]   idle_next;
    logic               busy;
    logic [LANES-1:0]   fault_local, fault_remote, fault_union;
    logic [4:0]         spare_lane;
    logic               spare_active;
    logic [31:0]        fail_word;
    logic               align_enable, align_settle, check_load, check_run;

    // TRANSMIT OVERRIDE
    localparam logic [1:0] PATTERN_QUIET = 2'd1;
    localparam logic [1:0] PATTERN_PRBS = 2'd2;
    localparam logic [1:0] PATTERN_WORD = 2'd3;

    always_comb begin
        case (tx_pattern)
            PATTERN_QUIET: send_mode = TX_QUIET;
            PATTERN_PRBS:  send_mode = TX_TRAIN;
            PATTERN_WORD:  send_mode = TX_BEACON;
            default:       send_mode = tx_mode;
        endcase
    end

    logic [LANES-1:0] override_idle;

    always_comb begin
        case (tx_pattern)
            PATTERN_QUIET:              override_idle = '1;
            PATTERN_PRBS, PATTERN_WORD: override_idle = '0;
            default:                    override_idle = idle_next;
        endcase
    end

    // TRAINING PRBS, THE SAME ON EVERY LANE
    logic [6:0]           train_state, train_after;
    logic [15:0]          train_word;
    logic [HISTORY*16-1:0] train_sent;             // word i clocks ago at [16i +: 16]

    prbs7_word u_train_prbs (
        .state(train_state), .side_b(side_b), .word(train_word), .next(train_after)
    );

    // Held outside the steps that send it, which keeps simulation quiet
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)                train_state <= 7'h7f;
        else if (send_mode == TX_TRAIN) train_state <= train_after;
    end

    // The history shifts on every word, so it fills with known bits within HISTORY words of
    // the clock starting and a search's settling time covers the words before it
    always_ff @(posedge clk_word) train_sent <= {train_sent[(HISTORY-1)*16-1:0], train_word};

    // Sent bits around the received word, oldest first. A lag_base of 0 is taken as 1.
    wire [3:0]        base = lag_base == '0 ? 4'd1 : lag_base;
    wire [15:0]       base_word = train_sent[base*16 +: 16];
    // Words base + 1 to base + 4 are the base word of the clocks before, so a new lag_base
    // reaches the whole window four words after it is written.
    logic [63:0]      base_before;

    always_ff @(posedge clk_word) base_before <= {base_word, base_before[63:16]};

    // Held with the received words inside the correlators, so both move only during searches
    logic [WINDOW-1:0] sent_window;

    always_ff @(posedge clk_word) begin
        if (measure) sent_window <= {train_sent[(base - 4'd1)*16], base_word, base_before};
    end

    // DATA PRBS, ONE PERIOD FOR EVERY LANE
    // Lane k's stream starts 8 k bits into the period, so every lane taps one register that
    // holds a whole period and turns by a word each clock. Ours is loaded with the last start
    // word and the far end's when the checkers load.
    localparam logic [126:0] PERIOD_A = prbs7_period(1'b0);
    localparam logic [126:0] PERIOD_B = prbs7_period(1'b1);

    logic [126:0] period_ours, period_far;
    logic [15:0]  data_word [LANES];
    logic [15:0]  far_word [LANES];

    always_ff @(posedge clk_word) begin
        if (tx_mode == TX_DATA && data_phase == DATA_START && start_index == 2'(START_COUNT - 1))
            period_ours <= side_b ? PERIOD_B : PERIOD_A;
        else period_ours <= {period_ours[15:0], period_ours[126:16]};
        if (check_load) period_far <= side_b ? PERIOD_A : PERIOD_B;
        else            period_far <= {period_far[15:0], period_far[126:16]};
    end

    for (genvar k = 0; k < LANES; k++) begin : g_data
        for (genvar j = 0; j < 16; j++) begin : g_bit
            assign data_word[k][j] = period_ours[(8 * k + j) % 127];
            assign far_word[k][j] = period_far[(8 * k + j) % 127];
        end
    end

    // TRANSMIT WORDS
    logic                beacon_level, beacon_send, beacon_frame_end;
    logic [1:0]          beacon_kind;
    logic [2:0]          beacon_count;
    logic [LANES-1:0]    beacon_map;
    logic [LANES*16-1:0] tx_words;
    logic                word_toggle;

    // Every lane sends the same word outside the PRBS of the data phase
    logic [15:0] common_word;
    wire         own_words = send_mode == TX_DATA && data_phase != DATA_MARKER && data_phase != DATA_START;

    always_comb begin
        case (send_mode)
            TX_BEACON: common_word = tx_pattern == PATTERN_WORD ? tx_word : {16{beacon_level}};
            TX_TRAIN:  common_word = train_word;
            TX_DATA:   common_word = data_phase == DATA_START
                                       ? START_WORDS[16*start_index +: 16] : MARKER;
            default:   common_word = '0;
        endcase
    end

    for (genvar p = 0; p < LANES; p++) begin : g_tx
        wire [4:0] logical = (spare_active && p == SPARE) ? spare_lane : 5'(p);

        always_ff @(posedge clk_word) tx_words[p*16 +: 16] <= own_words ? data_word[logical] : common_word;
    end

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) word_toggle <= 1'b0;
        else             word_toggle <= ~word_toggle;
    end

    // The idle flags leave with the bytes they belong to
    logic [LANES-1:0] idle_code;

    tx_serialiser #(.LANES(LANES)) u_tx (
        .clk_ser(clk_ser), .rst_n(rst_ser_n), .word_toggle(word_toggle), .words(tx_words),
        .idle(idle_code), .tx_d(tx_d), .tx_idle(tx_idle)
    );

    // RECEIVE INTO THE WORD CLOCK
    // Only the capture runs at 2 GHz. The FIFO is written on the received clock halved.
    logic [LANES*16-1:0] rx_words, raw;
    logic                rx_half, raw_valid;

    rx_deserialiser #(.LANES(LANES)) u_rx (
        .rx_clk(rx_clk2g), .rst_n(rst_rx_n), .rx_d(rx_d), .words(rx_words), .rx_half(rx_half)
    );

    // The halved clock stands still in reset, so its domain is held in reset for a few of its
    // edges after it starts. A reset that begins at power-up without an edge is then applied too.
    reset_sync #(.STAGES(6)) u_reset_late (.clk(rx_clk2g), .rst_n(rst_rx_n), .rst_sync_n(rst_late_n));
    reset_sync u_reset_half (.clk(rx_half), .rst_n(rst_late_n), .rst_sync_n(rst_half_n));

    // The two clocks share one frequency. Primed at one entry, the FIFO is read at most two
    // entries behind the pointer it has seen, so four entries leave a word of margin either side.
    async_fifo #(.WIDTH(LANES*16), .DEPTH(4), .PRIME(1)) u_fifo (
        .write_clk(rx_half), .write_rst_n(rst_half_n), .write_en(1'b1), .write_data(rx_words),
        .read_clk(clk_word), .read_rst_n(rst_word_n), .read_data(raw), .read_valid(raw_valid)
    );

    // LANES
    // A named wire, because Icarus reads an enum compare in a generate port as 0
    wire                 every_bit = state == S_PROBE || state == S_SIG_FINE;
    logic [LANES-1:0]    lane_fault, lane_range, lane_range_high;
    logic [LANES*3-1:0]  lane_range_trim, lane_age;
    logic [LANES-1:0]    ofs_a_write, ofs_b_write, bal_write, dsk_write;
    logic [LANES*7-1:0]  ofs_a_next, ofs_b_next;
    logic [LANES*6-1:0]  bal_next, dsk_next;
    logic [LANES*32-1:0] lane_sig, lane_errors, lane_align_info, logical_errors, lane_count;
    logic [LANES-1:0]    lane_started, lane_start_now;
    logic [LANES*5-1:0]  levels;
    logic [7:0]          dwell_words;
    wire                 counted = dwell_words != '0;

    // A dwell's word count is the same on every lane, so one counter serves them all
    always_ff @(posedge clk_word) begin
        if (acc_clear)                          dwell_words <= '0;
        else if (acc_enable && dwell_words != '1) dwell_words <= dwell_words + 8'd1;
    end

    for (genvar p = 0; p < LANES; p++) begin : g_lane
        logic [LAG_BITS-1:0] lag;
        logic signed [13:0]  corr;
        logic [12:0]         runs;
        logic signed [11:0]  lean_a, lean_b;
        logic                saw_one, saw_zero, broken;
        logic [15:0]         last;
        logic [1:0]          kind, stuck;
        logic [5:0]          sig_lag, sig_dsk;
        logic signed [9:0]   sig_corr;
        logic [7:0]          sig_runs;
        logic [6:0]          window;
        logic                locked;
        logic [3:0]          slip;
        logic [1:0]          delay;
        logic [15:0]         aligned;
        wire  [4:0]          logical = (spare_active && p == SPARE) ? spare_lane : 5'(p);

        lane_corr u_corr (
            .clk(clk_word), .side_b(side_b), .word(last),
            .sent(sent_window), .lag(lag), .every_bit(every_bit),
            .clear(acc_clear), .enable(acc_enable), .level(levels[p*5 +: 5]),
            .corr(corr), .runs(runs), .lean_a(lean_a), .lean_b(lean_b), .saw_one(saw_one),
            .saw_zero(saw_zero), .broken(broken)
        );

        lane_train u_train (
            .clk(clk_word), .rst_n(rst_word_n),
            .op(op), .op_step(op_step), .op_code(op_code), .lag_select(lag_select),
            .sweep_lag(sweep_lag), .deskew_on(!fault_union[p]), .lag(lag),
            .corr(corr), .runs(runs), .lean_a(lean_a), .lean_b(lean_b), .saw_one(saw_one),
            .saw_zero(saw_zero), .broken(broken), .counted(counted),
            .ofs_a(ofs_a[p*7 +: 7]), .ofs_b(ofs_b[p*7 +: 7]), .bal(bal[p*6 +: 6]),
            .dsk(dsk[p*6 +: 6]),
            .ofs_a_write(ofs_a_write[p]), .ofs_b_write(ofs_b_write[p]), .bal_write(bal_write[p]),
            .dsk_write(dsk_write[p]),
            .ofs_a_next(ofs_a_next[p*7 +: 7]), .ofs_b_next(ofs_b_next[p*7 +: 7]),
            .bal_next(bal_next[p*6 +: 6]), .dsk_next(dsk_next[p*6 +: 6]),
            .fault(lane_fault[p]), .kind(kind), .sig_lag(sig_lag), .sig_dsk(sig_dsk),
            .sig_corr(sig_corr), .sig_runs(sig_runs), .stuck(stuck), .window(window),
            .out_of_range(lane_range[p]), .range_trim(lane_range_trim[p*3 +: 3]),
            .range_high(lane_range_high[p])
        );

        lane_align u_align (
            .clk(clk_word), .rst_n(rst_word_n), .enable(align_enable), .raw(raw[p*16 +: 16]),
            .settle(align_settle), .locked(locked), .started(lane_started[p]),
            .start_now(lane_start_now[p]), .age(lane_age[p*3 +: 3]), .slip(slip), .delay(delay),
            .last(last), .word(aligned)
        );

        prbs7_check u_check (
            .clk(clk_word), .rst_n(rst_word_n), .load(check_load),
            .expected(far_word[logical]), .run(check_run && !fault_union[p]), .word(aligned),
            .clear(clear_errors), .errors(lane_errors[p*32 +: 32])
        );

        // Errors by lane of the words, wherever they travel
        assign logical_errors[p*32 +: 32] =
            spare_active && p == 32'(spare_lane) ? lane_errors[SPARE*32 +: 32] : lane_errors[p*32 +: 32];

        // A dwell is 255 words or less, so the counts fit their fields. The correlator keeps
        // each slicer's ones less half its bits and the agreeing less the differing run bits,
        // so the counts are taken back here, for the register read alone.
        wire [11:0] ones_a = 12'(lean_a) + {2'b00, dwell_words, 2'b00};
        wire [11:0] ones_b = 12'(lean_b) + {2'b00, dwell_words, 2'b00};
        wire [11:0] agree = 12'((14'(runs) + 14'(corr)) >> 1);

        always_comb begin
            case (count_view)
                2'd0:    lane_count[p*32 +: 32] = {dwell_words, ones_b, ones_a};
                2'd1:    lane_count[p*32 +: 32] = {dwell_words, runs[11:0], agree};
                default: lane_count[p*32 +: 32] = {dwell_words, ones_a + ones_b, 11'd0, broken};
            endcase
        end

        assign lane_sig[p*32 +: 32] = {sig_runs, sig_corr, sig_dsk, sig_lag, kind};
        assign lane_align_info[p*32 +: 32] = {6'b0, stuck, 1'b0, window, 6'b0, lane_started[p],
                                              locked, 2'b0, delay, slip};
    end

    // IN-BAND MESSAGES
    logic             heard, heard_edges;
    logic [1:0]       heard_kind;
    logic [2:0]       heard_count;
    logic [LANES-1:0] heard_map;

    beacon_tx #(.LANES(LANES), .SYMBOL(BEACON_SYMBOL)) u_beacon_tx (
        .clk(clk_word), .rst_n(rst_word_n), .send(beacon_send), .kind(beacon_kind),
        .count(beacon_count), .map(beacon_map), .level(beacon_level),
        .frame_end(beacon_frame_end)
    );

    beacon_rx #(.LANES(LANES), .SYMBOL(BEACON_SYMBOL)) u_beacon_rx (
        .clk(clk_word), .rst_n(rst_word_n), .levels(levels), .valid(heard), .kind(heard_kind),
        .count(heard_count), .map(heard_map), .edges(heard_edges)
    );

    // SEQUENCER
    train_seq #(.LANES(LANES), .SYMBOL(BEACON_SYMBOL)) u_seq (
        .clk(clk_word), .rst_n(rst_word_n), .side_b(side_b), .start(start), .skip(skip),
        .halt_after(halt_after), .resume(resume), .repair_force(repair_force),
        .repair_lane(repair_lane),
        .settle_words(settle_words), .dwell_zq(dwell_zq), .dwell_ofs(dwell_ofs),
        .dwell_bal(dwell_bal), .dwell_sig(dwell_sig), .dwell_dsk(dwell_dsk),
        .marker_words(marker_words), .lag_count(lag_count), .timeout(timeout),
        .zq_cmp(zq_cmp), .zq_up(zq_up), .zq_dn(zq_dn), .zq_sel(zq_sel),
        .zq_up_write(zq_up_write), .zq_dn_write(zq_dn_write), .zq_next(zq_next),
        .op(op), .op_step(op_step), .op_code(op_code), .lag_select(lag_select),
        .sweep_lag(sweep_lag), .measure(measure), .acc_clear(acc_clear),
        .acc_enable(acc_enable),
        .lane_fault(lane_fault), .lane_range(lane_range), .lane_range_trim(lane_range_trim),
        .lane_range_high(lane_range_high),
        .beacon_send(beacon_send), .beacon_kind(beacon_kind), .beacon_count(beacon_count),
        .beacon_map(beacon_map), .beacon_frame_end(beacon_frame_end),
        .heard(heard), .heard_kind(heard_kind), .heard_count(heard_count), .heard_map(heard_map),
        .heard_edges(heard_edges),
        .tx_mode(tx_mode), .data_phase(data_phase), .start_index(start_index), .idle(idle_next),
        .align_enable(align_enable), .align_settle(align_settle), .lane_started(lane_started),
        .lane_start_now(lane_start_now), .lane_age(lane_age), .check_load(check_load),
        .check_run(check_run),
        .state(state), .busy(busy), .halted(halted), .far_quiet(far_quiet),
        .train_done(train_done), .train_fail(train_fail),
        .link_up(link_up), .fault_local(fault_local), .fault_remote(fault_remote),
        .fault_union(fault_union), .spare_lane(spare_lane), .spare_active(spare_active),
        .fail_word(fail_word)
    );

    // CHECKED BITS, SHARED BY EVERY LANE
    logic [31:0] check_bits;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            check_bits <= '0;
            last_state <= S_IDLE;
            last_mode <= TX_QUIET;
            last_pattern <= '0;
        end else begin
            last_state <= state;
            last_mode <= tx_mode;
            last_pattern <= tx_pattern;
            if (clear_errors || check_load)          check_bits <= '0;
            else if (check_run && check_bits < 32'hffff_fff0) check_bits <= check_bits + 32'd16;
        end
    end

    // REGISTERS
    duplex_regs #(
        .LANES(LANES), .AUTO_START(AUTO_START), .SETTLE(SETTLE), .DWELL_ZQ(DWELL_ZQ),
        .DWELL_OFS(DWELL_OFS), .DWELL_BAL(DWELL_BAL), .DWELL_SIG(DWELL_SIG),
        .DWELL_DSK(DWELL_DSK), .MARKER_WORDS(MARKER_WORDS), .LAG_BASE(LAG_BASE),
        .LAG_COUNT(LAG_COUNT), .TIMEOUT(TIMEOUT)
    ) u_regs (
        .clk(clk_word), .rst_n(rst_word_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .start(start), .skip(skip), .clear_errors(clear_errors), .resume(resume),
        .halt_after(halt_after), .count_view(count_view), .tx_pattern(tx_pattern),
        .tx_word(tx_word), .repair_force(repair_force), .repair_lane(repair_lane),
        .settle_words(settle_words),
        .dwell_zq(dwell_zq), .dwell_ofs(dwell_ofs), .dwell_bal(dwell_bal), .dwell_sig(dwell_sig),
        .dwell_dsk(dwell_dsk), .marker_words(marker_words), .lag_base(lag_base),
        .lag_count(lag_count), .timeout(timeout),
        .zq_up(zq_up), .zq_dn(zq_dn), .zq_up_write(zq_up_write), .zq_dn_write(zq_dn_write),
        .zq_next(zq_next),
        .ofs_a(ofs_a), .ofs_b(ofs_b), .bal(bal), .dsk(dsk), .tx_idle(idle_code),
        .ofs_a_write(ofs_a_write), .ofs_b_write(ofs_b_write), .bal_write(bal_write),
        .dsk_write(dsk_write), .ofs_a_next(ofs_a_next), .ofs_b_next(ofs_b_next),
        .bal_next(bal_next), .dsk_next(dsk_next),
        .idle_write(busy || state != last_state || tx_mode != last_mode || tx_pattern != last_pattern),
        .idle_next(override_idle),
        .side_b(side_b), .state(6'(state)), .busy(busy), .halted(halted), .far_quiet(far_quiet),
        .train_done(train_done),
        .train_fail(train_fail), .link_up(link_up), .fail_word(fail_word),
        .fault_local(fault_local), .fault_remote(fault_remote), .fault_union(fault_union),
        .spare_lane(spare_lane), .spare_active(spare_active), .lane_range(lane_range),
        .check_bits(check_bits), .lane_sig(lane_sig), .lane_errors(logical_errors),
        .lane_align(lane_align_info), .lane_count(lane_count)
    );

    logic unused;
    assign unused = raw_valid;

endmodule
