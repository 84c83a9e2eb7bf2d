// ============================================================================
// sequencer_cosim.sv  vector wrapper of the sequencer for d_cosim
// ============================================================================

`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [1:0] in,
    output logic [3:0] out
);

    logic clk;
    logic en_async;
    logic pd;
    logic rst;
    logic valid;
    logic dither;

    // -- start-up -------------------------------------------------------------
    // ivlng writes the first inputs before time 0 without an event, so the
    // core would never see enable fall. Give it a falling edge at 1 ps.
    initial begin
        en_async = 1'b1;
        #0.001 en_async = 1'b0;
    end

    // -- input clean-up -------------------------------------------------------
    // The adc_bridge reports a node between its thresholds as x, and 0-x-1 is
    // two rising edges in Verilog. Hold the last defined level instead.
    always @(in) begin
        if (in[1] === 1'b0 || in[1] === 1'b1)
            clk = in[1];
        if (in[0] === 1'b0 || in[0] === 1'b1)
            en_async = in[0];
    end

    sequencer core (
        .clk      (clk),
        .en_async (en_async),
        .pd       (pd),
        .rst      (rst),
        .valid    (valid),
        .dither   (dither)
    );

    // d_cosim cannot roll Icarus back, and ngspice often rejects a step near
    // an output event while the OTA is still settling, so a dither event at
    // the clock edge, and still at 12 ns after it, stopped runs with a time
    // reversal. The dither leaves the wrapper 22 ns after the rising edge,
    // when the integrator has settled and the comparator is in precharge; it
    // decides at the falling edge, 25 ns after the rising one, so the bit it
    // sees is the one the register holds.
    logic dither_late;
    assign #22 dither_late = dither;

    // -- outputs --------------------------------------------------------------
    // d_cosim drives 0 until Icarus first runs, at the first input change.
    // pd and rst leave inverted, so that 0 already means powered down and reset.
    assign out = {!pd, !rst, valid, dither_late};

endmodule
