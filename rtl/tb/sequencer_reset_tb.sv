// ============================================================================
// sequencer_reset_tb.sv  sequencer outputs known after reset from x
// ============================================================================

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam realtime HALF_PERIOD = 25.0;
    localparam realtime SAMPLE      = 0.05;
    localparam int      REPORTED    = 10;

    logic clk      = 1'b0;
    logic en_async = 1'bx;
    logic clock_on = 1'b1;
    logic judged   = 1'b0;

    logic pd;
    logic rst;
    logic valid;
    logic dither;

    int checks          = 0;
    int unknown_outputs = 0;

    // Its registers are never initialised, so they start as x.
    sequencer dut (
        .clk      (clk),
        .en_async (en_async),
        .pd       (pd),
        .rst      (rst),
        .valid    (valid),
        .dither   (dither)
    );

    // ========================================================================
    // Clock
    // ========================================================================
    always #(HALF_PERIOD) if (clock_on) clk = !clk;

    // ========================================================================
    // Checks
    // ========================================================================
    function automatic int unknown(logic value);
        return (value === 1'b0 || value === 1'b1) ? 0 : 1;
    endfunction

    task automatic check();
        int count;
        count = unknown(pd) + unknown(rst) + unknown(valid) + unknown(dither);
        checks = checks + 1;
        unknown_outputs = unknown_outputs + count;
        if (count != 0 && unknown_outputs <= REPORTED)
            $display("unknown output at %0t ns: pd %b rst %b valid %b dither %b",
                     $realtime, pd, rst, valid, dither);
    endtask

    // From the first fall of EN on, every edge of clk or EN is checked.
    always @(clk or en_async)
        if (judged)
            fork
                begin
                    #(SAMPLE);
                    check();
                end
            join_none

    // ========================================================================
    // Stimulus helpers
    // ========================================================================
    // Forcing x and releasing leaves x in a register until it is written.
    // Checks pause until the next fall of EN.
    task automatic poison();
        judged = 1'b0;
        force dut.armed = 1'bx;
        force dut.pd    = 1'bx;
        force dut.cycle = 5'bx;
        force dut.rst   = 1'bx;
        force dut.valid = 1'bx;
        force dut.prbs  = 31'bx;
        #1;
        release dut.armed;
        release dut.pd;
        release dut.cycle;
        release dut.rst;
        release dut.valid;
        release dut.prbs;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // EN falls, checked at once and again before any clock edge, then the
    // wake-up runs past VALID.
    task automatic reset_and_wake();
        #3 en_async = 1'b0;
        judged = 1'b1;
        #5 check();
        if (!clock_on) begin
            #200 check();
            #7 clock_on = 1'b1;
        end
        cycles(3);
        #11 en_async = 1'b1;
        cycles(36);
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================
    initial begin
        // power-up: registers and EN unknown, clock running
        cycles(3);
        reset_and_wake();

        // x loaded while enabled, EN falling with the clock stopped low
        cycles(5);
        #5 poison();
        cycles(2);
        @(negedge clk) clock_on = 1'b0;
        reset_and_wake();

        // the same with the clock stopped high
        cycles(20);
        #5 poison();
        @(posedge clk) clock_on = 1'b0;
        reset_and_wake();

        // x loaded after VALID, clock running
        #5 poison();
        cycles(4);
        reset_and_wake();

        // x loaded during the wake-up, EN falling soon after
        en_async = 1'b0;
        cycles(2);
        #9 en_async = 1'b1;
        cycles(10);
        #5 poison();
        reset_and_wake();

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stimulus that hangs must not pass.
    initial begin
        #10ms;
        $display("error: reset test timed out");
        $fatal(1);
    end

endmodule
