// ============================================================================
// sequencer_cosim.sv  vector wrapper of the sequencer for d_cosim
// ============================================================================

`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [2:0] in,
    output logic [6:0] out
);

    logic clk;
    logic en_async;
    logic m4 = 1'b0;
    logic pd;
    logic pd1;
    logic pd2;
    logic rst;
    logic valid;
    logic dither;
    logic mode;

    // -- start-up -------------------------------------------------------------
    // ivlng writes the first inputs before time 0 without an event, so the
    // core would never see enable fall. Give it a falling edge at 1 ps, and
    // read M4 there too, because a constant M4 raises no event of its own.
    initial begin
        en_async = 1'b1;
        #0.001 en_async = 1'b0;
        if (in[2] === 1'b0 || in[2] === 1'b1)
            m4 = in[2];
    end

    // -- input clean-up -------------------------------------------------------
    // The adc_bridge reports a node between its thresholds as x, and 0-x-1 is
    // two rising edges in Verilog. Hold the last defined level instead.
    always @(in) begin
        if (in[1] === 1'b0 || in[1] === 1'b1)
            clk = in[1];
        if (in[0] === 1'b0 || in[0] === 1'b1)
            en_async = in[0];
        if (in[2] === 1'b0 || in[2] === 1'b1)
            m4 = in[2];
    end

    sequencer core (
        .clk      (clk),
        .en_async (en_async),
        .m4       (m4),
        .pd       (pd),
        .pd1      (pd1),
        .pd2      (pd2),
        .rst      (rst),
        .valid    (valid),
        .dither   (dither),
        .mode     (mode)
    );

    // d_cosim cannot roll Icarus back, and ngspice often rejects a step near
    // an output event while the OTA is still settling, so a dither event at
    // the clock edge, and still at 12 ns after it, stopped runs with a time
    // reversal. The dither leaves the wrapper 22 ns after the rising edge,
    // when the integrator has settled and comparator 1 is in precharge; it
    // decides at the falling edge, 25 ns after the rising one, so the bit it
    // sees is the one the register holds. In the fourth-order mode the bit
    // changes at the falling edge and leaves 22 ns later, 3 ns before
    // comparator 2 decides at the rising edge.
    logic dither_late;
    assign #22 dither_late = dither;

    // Once resonator 2 was in the netlist, the reset release and the rise of
    // valid at the rising edge stopped runs with the same time reversal, so
    // rst and valid leave at the dither's point of the cycle too. Benches
    // read valid 22 ns late.
    logic rst_late;
    logic valid_late;
    assign #22 rst_late = rst;
    assign #22 valid_late = valid;

    // -- outputs --------------------------------------------------------------
    // d_cosim drives 0 until Icarus first runs, at the first input change.
    // The power-downs and rst leave inverted, so that 0 already means powered
    // down and reset. mode at 0 is the second-order mode.
    assign out = {!pd, !rst_late, valid_late, dither_late, !pd1, !pd2, mode};

endmodule
