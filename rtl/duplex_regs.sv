// APB registers holding every lane's codes, training control, status and results.
module duplex_regs #(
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
    parameter logic [23:0] TIMEOUT = 24'd16384
) (
    input  logic                 clk,
    input  logic                 rst_n,

    // APB
    input  logic                 psel,
    input  logic                 penable,
    input  logic                 pwrite,
    input  logic [11:0]          paddr,
    input  logic [31:0]          pwdata,
    output logic [31:0]          prdata,
    output logic                 pready,
    output logic                 pslverr,

    // control
    output logic                 start,
    output logic [4:0]           skip,
    output logic                 clear_errors,
    output logic                 resume,
    output logic [2:0]           halt_after,
    output logic [1:0]           count_view,
    output logic [1:0]           tx_pattern,
    output logic [15:0]          tx_word,
    output logic                 repair_force,
    output logic [4:0]           repair_lane,
    output logic [7:0]           settle_words,
    output logic [7:0]           dwell_zq,
    output logic [7:0]           dwell_ofs,
    output logic [7:0]           dwell_bal,
    output logic [7:0]           dwell_sig,
    output logic [7:0]           dwell_dsk,
    output logic [7:0]           marker_words,
    output logic [3:0]           lag_base,
    output logic [6:0]           lag_count,
    output logic [23:0]          timeout,

    // codes, with the sequencer's writes
    output logic [5:0]           zq_up,
    output logic [5:0]           zq_dn,
    input  logic                 zq_up_write,
    input  logic                 zq_dn_write,
    input  logic [5:0]           zq_next,
    output logic [LANES*7-1:0]   ofs_a,
    output logic [LANES*7-1:0]   ofs_b,
    output logic [LANES*6-1:0]   bal,
    output logic [LANES*6-1:0]   dsk,
    output logic [LANES-1:0]     tx_idle,
    input  logic [LANES-1:0]     ofs_a_write,
    input  logic [LANES-1:0]     ofs_b_write,
    input  logic [LANES-1:0]     bal_write,
    input  logic [LANES-1:0]     dsk_write,
    input  logic [LANES*7-1:0]   ofs_a_next,
    input  logic [LANES*7-1:0]   ofs_b_next,
    input  logic [LANES*6-1:0]   bal_next,
    input  logic [LANES*6-1:0]   dsk_next,
    input  logic                 idle_write,
    input  logic [LANES-1:0]     idle_next,

    // status and results
    input  logic                 side_b,
    input  logic [5:0]           state,
    input  logic                 busy,
    input  logic                 halted,
    input  logic                 far_quiet,
    input  logic                 train_done,
    input  logic                 train_fail,
    input  logic                 link_up,
    input  logic [31:0]          fail_word,
    input  logic [LANES-1:0]     fault_local,
    input  logic [LANES-1:0]     fault_remote,
    input  logic [LANES-1:0]     fault_union,
    input  logic [4:0]           spare_lane,
    input  logic                 spare_active,
    input  logic [LANES-1:0]     lane_range,
    input  logic [31:0]          check_bits,
    input  logic [LANES*32-1:0]  lane_sig,
    input  logic [LANES*32-1:0]  lane_errors,
    input  logic [LANES*32-1:0]  lane_align,
    input  logic [LANES*32-1:0]  lane_count
);

    import duplex_regs_pkg::*;

    // ACCESS DECODE
    wire        write = psel && penable && pwrite;
    wire        read = psel && !pwrite;
    wire [4:0]  lane = paddr[6:2];
    wire        lane_ok = 32'(lane) < LANES && paddr[1:0] == 2'b00;
    wire [11:0] array_base = {paddr[11:7], 7'b0};

    logic [31:0] ctrl;
    logic        auto_pending;

    // CONTROL AND TIMING
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl <= '0;
            ctrl[CTRL_AUTO_START] <= AUTO_START;
            auto_pending <= 1'b1;
            start <= 1'b0;
            clear_errors <= 1'b0;
            resume <= 1'b0;
            tx_pattern <= '0;
            tx_word <= '0;
            repair_force <= 1'b0;
            repair_lane <= '0;
            settle_words <= SETTLE;
            dwell_zq <= DWELL_ZQ;
            dwell_ofs <= DWELL_OFS;
            dwell_bal <= DWELL_BAL;
            dwell_sig <= DWELL_SIG;
            dwell_dsk <= DWELL_DSK;
            marker_words <= MARKER_WORDS;
            lag_base <= LAG_BASE;
            lag_count <= LAG_COUNT;
            timeout <= TIMEOUT;
        end else begin
            auto_pending <= 1'b0;
            start <= auto_pending && ctrl[CTRL_AUTO_START];
            clear_errors <= 1'b0;
            resume <= 1'b0;
            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        ctrl <= pwdata & 32'h0030_1f72;
                        start <= pwdata[CTRL_START];
                        clear_errors <= pwdata[CTRL_CLEAR_ERRORS];
                        resume <= pwdata[CTRL_RESUME];
                    end
                    ADDR_REPAIR: begin
                        repair_lane <= pwdata[REPAIR_FORCE_LANE +: 5];
                        repair_force <= pwdata[REPAIR_FORCE];
                    end
                    ADDR_TX_OVERRIDE: begin
                        tx_pattern <= pwdata[TX_OVERRIDE_PATTERN +: 2];
                        tx_word <= pwdata[TX_OVERRIDE_WORD +: 16];
                    end
                    ADDR_SETTLE: settle_words <= pwdata[7:0];
                    ADDR_DWELL: {dwell_sig, dwell_bal, dwell_ofs, dwell_zq} <= pwdata;
                    ADDR_DWELL2: begin
                        dwell_dsk <= pwdata[DWELL2_DSK +: 8];
                        marker_words <= pwdata[DWELL2_MARKER +: 8];
                        lag_base <= pwdata[DWELL2_LAG_BASE +: 4];
                        lag_count <= pwdata[DWELL2_LAG_COUNT +: 7];
                    end
                    ADDR_TIMEOUT: timeout <= pwdata[23:0];
                    default: ;
                endcase
            end
        end
    end

    assign skip = ctrl[CTRL_SKIP_DSK:CTRL_SKIP_ZQ];
    assign halt_after = ctrl[CTRL_HALT_AFTER +: 3];
    assign count_view = ctrl[CTRL_COUNT_VIEW +: 2];

    // CODES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_up <= 6'd32;
            zq_dn <= 6'd32;
        end else begin
            if (write && paddr == ADDR_ZQ) begin
                zq_up <= pwdata[ZQ_ZQ_UP +: 6];
                zq_dn <= pwdata[ZQ_ZQ_DN +: 6];
            end
            if (zq_up_write) zq_up <= zq_next;
            if (zq_dn_write) zq_dn <= zq_next;
        end
    end

    for (genvar i = 0; i < LANES; i++) begin : g_lane
        wire mine = write && array_base == ADDR_LANE_CODE && lane == 5'(i) && paddr[1:0] == 2'b00;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                ofs_a[i*7 +: 7] <= '0;
                ofs_b[i*7 +: 7] <= '0;
                bal[i*6 +: 6] <= '0;
                dsk[i*6 +: 6] <= 6'd32;
                tx_idle[i] <= 1'b1;
            end else begin
                if (mine) begin
                    ofs_a[i*7 +: 7] <= pwdata[LANE_CODE_OFS_A +: 7];
                    ofs_b[i*7 +: 7] <= pwdata[LANE_CODE_OFS_B +: 7];
                    bal[i*6 +: 6] <= pwdata[LANE_CODE_BAL +: 6];
                    dsk[i*6 +: 6] <= pwdata[LANE_CODE_DSK +: 6];
                    tx_idle[i] <= pwdata[LANE_CODE_TX_IDLE];
                end
                if (ofs_a_write[i]) ofs_a[i*7 +: 7] <= ofs_a_next[i*7 +: 7];
                if (ofs_b_write[i]) ofs_b[i*7 +: 7] <= ofs_b_next[i*7 +: 7];
                if (bal_write[i])   bal[i*6 +: 6] <= bal_next[i*6 +: 6];
                if (dsk_write[i])   dsk[i*6 +: 6] <= dsk_next[i*6 +: 6];
                if (idle_write)     tx_idle[i] <= idle_next[i];
            end
        end
    end

    // READ
    logic [31:0] value;
    logic        found;

    always_comb begin
        value = '0;
        found = 1'b1;
        case (paddr)
            ADDR_ID:           value = {16'h4450, 8'd2, 8'(LANES)};
            ADDR_CTRL:         value = ctrl;
            ADDR_STATUS:       value = {18'b0, state, 1'b0, far_quiet, halted, side_b, busy, link_up, train_fail,
                                        train_done};
            ADDR_FAIL:         value = fail_word;
            ADDR_ZQ:           value = {18'b0, zq_dn, 2'b0, zq_up};
            ADDR_FAULT_LOCAL:  value = 32'(fault_local);
            ADDR_FAULT_REMOTE: value = 32'(fault_remote);
            ADDR_FAULT_UNION:  value = 32'(fault_union);
            ADDR_REPAIR:       value = {7'b0, repair_force, 3'b0, repair_lane, 7'b0, spare_active, 3'b0,
                                        spare_lane};
            ADDR_RANGE:        value = 32'(lane_range);
            ADDR_CHECK_BITS:   value = check_bits;
            ADDR_SETTLE:       value = {24'b0, settle_words};
            ADDR_DWELL:        value = {dwell_sig, dwell_bal, dwell_ofs, dwell_zq};
            ADDR_DWELL2:       value = {1'b0, lag_count, 4'b0, lag_base, marker_words, dwell_dsk};
            ADDR_TIMEOUT:      value = {8'b0, timeout};
            ADDR_TX_OVERRIDE:  value = {tx_word, 14'b0, tx_pattern};
            default: begin
                found = 1'b0;
                if (lane_ok) begin
                    found = 1'b1;
                    case (array_base)
                        ADDR_LANE_CODE:  value = {tx_idle[lane], 1'b0, dsk[lane*6 +: 6], 2'b0,
                                                  bal[lane*6 +: 6], 1'b0, ofs_b[lane*7 +: 7],
                                                  1'b0, ofs_a[lane*7 +: 7]};
                        ADDR_LANE_SIG:   value = lane_sig[lane*32 +: 32];
                        ADDR_LANE_ERR:   value = lane_errors[lane*32 +: 32];
                        ADDR_LANE_ALIGN: value = lane_align[lane*32 +: 32];
                        ADDR_LANE_COUNT: value = lane_count[lane*32 +: 32];
                        default:         found = 1'b0;
                    endcase
                end
            end
        endcase
    end

    assign prdata = read ? value : '0;
    assign pready = 1'b1;
    assign pslverr = psel && penable && !found;

endmodule
