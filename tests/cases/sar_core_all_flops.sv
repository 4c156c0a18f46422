// The all-flop sar_core of revision 6398903, kept as the reference of tests/test_sar_core_logic.py
// Conversion control and successive-approximation register of the switched core.
// A frame is 20 gated clocks. TRACK_TOP and TRACK open the frame, RUN enables the DAC
// drivers from clock 8, and CMP_CLK fires the comparator in clocks 9 to 18, one bit each,
// MSB first. Each decision is taken at the falling edge, which also sets the next trial,
// and clock 19 publishes DATA with a one-clock DONE.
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
    output logic [9:0] data,
    output logic       done
);

    localparam logic [4:0] LastClock = 5'd19;

    logic [4:0] clock_index;
    logic [4:0] next_index;
    logic       cmp_enable;
    logic [9:0] trial;

    // Frame counter
    assign next_index = (clock_index == LastClock) ? 5'd0 : clock_index + 5'd1;

    // Reset lands on clock 19, so the first edge after reset opens a frame
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            clock_index <= LastClock;
            track_top <= 1'b0;
            run <= 1'b0;
            done <= 1'b0;
            data <= 10'd0;
        end else begin
            clock_index <= next_index;
            track_top <= (next_index <= 5'd6);
            run <= (next_index >= 5'd8) && (next_index <= 5'd18);
            done <= (next_index == LastClock);
            if (next_index == LastClock) begin
                data <= trial;
            end
        end
    end

    // Falling-edge half: bottom-plate track, comparator enable, decisions
    always_ff @(negedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            track <= 1'b0;
            cmp_enable <= 1'b0;
            trial <= 10'd0;
        end else begin
            track <= (clock_index <= 5'd6);
            cmp_enable <= (clock_index >= 5'd8) && (clock_index <= 5'd17);
            if (clock_index == 5'd7) begin
                trial <= 10'b10_0000_0000;
            end else if ((clock_index >= 5'd9) && (clock_index <= 5'd18)) begin
                for (int bit_index = 0; bit_index < 10; bit_index++) begin
                    if (bit_index == 18 - clock_index) begin
                        trial[bit_index] <= cmpp & ~cmpn;
                    end else if (bit_index == 17 - clock_index) begin
                        trial[bit_index] <= 1'b1;
                    end
                end
            end
        end
    end

    // cmp_enable only moves while gclk is low, so the gate cannot glitch
    assign cmp_clk = gclk & cmp_enable;

    assign dacp = trial;
    assign dacn = ~trial;

endmodule
