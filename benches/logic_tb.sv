`timescale 1ns / 1ps

// sar_wake and sar_core around a model of the analog part, self-checking
module logic_tb;

    parameter int Seed = 20261226;
    parameter int RandomEpisodes = 80;

    localparam real Period = 50.0;
    localparam int FrameClocks = 20;
    localparam int SyncClocks = 2;
    localparam int FastClocks = 6;
    localparam int MaxMessages = 20;

    // RST_N delay of logic_pair
    localparam real ResetDelay = 0.3;
    localparam real DecisionDelay = 3.0;

    // Cell delays of a netlist run move edges by well under this
    localparam real Tolerance = 1.0;

    int seed = Seed;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic gclk;
    logic rst_n;
    logic core_rst_n;
    logic sleep;
    logic fast;
    logic cmpp = 1'b0;
    logic cmpn = 1'b1;
    logic track;
    logic track_top;
    logic run;
    logic cmp_clk;
    logic [9:0] dacp;
    logic [9:0] dacn;
    wire [9:0] data;
    logic done;

    logic_pair pair (
        .clk(clk), .en(en), .cmpp(cmpp), .cmpn(cmpn), .gclk(gclk), .rst_n(rst_n),
        .core_rst_n(core_rst_n), .sleep(sleep), .fast(fast), .track(track),
        .track_top(track_top), .run(run), .cmp_clk(cmp_clk), .dacp(dacp), .dacn(dacn),
        .data(data), .done(done)
    );

    always #(Period / 2) clk = !clk;

    // Analog model
    // The top plates hold (code - 512) Vref / 512 - vin from the sampling instant on, in LSB
    // units here. CMPP high means that the input is above the trial level, and the output
    // latch holds the decision while CMP_CLK is low.
    real vin_lsb = 0.0;
    real sampled_lsb = 0.0;
    int expected_codes[$];

    function automatic int ideal_code(real level);
        int code;
        code = $rtoi($floor(level + 512.0));
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    always @(negedge track_top) begin
        if (core_rst_n === 1'b1) begin
            sampled_lsb = vin_lsb;
            expected_codes.push_back(ideal_code(vin_lsb));
        end
    end

    always @(posedge cmp_clk) begin
        #(DecisionDelay);
        cmpp = sampled_lsb > ($itor(dacp) - 512.0);
        cmpn = !cmpp;
    end

    // Failure log
    int failures = 0;
    int frames = 0;

    function automatic bit near(input real interval, input real expected);
        return interval > expected - Tolerance && interval < expected + Tolerance;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= MaxMessages) begin
            $display("%t  FAIL %s", $realtime, message);
        end
    endtask

    // Clock count since EN rose. An EN rise while CLK is high gives a short GCLK pulse, which
    // only the synchronizer's first flop may take, so RST_N then rises after one or two whole
    // clocks and every later event follows from that clock.
    int clocks_since_en = 0;
    bit en_pulse = 1'b0;
    int release_clock = -1;
    realtime en_rise_time = 0;
    realtime en_fall_time = -1;
    realtime en_change_time = 0;
    realtime last_done = -1;
    bit first_done = 1'b0;
    int decisions = 0;

    always @(posedge en) begin
        en_rise_time = $realtime;
        en_pulse = clk;
        clocks_since_en = 0;
        release_clock = -1;
        first_done = 1'b1;
        decisions = 0;
    end

    always @(negedge en) begin
        en_fall_time = $realtime;
        expected_codes.delete();
    end

    always @(posedge clk) begin
        if (en) clocks_since_en++;
    end

    // Short GCLK pulse at EN rising: the synchronizer's second flop must not take it
    always @(negedge gclk) begin
        if (en && en_pulse && clocks_since_en == 0 && rst_n !== 1'b0) begin
            fail("RST_N left reset on the short GCLK pulse of EN rising");
        end
    end

    // RST_N, FAST and SLEEP against EN
    always @(posedge rst_n) begin
        if (!(clocks_since_en == SyncClocks || (en_pulse && clocks_since_en == SyncClocks - 1))) begin
            fail($sformatf("RST_N rose %0d clocks after EN", clocks_since_en));
        end
        release_clock = clocks_since_en;
    end

    always @(negedge fast) begin
        if (en && (release_clock < 0 || clocks_since_en != release_clock + FastClocks)) begin
            fail($sformatf("FAST fell %0d clocks after EN, RST_N at %0d", clocks_since_en,
                release_clock));
        end
    end

    task automatic check_wake();
        if (sleep !== !en) fail($sformatf("SLEEP is %b with EN %b", sleep, en));
        if (gclk !== (clk & en)) fail($sformatf("GCLK is %b with CLK %b and EN %b", gclk, clk, en));
        if (!en) begin
            if (rst_n !== 1'b0) fail($sformatf("RST_N is %b with EN low", rst_n));
            if (fast !== 1'b0) fail($sformatf("FAST is %b with EN low", fast));
        end else begin
            if (rst_n !== (release_clock >= 0)) begin
                fail($sformatf("RST_N is %b %0d clocks after EN", rst_n, clocks_since_en));
            end
            if (fast !== (release_clock < 0 || clocks_since_en < release_clock + FastClocks)) begin
                fail($sformatf("FAST is %b %0d clocks after EN", fast, clocks_since_en));
            end
        end
    endtask

    // Core held in reset
    task automatic check_reset_outputs();
        if (core_rst_n === 1'b0 && {track, track_top, run, cmp_clk, dacp, dacn, data, done}
                !== {4'b0000, 10'h000, 10'h3ff, 10'h000, 1'b0}) begin
            fail($sformatf("core outputs %b %b %b %b %h %h %h %b in reset", track, track_top,
                run, cmp_clk, dacp, dacn, data, done));
        end
    endtask

    // Sample just before every CLK edge and just after every EN edge
    always @(clk) begin
        #(Period / 2 - 0.01);
        // An EN edge just before this sample is checked by its own sample below
        if ($realtime - en_change_time > ResetDelay + Tolerance) begin
            check_wake();
            check_reset_outputs();
        end
        if (run === 1'b1 && track === 1'b1) fail("RUN and TRACK are high together");
    end

    always @(en) begin
        en_change_time = $realtime;
        #(ResetDelay + Tolerance);
        check_wake();
        check_reset_outputs();
    end

    always @(posedge cmp_clk) decisions++;

    // DONE spacing and the code of every frame
    always @(posedge done) begin
        frames++;
        if (first_done) begin
            if (release_clock < 0 || clocks_since_en != release_clock + FrameClocks) begin
                fail($sformatf("first DONE %0d clocks after EN, RST_N at %0d", clocks_since_en,
                    release_clock));
            end
        end else if (!near($realtime - last_done, FrameClocks * Period)) begin
            fail($sformatf("DONE %.3f ns after the previous one", $realtime - last_done));
        end
        if (decisions != 10) fail($sformatf("%0d decisions in the frame", decisions));
        first_done = 1'b0;
        last_done = $realtime;
        decisions = 0;
        #(Period - 1.0);
        if (en_fall_time > last_done) begin
            // EN fell while DONE was high, which abandons the frame
        end else if (expected_codes.size() == 0) begin
            fail("DONE with no sampled level");
        end else begin
            int expected;
            expected = expected_codes.pop_front();
            if (data !== expected) begin
                fail($sformatf("code %0d (%b) for %0d", data, data, expected));
            end
        end
    end

    always @(negedge done) begin
        if (en && !near($realtime - last_done, Period)) begin
            fail($sformatf("DONE high for %.3f ns", $realtime - last_done));
        end
    end

    // DATA moves only while DONE is high or the core is in reset
    always @(data) begin
        if (done !== 1'b1 && core_rst_n !== 1'b0) begin
            fail($sformatf("DATA moved to %h between DONEs", data));
        end
    end

    // Stimulus
    // Directed levels: both ends of full scale, beyond them, codes 511 and 512, and the middles
    // of the specification's ten levels
    int directed_codes[] = '{0, 1, 1022, 1023, 511, 512, 510, 513, 26, 134, 242, 350, 458, 566,
        674, 782, 890, 998};

    function automatic real middle(int code);
        return $itor(code) - 512.0 + 0.5;
    endfunction

    function automatic real random_level();
        int choice;
        choice = $urandom(seed) % 8;
        if (choice == 0) return -530.0 + ($urandom(seed) % 1000) / 100.0;
        if (choice == 1) return 520.5 + ($urandom(seed) % 1000) / 100.0;
        return middle($urandom(seed) % 1024) + (($urandom(seed) % 81) - 40) / 100.0;
    endfunction

    // Next level once each frame has sampled
    bit random_levels = 1'b0;
    int level_index = 0;

    always @(negedge track_top) begin
        #(Period);
        if (!random_levels && level_index < directed_codes.size()) begin
            vin_lsb = middle(directed_codes[level_index]);
            level_index++;
        end else begin
            vin_lsb = random_level();
        end
    end

    // Random EN phase: anywhere in the period, or within 0.1 ns of a CLK edge
    task automatic wait_phase();
        realtime phase;
        int choice;
        choice = $urandom(seed) % 4;
        @(posedge clk);
        // Odd picoseconds near an edge, so that EN never lands on one
        case (choice)
            0: phase = Period / 2 - 0.1 + (2 * ($urandom(seed) % 100) + 1) / 1000.0;
            1: phase = Period - 0.1 + (2 * ($urandom(seed) % 100) + 1) / 1000.0;
            default: phase = (2 * ($urandom(seed) % 25000) + 1) / 1000.0;
        endcase
        #(phase);
    endtask

    task automatic sleep_clocks(input int count);
        en = 1'b0;
        repeat (count) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 14);

        // EN starts unknown and falls, as the macro sees it at power-up
        #(1.0);
        en = 1'b0;

        // Directed levels in one burst
        vin_lsb = middle(directed_codes[0]);
        level_index = 1;
        sleep_clocks(3);
        #(2.0);
        en = 1'b1;
        repeat (FrameClocks * (directed_codes.size() + 1) + 3) @(posedge clk);
        sleep_clocks(4);

        // Bursts at random EN phases, each ending after whole frames or in mid-frame
        random_levels = 1'b1;
        for (int episode = 0; episode < RandomEpisodes; episode++) begin
            wait_phase();
            en = 1'b1;
            if ($urandom(seed) % 2 == 0) begin
                repeat (SyncClocks + 1 + FrameClocks * (1 + $urandom(seed) % 3)) @(posedge clk);
            end else begin
                repeat ($urandom(seed) % (3 * FrameClocks)) @(posedge clk);
            end
            wait_phase();
            sleep_clocks(1 + $urandom(seed) % 4);
        end

        #(Period);
        $display("%0d frames", frames);
        if (frames < directed_codes.size() + RandomEpisodes / 2) begin
            fail($sformatf("only %0d frames reached DONE", frames));
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
