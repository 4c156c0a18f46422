`timescale 1ns / 1ps

// sar_wake and sar_core wired as in sar_adc, for the logic benches
module logic_pair (
    input  logic       clk,
    input  logic       en,
    input  logic       cmpp,
    input  logic       cmpn,
    output logic       gclk,
    output logic       rst_n,
    output logic       core_rst_n,
    output logic       sleep,
    output logic       fast,
    output logic       track,
    output logic       track_top,
    output logic       run,
    output logic       cmp_clk,
    output logic [9:0] dacp,
    output logic [9:0] dacn,
    output wire  [9:0] data,
    output logic       done
);

    // The stdcell models have no delay, so RST_N reaches the core 0.3 ns after GCLK, as the
    // synchronizer's clock-to-output and the flow's buffers put it. The flow's removal check
    // holds that order.
    localparam real ResetDelay = 0.3;

    sar_wake wake (
        .clk(clk), .en(en), .gclk(gclk), .rst_n(rst_n), .sleep(sleep), .fast(fast)
    );

    assign #(ResetDelay) core_rst_n = rst_n;

    sar_core core (
        .gclk(gclk), .rst_n(core_rst_n), .cmpp(cmpp), .cmpn(cmpn), .track(track),
        .track_top(track_top), .run(run), .cmp_clk(cmp_clk), .dacp(dacp), .dacn(dacn),
        .data(data), .done(done)
    );

    // Netlist runs carry the typical Liberty delays of each cell. Without them a flop that
    // leaves reset on the same GCLK edge as the synchronizer would count one clock early.
`ifdef SDF_WAKE
    initial $sdf_annotate(`SDF_WAKE, wake);
`endif
`ifdef SDF_CORE
    initial $sdf_annotate(`SDF_CORE, core);
`endif

endmodule
