// Training sequencer with the turn handshake between the dies and a time-out in every state.
module train_seq #(
    parameter int LANES = 17,
    parameter int SYMBOL = 4,
    parameter int GO_FRAMES = 2,             // countdown frames before step 5
    parameter int ACK_FRAMES = 1
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   side_b,
    input  logic                   start,
    input  logic [4:0]             skip,        // zq, ofs, bal, sig, dsk
    input  logic [2:0]             halt_after,
    input  logic                   resume,
    input  logic                   repair_force,
    input  logic [4:0]             repair_lane,

    // timing registers, word clocks
    input  logic [7:0]             settle_words,
    input  logic [7:0]             dwell_zq,
    input  logic [7:0]             dwell_ofs,
    input  logic [7:0]             dwell_bal,
    input  logic [7:0]             dwell_sig,
    input  logic [7:0]             dwell_dsk,
    input  logic [7:0]             marker_words,
    input  logic [6:0]             lag_count,
    input  logic [23:0]            timeout,

    // impedance
    input  logic                   zq_cmp,
    input  logic [5:0]             zq_up,
    input  logic [5:0]             zq_dn,
    output logic                   zq_sel,
    output logic                   zq_up_write,
    output logic                   zq_dn_write,
    output logic [5:0]             zq_next,

    // lanes
    output duplex_pkg::op_t        op,
    output logic [5:0]             op_step,
    output logic [5:0]             op_code,
    output duplex_pkg::lag_select_t lag_select,
    output logic [5:0]             sweep_lag,
    output logic                   measure,
    output logic                   acc_clear,
    output logic                   acc_enable,
    input  logic [LANES-1:0]       lane_fault,
    input  logic [LANES-1:0]       lane_range,
    input  logic [LANES*3-1:0]     lane_range_trim,
    input  logic [LANES-1:0]       lane_range_high,

    // in-band messages
    output logic                   beacon_send,
    output logic [1:0]             beacon_kind,
    output logic [2:0]             beacon_count,
    output logic [LANES-1:0]       beacon_map,
    input  logic                   beacon_frame_end,
    input  logic                   heard,
    input  logic [1:0]             heard_kind,
    input  logic [2:0]             heard_count,
    input  logic [LANES-1:0]       heard_map,
    input  logic                   heard_edges,

    // transmit
    output logic [1:0]             tx_mode,
    output logic [1:0]             data_phase,
    output logic [1:0]             start_index,  // start word sent, first 0
    output logic [LANES-1:0]       idle,

    // alignment
    output logic                   align_enable,
    output logic                   align_settle,
    input  logic [LANES-1:0]       lane_started,
    input  logic [LANES-1:0]       lane_start_now,
    input  logic [LANES*3-1:0]     lane_age,
    output logic                   check_load,
    output logic                   check_run,

    // results
    output duplex_regs_pkg::state_t state,
    output logic                   busy,
    output logic                   halted,
    output logic                   far_quiet,
    output logic                   train_done,
    output logic                   train_fail,
    output logic                   link_up,
    output logic [LANES-1:0]       fault_local,
    output logic [LANES-1:0]       fault_remote,
    output logic [LANES-1:0]       fault_union,
    output logic [4:0]             spare_lane,
    output logic                   spare_active,
    output logic [31:0]            fail_word
);

    import duplex_pkg::*;
    import duplex_regs_pkg::*;

    localparam int FRAME_WORDS = (8 + 2 * (5 + LANES)) * SYMBOL;
    localparam int QUIET_WORDS = 8 * SYMBOL;
    localparam int ABORT_FRAMES = 4;
    localparam logic [1:0] MSG_TURN = 2'd0;
    localparam logic [1:0] MSG_ACK = 2'd1;
    localparam logic [1:0] MSG_GO = 2'd2;
    localparam logic [1:0] MSG_ABORT = 2'd3;


    localparam logic [1:0] PH_SETTLE = 2'd0;
    localparam logic [1:0] PH_DWELL = 2'd1;
    localparam logic [1:0] PH_DECIDE = 2'd2;
    localparam logic [1:0] PH_FINISH = 2'd3;

    logic [1:0]  phase;
    logic [7:0]  count;
    logic [6:0]  index;
    logic [23:0] timer;
    logic [7:0]  zq_ones;
    logic [2:0]  frames;
    logic [15:0] wait_words;
    logic        skip_zq, skip_ofs, skip_bal, skip_sig, skip_dsk;
    logic        settled;
    logic        both_trimmed;                  // a failure from here on is told to the far end
    state_t      resume_state;
    logic [$clog2(QUIET_WORDS+1)-1:0] quiet_count;

    assign {skip_dsk, skip_sig, skip_bal, skip_ofs, skip_zq} = skip;

    // NEXT STEPS, SKIPS APPLIED
    function automatic state_t first_calibration(input logic no_ofs, input logic no_bal,
                                                 input logic no_sig);
        if (!no_ofs) return S_OFS;
        if (!no_bal) return S_PROBE;
        if (!no_sig) return S_SIG_LAG;
        return S_TURN_SEND;
    endfunction

    wire state_t first_step = first_calibration(skip_ofs, skip_bal, skip_sig);
    state_t      after_zq;

    // Side A's echo null needs a quiet far end, which a restarted die can't assume
    always_comb begin
        if (side_b)                         after_zq = S_TURN_WAIT;
        else if (first_step == S_TURN_SEND) after_zq = S_TURN_SEND;
        else                                after_zq = S_QUIET_WAIT;
    end

    wire state_t after_ofs = first_calibration(1'b1, skip_bal, skip_sig);
    wire state_t after_bal = first_calibration(1'b1, 1'b1, skip_sig);

    // SEARCH STEPS
    // Binary searches halve the step down to 1, then take one more decision at the final code.
    // The offset and balance searches move up by 1 there where the lean is still up, and every
    // search reports a flip that lies beyond the end of the range.
    wire [5:0] ofs_step = index < 7'd6 ? 6'd32 >> index : 6'd0;
    wire [5:0] half_step = index < 7'd5 ? 6'd16 >> index : 6'd0;

    // MAP CHECKS
    function automatic logic [4:0] first_lane(input logic [LANES-1:0] value);
        logic [4:0] lane;
        lane = '0;
        for (int i = LANES - 1; i >= 0; i--) if (value[i]) lane = 5'(i);
        return lane;
    endfunction

    logic [LANES-1:0] union_next, unforgiven, lanes_expected;
    logic [4:0]       union_count;
    logic [4:0]       bad_lane;
    logic             all_started, skewed;

    logic [LANES-1:0] old_start, local_map;

    always_comb begin
        local_map = skip_sig ? '0 : lane_fault;
        if (repair_force) begin
            local_map = '0;
            local_map[repair_lane] = 1'b1;
        end
    end

    for (genvar i = 0; i < LANES; i++) begin : g_lane
        assign old_start[i] = lane_age[i*3 +: 3] == 3'd4;
    end

    assign union_next = fault_local | fault_remote;
    assign union_count = 5'($countones(fault_union));
    assign unforgiven = lane_range & ~(fault_union & {LANES{union_count == 5'd1}});
    assign bad_lane = first_lane(unforgiven);
    assign lanes_expected = ~fault_union;
    assign all_started = &(lane_started | lane_start_now | fault_union);
    assign skewed = |(lanes_expected & ~lane_start_now & old_start);

    // STATE MACHINE

    task automatic enter(input state_t next, input logic [7:0] first_count);
        state <= next;
        timer <= '0;
        index <= '0;
        phase <= PH_SETTLE;
        count <= first_count;
        frames <= '0;
        wait_words <= '0;
        zq_ones <= '0;
        if (next == S_ALIGN) settled <= 1'b0;
        op_step <= '0;
        op_code <= '0;
        case (next)
            S_OFS:     op <= OP_OFS_ZERO;
            S_PROBE:   op <= OP_PROBE_START;
            S_BAL:     op <= OP_BAL_ZERO;
            S_SIG_LAG: op <= OP_SIG_UP;
            S_SIG_DSK: begin
                op <= OP_SIG_DSK_SET;
                op_code <= 6'd4;
            end
            S_SIG_LOW: op <= OP_SIG_DOWN;
            S_SIG_FINE: op <= OP_SIG_FINE_SET;
            S_DSK:     op <= OP_DSK_START;
            default:   op <= OP_NONE;
        endcase
    endtask

    task automatic failure(input logic [3:0] cause, input logic [4:0] lane, input logic [2:0] trim,
                           input logic high);
        if (!fail_word[31]) fail_word <= {1'b1, 1'b0, 6'(state), 4'b0, cause, 3'b0, lane,
                                          1'b0, trim, 3'b0, high};
        state <= S_FAIL;
        frames <= '0;
        op <= OP_NONE;
    endtask

    // End of a step, halting first when CTRL.halt_after names it
    task automatic finish_step(input logic [2:0] step, input state_t next);
        if (halt_after == step) begin
            state <= S_HALT;
            resume_state <= next;
            timer <= '0;
            phase <= PH_FINISH;
        end else begin
            enter(next, settle_words);
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_IDLE;
            phase <= PH_SETTLE;
            count <= '0;
            index <= '0;
            timer <= '0;
            zq_ones <= '0;
            frames <= '0;
            wait_words <= '0;
            op <= OP_NONE;
            op_step <= '0;
            op_code <= '0;
            zq_sel <= 1'b0;
            zq_up_write <= 1'b0;
            zq_dn_write <= 1'b0;
            zq_next <= '0;
            fault_local <= '0;
            fault_remote <= '0;
            fault_union <= '0;
            spare_lane <= '0;
            spare_active <= 1'b0;
            fail_word <= '0;
            settled <= 1'b0;
            both_trimmed <= 1'b0;
            resume_state <= S_IDLE;
            quiet_count <= '0;
        end else begin
            if (state == S_GO_SEND || state == S_GO_WAIT) both_trimmed <= 1'b1;
            if (heard_edges)     quiet_count <= '0;
            else if (!far_quiet) quiet_count <= quiet_count + 1'b1;
            op <= OP_NONE;
            zq_up_write <= 1'b0;
            zq_dn_write <= 1'b0;
            if (timer != 24'hffffff) timer <= timer + 1'b1;

            // measurement phases shared by the searching states
            case (phase)
                PH_SETTLE: if (count == '0) begin
                    phase <= PH_DWELL;
                    case (state)
                        S_ZQ_UP, S_ZQ_DN: count <= dwell_zq;
                        S_OFS:            count <= dwell_ofs;
                        S_BAL, S_SIG_DSK, S_SIG_LOW: count <= dwell_bal;
                        S_DSK, S_SIG_FINE: count <= dwell_dsk;
                        default:          count <= dwell_sig;
                    endcase
                end else begin
                    count <= count - 1'b1;
                end
                PH_DWELL: begin
                    if (zq_cmp) zq_ones <= zq_ones + 1'b1;
                    if (count <= 8'd1) phase <= PH_DECIDE;
                    else               count <= count - 1'b1;
                end
                default: ;
            endcase

            if (start) begin
                fail_word <= '0;
                fault_local <= '0;
                fault_remote <= '0;
                fault_union <= '0;
                spare_active <= 1'b0;
                settled <= 1'b0;
                both_trimmed <= 1'b0;
                op <= OP_CLEAR;
                state <= S_IDLE;
                phase <= PH_FINISH;
                count <= 8'd2;
            end else if (timer >= timeout && busy && state != S_HALT) begin
                failure(CAUSE_TIMEOUT, 5'd0, 3'd0, 1'b0);
            // A linked die fails too, so it never reports a link whose far end has failed
            end else if (both_trimmed && (busy || link_up) && heard && heard_kind == MSG_ABORT) begin
                failure(CAUSE_FAR_END, 5'd0, 3'd0, 1'b0);
            end else begin
                case (state)
                    S_IDLE: if (phase == PH_FINISH) begin
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (skip_zq) begin
                            enter(after_zq, settle_words);
                        end else begin
                            enter(S_ZQ_UP, settle_words);
                            zq_sel <= 1'b0;
                            zq_next <= 6'd32;
                            zq_up_write <= 1'b1;
                        end
                    end

                    // STEP 1
                    S_ZQ_UP, S_ZQ_DN: if (phase == PH_DECIDE) begin
                        if (half_step != '0) begin
                            zq_next <= zq_ones > (dwell_zq >> 1)
                                     ? (state == S_ZQ_UP ? zq_up : zq_dn) + half_step
                                     : (state == S_ZQ_UP ? zq_up : zq_dn) - half_step;
                            zq_up_write <= state == S_ZQ_UP;
                            zq_dn_write <= state == S_ZQ_DN;
                            index <= index + 1'b1;
                            phase <= PH_SETTLE;
                            count <= settle_words;
                            zq_ones <= '0;
                        end else if (zq_ones > (dwell_zq >> 1)
                                     ? (state == S_ZQ_UP ? zq_up : zq_dn) == 6'd63
                                     : (state == S_ZQ_UP ? zq_up : zq_dn) == 6'd1) begin
                            failure(CAUSE_RANGE, 5'd0, state == S_ZQ_UP ? TRIM_ZQ_UP : TRIM_ZQ_DN,
                                    zq_ones > (dwell_zq >> 1));
                        end else if (state == S_ZQ_UP) begin
                            enter(S_ZQ_DN, settle_words);
                            zq_sel <= 1'b1;
                            zq_next <= 6'd32;
                            zq_dn_write <= 1'b1;
                        end else begin
                            finish_step(3'd1, after_zq);
                        end
                    end

                    S_QUIET_WAIT: if (far_quiet) enter(first_step, settle_words);

                    S_HALT: if (resume) enter(resume_state, settle_words);

                    // TURN HANDSHAKE, SIDE B BEFORE ITS CALIBRATION
                    S_TURN_WAIT: if (heard && heard_kind == MSG_TURN) begin
                        fault_remote <= heard_map;
                        enter(S_TURN_ACK, '0);
                    end
                    S_TURN_ACK: if (beacon_frame_end) begin
                        if (frames == 3'(ACK_FRAMES - 1)) enter(S_TURN_QUIET, '0);
                        else                               frames <= frames + 1'b1;
                    end
                    S_TURN_QUIET: begin
                        if (heard && heard_kind == MSG_TURN)  enter(S_TURN_ACK, '0);
                        else if (heard_edges)                 wait_words <= '0;
                        else if (wait_words == 16'(QUIET_WORDS))
                            enter(first_calibration(skip_ofs, skip_bal, skip_sig), settle_words);
                        else                                  wait_words <= wait_words + 1'b1;
                    end

                    // STEP 2
                    S_OFS: if (phase == PH_DECIDE) begin
                        op <= OP_OFS_DECIDE;
                        op_step <= ofs_step;
                        if (ofs_step != '0) begin
                            index <= index + 1'b1;
                            phase <= PH_SETTLE;
                            count <= settle_words;
                        end else begin
                            phase <= PH_FINISH;
                            count <= 8'd2;
                        end
                    end else if (phase == PH_FINISH) begin
                        if (count != '0) count <= count - 1'b1;
                        else             finish_step(3'd2, after_ofs);
                    end

                    // STEP 3
                    S_PROBE: if (phase == PH_DECIDE) begin
                        op <= OP_PROBE_LAG;
                        op_code <= 6'(index);
                        if (index + 1'b1 < lag_count) begin
                            index <= index + 1'b1;
                            phase <= PH_SETTLE;
                            count <= '0;
                        end else begin
                            phase <= PH_FINISH;
                            count <= 8'd2;
                        end
                    end else if (phase == PH_FINISH) begin
                        if (count != '0) count <= count - 1'b1;
                        else             enter(S_BAL, settle_words);
                    end
                    S_BAL: if (phase == PH_DECIDE) begin
                        op <= OP_BAL_DECIDE;
                        op_step <= half_step;
                        if (half_step != '0) begin
                            index <= index + 1'b1;
                            phase <= PH_SETTLE;
                            count <= settle_words;
                        end else begin
                            phase <= PH_FINISH;
                            count <= 8'd2;
                        end
                    end else if (phase == PH_FINISH) begin
                        if (count != '0) count <= count - 1'b1;
                        else             finish_step(3'd3, after_bal);
                    end

                    // STEP 4
                    S_SIG_LAG: if (phase == PH_DECIDE) begin
                        op <= OP_SIG_LAG;
                        op_code <= 6'(index);
                        if (index + 1'b1 < lag_count) begin
                            index <= index + 1'b1;
                            phase <= PH_SETTLE;
                            count <= '0;
                        end else begin
                            phase <= PH_FINISH;
                            count <= 8'd2;
                        end
                    end else if (phase == PH_FINISH) begin
                        if (count != '0) count <= count - 1'b1;
                        else             enter(S_SIG_DSK, settle_words);
                    end
                    S_SIG_DSK: if (phase == PH_DECIDE) begin
                        op <= OP_SIG_DSK_EVAL;
                        op_code <= 6'(index * 8 + 4);
                        phase <= PH_FINISH;
                        count <= 8'd1;
                    end else if (phase == PH_FINISH) begin
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (index < 7'd7) begin
                            index <= index + 1'b1;
                            op <= OP_SIG_DSK_SET;
                            op_code <= 6'(index * 8 + 12);
                            phase <= PH_SETTLE;
                            count <= settle_words;
                        end else begin
                            enter(S_SIG_LOW, settle_words);
                        end
                    end
                    S_SIG_LOW: if (phase == PH_DECIDE) begin
                        op <= OP_SIG_LOW_EVAL;
                        phase <= PH_FINISH;
                        count <= 8'd3;
                    end else if (phase == PH_FINISH) begin
                        if (count == 8'd3) op <= OP_SIG_DONE;
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (lane_fault == '0) begin
                            // Only a faulty lane's code is refined, so a die with none skips
                            // the fine sweep and just takes its deskew codes back
                            finish_step(3'd4, S_TURN_SEND);
                            op <= OP_SIG_FINE_DONE;
                        end else begin
                            enter(S_SIG_FINE, settle_words);
                        end
                    end
                    S_SIG_FINE: if (phase == PH_DECIDE) begin
                        op <= OP_SIG_FINE_EVAL;
                        op_code <= 6'(index);
                        phase <= PH_FINISH;
                        count <= 8'd1;
                    end else if (phase == PH_FINISH) begin
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (index < 7'd16) begin
                            index <= index + 1'b1;
                            op <= OP_SIG_FINE_SET;
                            op_code <= 6'(index + 1'b1);
                            phase <= PH_SETTLE;
                            count <= settle_words;
                        end else begin
                            finish_step(3'd4, S_TURN_SEND);
                            op <= OP_SIG_FINE_DONE;
                        end
                    end

                    // TURN HANDSHAKE AFTER CALIBRATION
                    S_TURN_SEND: begin
                        if (timer == '0) fault_local <= local_map;
                        if (!side_b && heard && heard_kind == MSG_ACK) begin
                            enter(S_TURN_LISTEN, '0);
                        end else if (side_b && heard && heard_kind == MSG_GO) begin
                            fault_union <= heard_map;
                            wait_words <= 16'(heard_count) * 16'(FRAME_WORDS);
                            state <= S_GO_WAIT;
                            timer <= '0;
                            phase <= PH_FINISH;
                        end
                    end
                    S_TURN_LISTEN: if (heard && heard_kind == MSG_TURN) begin
                        fault_remote <= heard_map;
                        fault_union <= fault_local | heard_map;
                        enter(S_GO_SEND, '0);
                        frames <= 3'(GO_FRAMES - 1);
                    end

                    // COUNTDOWN TO STEP 5, MAPS CHECKED
                    // Side A checks the union only after its countdown, so side B has heard
                    // it and fails on the same grounds.
                    S_GO_SEND: if (beacon_frame_end) begin
                        if (frames != '0)
                            frames <= frames - 1'b1;
                        else if ($countones(fault_union) > 1)
                            failure(CAUSE_FAULTS, first_lane(fault_union), 3'd0, 1'b0);
                        else if (unforgiven != '0)
                            failure(CAUSE_RANGE, bad_lane, lane_range_trim[bad_lane*3 +: 3],
                                    lane_range_high[bad_lane]);
                        else
                            enter(S_DSK_WAIT, '0);
                    end
                    S_GO_WAIT: begin
                        if (timer == 24'd1 && fault_union != union_next)
                            failure(CAUSE_MAPS, first_lane(fault_union ^ union_next), 3'd0, 1'b0);
                        else if (timer == 24'd1 && $countones(fault_union) > 1)
                            failure(CAUSE_FAULTS, first_lane(fault_union), 3'd0, 1'b0);
                        else if (timer == 24'd1 && unforgiven != '0)
                            failure(CAUSE_RANGE, bad_lane, lane_range_trim[bad_lane*3 +: 3],
                                    lane_range_high[bad_lane]);
                        else if (timer > 24'd1 && wait_words == '0)
                            enter(S_DSK_WAIT, '0);
                        else if (timer > 24'd1)
                            wait_words <= wait_words - 1'b1;
                    end

                    // STEP 5
                    S_DSK_WAIT: begin
                        if (timer == '0) begin
                            spare_active <= fault_union != '0 && !fault_union[LANES-1];
                            spare_lane <= first_lane(fault_union);
                        end
                        if (wait_words == {7'd0, settle_words, 1'b0} + 16'd32)
                            if (skip_dsk) enter(S_ALIGN, '0);
                            else          enter(S_DSK, settle_words);
                        else
                            wait_words <= wait_words + 1'b1;
                    end
                    S_DSK: if (phase == PH_DECIDE) begin
                        op <= OP_DSK_EVAL;
                        op_code <= 6'(index);
                        if (index != 7'd63) begin
                            index <= index + 1'b1;
                            phase <= PH_SETTLE;
                            count <= settle_words;
                        end else begin
                            phase <= PH_FINISH;
                            count <= 8'd3;
                        end
                    end else if (phase == PH_FINISH) begin
                        if (count == 8'd3) op <= OP_DSK_DONE;
                        if (count != '0) begin
                            count <= count - 1'b1;
                        end else if (unforgiven != '0) begin
                            failure(CAUSE_RANGE, bad_lane, lane_range_trim[bad_lane*3 +: 3],
                                    lane_range_high[bad_lane]);
                        end else begin
                            enter(S_ALIGN, '0);
                        end
                    end
                    // The far end's start word can arrive before ours leaves, so the link
                    // comes up only once both have happened
                    S_ALIGN: begin
                        if (all_started && !settled) begin
                            settled <= 1'b1;
                            if (skewed) failure(CAUSE_SKEW, first_lane(lanes_expected
                                                & ~lane_start_now), 3'd0, 1'b0);
                        end else if (settled
                                     && wait_words >= 16'(marker_words) + 16'(START_COUNT)) begin
                            enter(S_LINK, '0);
                        end
                        if (wait_words != 16'hffff) wait_words <= wait_words + 1'b1;
                    end

                    // A bounded number of ABORT frames, then quiet, so a restarted far end
                    // can calibrate
                    S_FAIL: if (beacon_send && beacon_frame_end) frames <= frames + 1'b1;

                    default: ;
                endcase
            end
        end
    end

    // OUTPUTS
    always_comb begin
        case (state)
            S_OFS, S_PROBE, S_BAL, S_SIG_LAG, S_SIG_DSK, S_SIG_LOW, S_SIG_FINE, S_DSK: measure = 1'b1;
            default: measure = 1'b0;
        endcase
        // Counts are held outside the searches for LANE_COUNT
        acc_clear = phase == PH_SETTLE && measure;
        acc_enable = phase == PH_DWELL && measure;
        case (state)
            S_BAL:                lag_select = LAG_ECHO;
            S_SIG_DSK, S_SIG_LOW, S_SIG_FINE: lag_select = LAG_SIGNATURE;
            default:              lag_select = LAG_SWEEP;
        endcase
    end

    assign sweep_lag = 6'(index);
    assign start_index = 2'(wait_words - 16'(marker_words));

    always_comb begin
        beacon_send = 1'b0;
        beacon_kind = MSG_TURN;
        beacon_count = '0;
        beacon_map = '0;
        tx_mode = TX_QUIET;
        data_phase = DATA_PRBS;
        case (state)
            S_TURN_ACK: begin
                beacon_send = 1'b1;
                beacon_kind = MSG_ACK;
                tx_mode = TX_BEACON;
            end
            S_TURN_SEND: begin
                beacon_send = 1'b1;
                beacon_kind = MSG_TURN;
                beacon_map = local_map;
                tx_mode = TX_BEACON;
            end
            S_FAIL: if (both_trimmed && frames != 3'(ABORT_FRAMES)) begin
                beacon_send = 1'b1;
                beacon_kind = MSG_ABORT;
                tx_mode = TX_BEACON;
            end
            S_GO_SEND: begin
                beacon_send = 1'b1;
                beacon_kind = MSG_GO;
                beacon_count = frames;
                beacon_map = fault_union;
                tx_mode = TX_BEACON;
            end
            S_PROBE, S_BAL, S_SIG_LAG, S_SIG_DSK, S_SIG_LOW, S_SIG_FINE, S_DSK_WAIT, S_DSK:
                tx_mode = TX_TRAIN;
            S_ALIGN: begin
                tx_mode = TX_DATA;
                if (wait_words < 16'(marker_words))
                    data_phase = DATA_MARKER;
                else if (wait_words < 16'(marker_words) + 16'(START_COUNT))
                    data_phase = DATA_START;
            end
            S_LINK: tx_mode = TX_DATA;
            default: ;
        endcase
        case (state)
            S_DSK_WAIT, S_DSK, S_ALIGN, S_LINK: idle = fault_union;
            default: idle = tx_mode == TX_QUIET ? '1 : '0;
        endcase
    end

    assign align_enable = state == S_ALIGN || state == S_LINK;
    assign align_settle = state == S_ALIGN && all_started && !settled && !start;
    assign check_load = align_settle;
    assign check_run = (state == S_ALIGN && settled) || state == S_LINK;
    assign busy = state != S_IDLE && state != S_LINK && state != S_FAIL;
    assign halted = state == S_HALT;
    assign far_quiet = quiet_count == ($bits(quiet_count))'(QUIET_WORDS);
    assign train_done = state == S_LINK;
    assign train_fail = state == S_FAIL;
    assign link_up = state == S_LINK;

endmodule
