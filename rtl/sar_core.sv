// Conversion control and successive-approximation register of the switched core.
// A frame is 20 gated clocks. TRACK_TOP and TRACK open the frame, RUN enables the DAC
// drivers from clock 8, and CMP_CLK fires the comparator in clocks 9 to 18, one bit each,
// MSB first. Each decision is taken at the falling edge, which also sets the next trial,
// and clock 19 publishes DATA with a one-clock DONE.
//
// Only the counter and the five control flops see every edge. The trial register is
// clocked through a latch-based clock gate at the eleven falling edges that write it, and
// DATA is a latch that is open while DONE is high.
module sar_core (
    input  logic       gclk,
    input  logic       rst_n,
    input  logic       cmpp,
    input  logic       cmpn,
    output logic       track,
    output logic       track_top,
    output logic       run,
    output logic       cmp_clk,
    output logic [9:0] dacp,
    output logic [9:0] dacn,
    output wire  [9:0] data,
    output logic       done
);

    localparam logic [4:0] LastClock = 5'd19;
    localparam logic [4:0] ClearClock = 5'd7;

    logic [4:0] clock_index;
    logic [4:0] next_index;
    logic       cmp_enable;
    logic       gclk_n;
    logic       trial_write;
    wire        trial_clock;
    logic [9:0] trial;
    logic [9:0] under_test;
    logic [9:0] trial_next;

    // Frame counter
    assign next_index = (clock_index == LastClock) ? 5'd0 : clock_index + 5'd1;

    // Reset lands on clock 19, so the first edge after reset opens a frame
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            clock_index <= LastClock;
            track_top <= 1'b0;
            run <= 1'b0;
            done <= 1'b0;
        end else begin
            clock_index <= next_index;
            track_top <= (next_index <= 5'd6);
            run <= (next_index >= 5'd8) && (next_index <= 5'd18);
            done <= (next_index == LastClock);
        end
    end

    // Falling-edge half: bottom-plate track and comparator enable
    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            track <= 1'b0;
            cmp_enable <= 1'b0;
        end else begin
            track <= (clock_index <= 5'd6);
            cmp_enable <= (clock_index >= 5'd8) && (clock_index <= 5'd17);
        end
    end

    // cmp_enable only moves while gclk is low, so the gate cannot glitch
    assign cmp_clk = gclk & cmp_enable;

    // Trial register, written at the falling edges of clocks 7 and 9 to 18 only. Clock 7
    // loads the MSB trial, and each later one keeps the decision of bit 18 - clock and sets
    // bit 17 - clock.
    assign trial_write = (clock_index == ClearClock)
        || ((clock_index >= 5'd9) && (clock_index <= 5'd18));

    // The gate passes the falling edge of gclk as a rising edge. Its latch takes the
    // write enable while gclk is high, after the counter has moved.
    assign gclk_n = ~gclk;

    sg13g2_lgcp_1 trial_gate (.GCLK(trial_clock), .CLK(gclk_n), .GATE(trial_write));

    // The lowest set bit of the trial register is the bit under test, since every bit
    // below it is still clear. It takes the decision and passes the trial one bit down.
    always_comb begin
        logic below_clear;
        below_clear = 1'b1;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            under_test[bit_index] = trial[bit_index] && below_clear;
            below_clear = below_clear && !trial[bit_index];
        end
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            trial_next[bit_index] = under_test[bit_index] ? (cmpp & ~cmpn) : trial[bit_index];
            if (bit_index < 9) begin
                trial_next[bit_index] = trial_next[bit_index] || under_test[bit_index + 1];
            end
        end
    end

    always_ff @(posedge trial_clock or negedge rst_n) begin
        if (!rst_n) begin
            trial <= 10'd0;
        end else if (clock_index == ClearClock) begin
            trial <= 10'b10_0000_0000;
        end else begin
            trial <= trial_next;
        end
    end

    assign dacp = trial;
    assign dacn = ~trial;

    // DATA register. No trial bit moves from the falling edge of clock 18 to clock 7, so
    // the latch can stay open for the whole of clock 19.
    for (genvar position = 0; position < 10; position++) begin : data_bit
        sg13g2_dlhrq_1 latch (
            .Q(data[position]), .D(trial[position]), .GATE(done), .RESET_B(rst_n)
        );
    end

endmodule
