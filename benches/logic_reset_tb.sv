`timescale 1ns / 1ps

// Reset test: every output of sar_wake and sar_core must be known once EN has reset them
module logic_reset_tb;

    localparam real Period = 50.0;
    localparam int Outputs = 39;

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

    // Comparator model: alternate decisions, held while CMP_CLK is low
    always @(posedge cmp_clk) begin
        #(3.0);
        cmpp = !cmpp;
        cmpn = !cmpp;
    end

    // Output bits, and the names to report
    wire [Outputs-1:0] outputs = {gclk, rst_n, sleep, fast, track, track_top, run, cmp_clk,
        dacp, dacn, data, done};

    function automatic string output_name(input int position);
        if (position == 38) return "gclk";
        if (position == 37) return "rst_n";
        if (position == 36) return "sleep";
        if (position == 35) return "fast";
        if (position == 34) return "track";
        if (position == 33) return "track_top";
        if (position == 32) return "run";
        if (position == 31) return "cmp_clk";
        if (position >= 21) return $sformatf("dacp[%0d]", position - 21);
        if (position >= 11) return $sformatf("dacn[%0d]", position - 11);
        if (position >= 1) return $sformatf("data[%0d]", position - 1);
        return "done";
    endfunction

    logic [Outputs-1:0] unknown = '0;
    int samples = 0;

    task automatic sample_outputs();
        samples++;
        for (int position = 0; position < Outputs; position++) begin
            if (outputs[position] === 1'bx || outputs[position] === 1'bz) begin
                unknown[position] = 1'b1;
            end
        end
    endtask

    // Sample just before every CLK edge once EN has been low for a clock, and on through
    // a whole frame after EN rises
    initial begin
        #(1.0);
        en = 1'b0;
        @(posedge clk);
        repeat (8) begin
            @(clk);
            #(Period / 2 - 0.01);
            sample_outputs();
        end
        #(2.0);
        en = 1'b1;
        repeat (2 * 30) begin
            @(clk);
            #(Period / 2 - 0.01);
            sample_outputs();
        end

        for (int position = Outputs - 1; position >= 0; position--) begin
            if (unknown[position]) $display("unknown after reset: %s", output_name(position));
        end
        $display("%0d samples", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
