`timescale 1ns / 10ps

// sar_core against the all-flop reference, compared at every half clock
module sar_core_tb;

    parameter int RandomFrames = 2000;
    parameter int Seed = 20261225;

    localparam real Half = 25.0;

    int seed = Seed;

    logic gclk = 1'b0;
    logic rst_n = 1'b1;
    logic cmpp = 1'b0;
    logic cmpn = 1'b1;

    typedef struct packed {
        logic       track;
        logic       track_top;
        logic       run;
        logic       cmp_clk;
        logic [9:0] dacp;
        logic [9:0] dacn;
        logic [9:0] data;
        logic       done;
    } ports_t;

    ports_t expected;
    ports_t actual;

    sar_core_reference reference (
        .gclk(gclk), .rst_n(rst_n), .cmpp(cmpp), .cmpn(cmpn),
        .track(expected.track), .track_top(expected.track_top), .run(expected.run),
        .cmp_clk(expected.cmp_clk), .dacp(expected.dacp), .dacn(expected.dacn),
        .data(expected.data), .done(expected.done)
    );

    sar_core dut (
        .gclk(gclk), .rst_n(rst_n), .cmpp(cmpp), .cmpn(cmpn),
        .track(actual.track), .track_top(actual.track_top), .run(actual.run),
        .cmp_clk(actual.cmp_clk), .dacp(actual.dacp), .dacn(actual.dacn),
        .data(actual.data), .done(actual.done)
    );

    // Comparator model
    // Directed mode answers bit by bit from answers, MSB first. Random mode resolves
    // late, sometimes through a wrong value or to an invalid pair, and holds while
    // CMP_CLK is low, as the comparator's output latch does.
    logic       random_mode = 1'b0;
    logic [9:0] answers = '0;
    int         decision_index = 0;

    always @(posedge expected.track_top) begin
        decision_index = 0;
    end

    always @(posedge expected.cmp_clk) begin
        if (random_mode) begin
            #(1 + $urandom(seed) % 8);
            if ($urandom(seed) % 4 == 0) begin
                {cmpp, cmpn} = $urandom(seed);
                #(1 + $urandom(seed) % 8);
            end
            if ($urandom(seed) % 16 == 0) begin
                {cmpp, cmpn} = $urandom(seed);
            end else begin
                cmpp = $urandom(seed);
                cmpn = !cmpp;
            end
        end else begin
            #(2);
            cmpp = (decision_index < 10) ? answers[9 - decision_index] : 1'b0;
            cmpn = !cmpp;
            decision_index++;
        end
    end

    // Checks
    int frames = 0;
    int halves = 0;
    int mismatches = 0;
    int wrong_codes = 0;
    logic [9:0] last_code;

    always @(posedge expected.done) begin
        frames++;
    end

    task automatic compare();
        halves++;
        if (actual !== expected) begin
            mismatches++;
            if (mismatches <= 10) begin
                $display("%0t gclk %b rst_n %b: expected %h, got %h", $realtime, gclk, rst_n,
                    expected, actual);
            end
        end
        if (expected.done) begin
            last_code = expected.data;
        end
    endtask

    // One half clock: edge, then a compare just before the next edge
    task automatic half_clock();
        gclk = !gclk;
        #(Half * 0.8);
        compare();
        #(Half * 0.2);
    endtask

    task automatic clocks(input int count);
        repeat (2 * count) half_clock();
    endtask

    task automatic reset_pulse();
        #(Half * 0.1) rst_n = 1'b0;
        #(Half * 0.3);
        compare();
        rst_n = 1'b1;
        #(Half * 0.6);
    endtask

    int resets = 0;

    initial begin
        $timeformat(-9, 2, " ns", 12);

        reset_pulse();

        // Every answer pattern, one frame each; the code must equal the answers
        for (int pattern = 0; pattern < 1024; pattern++) begin
            answers = pattern;
            clocks(20);
            if (last_code !== answers) begin
                wrong_codes++;
                if (wrong_codes <= 10) begin
                    $display("answers %b gave code %b", answers, last_code);
                end
            end
        end

        // Reset in either half of every clock of a frame
        for (int position = 0; position < 40; position++) begin
            answers = 10'b10_1010_1010 ^ position;
            repeat (position) half_clock();
            reset_pulse();
            resets++;
            clocks(25);
        end

        // Random decisions, pauses of a half clock and resets at random points
        random_mode = 1'b1;
        frames = 0;
        while (frames < RandomFrames) begin
            if ($urandom(seed) % 16 != 0) begin
                gclk = !gclk;
            end
            #(Half / 5);
            if (rst_n && $urandom(seed) % 400 == 0) begin
                rst_n = 1'b0;
                resets++;
            end else if (!rst_n && $urandom(seed) % 2 == 0) begin
                rst_n = 1'b1;
            end
            #(Half * 0.6);
            compare();
            #(Half * 0.2);
        end

        $display("%0d random frames, %0d halves, %0d resets, %0d wrong codes, %0d mismatches",
            frames, halves, resets, wrong_codes, mismatches);
        if (mismatches != 0 || wrong_codes != 0) begin
            $fatal(1, "sar_core differs from the reference");
        end
        $display("PASS");
        $finish;
    end

endmodule
