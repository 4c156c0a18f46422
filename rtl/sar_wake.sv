// Always-on wake logic: clock gate, reset synchronizer and sleep control.
// EN gates CLK in front of every flop, so nothing toggles in sleep while CLK runs.
// EN low holds the two-flop synchronizer in reset and raises SLEEP. After EN rises,
// RST_N releases the switched core two gated clocks later, and FAST stays high for
// the first eight gated clocks so the VCM divider can recharge the top plates.
module sar_wake (
    input  logic clk,
    input  logic en,
    output logic gclk,
    output logic rst_n,
    output logic sleep,
    output logic fast
);

    localparam logic [2:0] FastClocks = 3'd6;

    logic sync_first;
    logic sync_second;
    logic [2:0] fast_count;

    assign gclk = clk & en;
    assign sleep = ~en;

    // Only sync_first may see the short gclk pulse of an EN edge near CLK falling
    always_ff @(posedge gclk or negedge en) begin
        if (!en) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_second <= sync_first;
        end
    end

    assign rst_n = sync_second;

    // Fast-start window, counted from the synchronizer output
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            fast_count <= 3'd0;
        end else if (fast_count != FastClocks) begin
            fast_count <= fast_count + 3'd1;
        end
    end

    assign fast = en & (fast_count != FastClocks);

endmodule
