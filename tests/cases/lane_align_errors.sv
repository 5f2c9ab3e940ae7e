// Word alignment of one lane against a clean copy, with random bit errors in the received stream.
`timescale 1ns/1ps
module lane_align_errors;

    parameter int TRIALS = 100;
    parameter int PPM = 1600;            // bit error chance, parts per million

    localparam int MARKERS = 64;
    localparam int BITS = 16 * (16 + 40 + MARKERS + duplex_pkg::START_COUNT + 40);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [15:0] raw_noisy, raw_clean;
    logic        start_noisy, start_clean;
    logic [3:0]  slip_noisy, slip_clean;

    lane_align u_noisy (
        .clk(clk), .rst_n(rst_n), .enable(enable), .raw(raw_noisy), .settle(1'b0), .locked(),
        .started(), .start_now(start_noisy), .age(), .slip(slip_noisy), .delay(), .last(), .word()
    );

    lane_align u_clean (
        .clk(clk), .rst_n(rst_n), .enable(enable), .raw(raw_clean), .settle(1'b0), .locked(),
        .started(), .start_now(start_clean), .age(), .slip(slip_clean), .delay(), .last(), .word()
    );

    always #1 clk = ~clk;

    // STREAM
    // Random bits at a random phase and for 0 to 39 words, the markers, the start words and
    // random bits again, then the same stream with errors
    bit clean [BITS];
    bit noisy [BITS];
    int count;

    task automatic put(input logic [15:0] word);
        for (int b = 0; b < 16; b++) clean[count++] = word[b];
    endtask

    task automatic make_stream(output int errors);
        count = 0;
        repeat ($urandom % 16) clean[count++] = 1'($urandom);
        repeat (16 * ($urandom % 40)) clean[count++] = 1'($urandom);
        repeat (MARKERS) put(duplex_pkg::MARKER);
        for (int k = 0; k < duplex_pkg::START_COUNT; k++) put(duplex_pkg::START_WORDS[16*k +: 16]);
        repeat (16 * 40) clean[count++] = 1'($urandom);
        errors = 0;
        for (int i = 0; i < count; i++) begin
            noisy[i] = clean[i] ^ (($urandom % 1000000) < PPM);
            if (noisy[i] != clean[i]) errors++;
        end
    endtask

    // TRIALS
    // A trial passes when the noisy lane starts on the clean lane's cycle at its slip
    initial begin
        int errors, total, passed, missed, wrong, first_noisy, first_clean;
        total = 0;
        passed = 0;
        missed = 0;
        wrong = 0;
        for (int trial = 0; trial < TRIALS; trial++) begin
            make_stream(errors);
            total += errors;
            rst_n = 1'b0;
            enable = 1'b0;
            @(posedge clk);
            #0.1 rst_n = 1'b1;
            @(posedge clk);
            #0.1 enable = 1'b1;
            first_noisy = -1;
            first_clean = -1;
            for (int cycle = 0; cycle < count / 16; cycle++) begin
                for (int b = 0; b < 16; b++) begin
                    raw_noisy[b] = noisy[16 * cycle + b];
                    raw_clean[b] = clean[16 * cycle + b];
                end
                @(posedge clk);
                #0.1;
                if (start_noisy && first_noisy < 0) first_noisy = cycle;
                if (start_clean && first_clean < 0) first_clean = cycle;
            end
            if (first_clean < 0)               $display("clean lane never started in trial %0d", trial);
            else if (first_noisy < 0)          missed++;
            else if (first_noisy == first_clean && slip_noisy == slip_clean) passed++;
            else                               wrong++;
        end
        $display("trials = %0d", TRIALS);
        $display("bit_errors = %0d", total);
        $display("passed = %0d", passed);
        $display("missed = %0d", missed);
        $display("wrong = %0d", wrong);
        $finish;
    end

endmodule
