// Two dies of the duplex PHY facing each other, with their clocks and receive registers.
`timescale 1ps/1ps

module duplex_pair #(
    parameter int          LANES = 17,
    parameter logic [7:0]  SETTLE = 8'd12,
    parameter logic [3:0]  LAG_BASE = 4'd4,
    parameter logic [23:0] TIMEOUT = 24'd16384,
    parameter logic [7:0]  DWELL_SIG = 8'd4,
    parameter logic [7:0]  DWELL_ZQ = 8'd8
) ();

    localparam int PROBE = 35;  // per lane: tx_idle, dsk, ofs_b, ofs_a, bal, tx_d

    // CLOCKS
    // Each die runs its own 1 and 2 GHz pair from one process, so a word edge and its serial
    // edge change in the same time step and flops on either see the same old values.
    integer phase_b = 137;      // die B's clocks lag die A's (ps)
    integer delay_ab = 180;     // die A's forwarded clock to die B's rx_clk2g (ps)
    integer delay_ba = 180;     // die B's forwarded clock to die A's rx_clk2g (ps)

    logic clk_ser_a = 1'b0, clk_word_a = 1'b0;
    logic clk_ser_b = 1'b0, clk_word_b = 1'b0;
    logic rx_clk2g_a = 1'b0, rx_clk2g_b = 1'b0;

    initial begin
        void'($value$plusargs("phase_b=%d", phase_b));
        void'($value$plusargs("delay_ab=%d", delay_ab));
        void'($value$plusargs("delay_ba=%d", delay_ba));
    end

    initial forever begin
        #250 clk_ser_a = 1'b1;
        clk_word_a = ~clk_word_a;
        #250 clk_ser_a = 1'b0;
    end

    initial begin
        #1;
        #(phase_b - 1);
        forever begin
            #250 clk_ser_b = 1'b1;
            clk_word_b = ~clk_word_b;
            #250 clk_ser_b = 1'b0;
        end
    end

    always @(clk_ser_b) rx_clk2g_a <= #(delay_ba) clk_ser_b;
    always @(clk_ser_a) rx_clk2g_b <= #(delay_ab) clk_ser_a;

    // BENCH-DRIVEN INPUTS
    logic rst_n_a = 1'b0, rst_n_b = 1'b0;
    logic zq_cmp_a = 1'b0, zq_cmp_b = 1'b0;
    logic [LANES*8-1:0] rx_next_a = '0, rx_next_b = '0;
    logic [LANES*8-1:0] rx_d_a = '0, rx_d_b = '0;

    // Written by the bench at die A's serial edge, taken on each die's receive clock
    always @(negedge rx_clk2g_a) rx_d_a <= rx_next_a;
    always @(negedge rx_clk2g_b) rx_d_b <= rx_next_b;

    logic psel_a = 1'b0, penable_a = 1'b0, pwrite_a = 1'b0;
    logic [11:0] paddr_a = '0;
    logic [31:0] pwdata_a = '0;
    logic psel_b = 1'b0, penable_b = 1'b0, pwrite_b = 1'b0;
    logic [11:0] paddr_b = '0;
    logic [31:0] pwdata_b = '0;

    // DIE OUTPUTS
    logic [31:0] prdata_a, prdata_b;
    logic pready_a, pready_b, pslverr_a, pslverr_b;
    logic [LANES*8-1:0] tx_d_a, tx_d_b;
    logic [5:0] zq_up_a, zq_dn_a, zq_up_b, zq_dn_b;
    logic zq_sel_a, zq_sel_b;
    logic [LANES*6-1:0] bal_a, bal_b, dsk_a, dsk_b;
    logic [LANES*7-1:0] ofs_a_a, ofs_b_a, ofs_a_b, ofs_b_b;
    logic [LANES-1:0] tx_idle_a, tx_idle_b;
    logic train_done_a, train_fail_a, link_up_a;
    logic train_done_b, train_fail_b, link_up_b;

    duplex_phy #(
        .LANES(LANES), .SETTLE(SETTLE), .LAG_BASE(LAG_BASE), .TIMEOUT(TIMEOUT), .DWELL_SIG(DWELL_SIG),
        .DWELL_ZQ(DWELL_ZQ)
    ) die_a (
        .clk_word(clk_word_a), .clk_ser(clk_ser_a), .rst_n(rst_n_a), .side_b(1'b0),
        .psel(psel_a), .penable(penable_a), .pwrite(pwrite_a), .paddr(paddr_a), .pwdata(pwdata_a),
        .prdata(prdata_a), .pready(pready_a), .pslverr(pslverr_a),
        .tx_d(tx_d_a), .rx_clk2g(rx_clk2g_a), .rx_d(rx_d_a),
        .zq_up(zq_up_a), .zq_dn(zq_dn_a), .zq_sel(zq_sel_a), .zq_cmp(zq_cmp_a),
        .bal(bal_a), .ofs_a(ofs_a_a), .ofs_b(ofs_b_a), .dsk(dsk_a), .tx_idle(tx_idle_a),
        .train_done(train_done_a), .train_fail(train_fail_a), .link_up(link_up_a)
    );

    duplex_phy #(
        .LANES(LANES), .SETTLE(SETTLE), .LAG_BASE(LAG_BASE), .TIMEOUT(TIMEOUT), .DWELL_SIG(DWELL_SIG),
        .DWELL_ZQ(DWELL_ZQ)
    ) die_b (
        .clk_word(clk_word_b), .clk_ser(clk_ser_b), .rst_n(rst_n_b), .side_b(1'b1),
        .psel(psel_b), .penable(penable_b), .pwrite(pwrite_b), .paddr(paddr_b), .pwdata(pwdata_b),
        .prdata(prdata_b), .pready(pready_b), .pslverr(pslverr_b),
        .tx_d(tx_d_b), .rx_clk2g(rx_clk2g_b), .rx_d(rx_d_b),
        .zq_up(zq_up_b), .zq_dn(zq_dn_b), .zq_sel(zq_sel_b), .zq_cmp(zq_cmp_b),
        .bal(bal_b), .ofs_a(ofs_a_b), .ofs_b(ofs_b_b), .dsk(dsk_b), .tx_idle(tx_idle_b),
        .train_done(train_done_b), .train_fail(train_fail_b), .link_up(link_up_b)
    );

    // PROBES
    // One wide vector a die, so the bench reads everything it needs in one access a cycle
    logic [LANES*PROBE-1:0] lanes_a, lanes_b;
    logic [15:0] status_a, status_b;

    for (genvar i = 0; i < LANES; i++) begin : g_probe
        assign lanes_a[i*PROBE +: PROBE] = {tx_idle_a[i], dsk_a[i*6 +: 6], ofs_b_a[i*7 +: 7],
                                            ofs_a_a[i*7 +: 7], bal_a[i*6 +: 6], tx_d_a[i*8 +: 8]};
        assign lanes_b[i*PROBE +: PROBE] = {tx_idle_b[i], dsk_b[i*6 +: 6], ofs_b_b[i*7 +: 7],
                                            ofs_a_b[i*7 +: 7], bal_b[i*6 +: 6], tx_d_b[i*8 +: 8]};
    end

    assign status_a = {link_up_a, train_fail_a, train_done_a, zq_sel_a, zq_dn_a, zq_up_a};
    assign status_b = {link_up_b, train_fail_b, train_done_b, zq_sel_b, zq_dn_b, zq_up_b};

endmodule
