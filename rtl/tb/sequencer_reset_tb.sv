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
    logic m4       = 1'bx;
    logic clock_on = 1'b1;
    logic judged   = 1'b0;

    logic pd;
    logic pd1;
    logic pd2;
    logic rst;
    logic valid;
    logic dither;
    logic mode;

    int checks          = 0;
    int unknown_outputs = 0;

    // Its registers are never initialised, so they start as x.
    sequencer dut (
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
        count = unknown(pd) + unknown(pd1) + unknown(pd2) + unknown(rst) + unknown(valid) +
                unknown(dither) + unknown(mode);
        checks = checks + 1;
        unknown_outputs = unknown_outputs + count;
        if (count != 0 && unknown_outputs <= REPORTED)
            $display("unknown output at %0.2f ns: pd %b pd1 %b pd2 %b rst %b valid %b dither %b mode %b",
                     $realtime, pd, pd1, pd2, rst, valid, dither, mode);
    endtask

    // From the first fall of EN on, every edge of clk, EN or M4 is checked.
    always @(clk or en_async or m4)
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
        force dut.armed       = 1'bx;
        force dut.pd          = 1'bx;
        force dut.pd1         = 1'bx;
        force dut.pd2         = 1'bx;
        force dut.mode        = 1'bx;
        force dut.m4_meta     = 1'bx;
        force dut.m4_sync     = 1'bx;
        force dut.cycle       = 5'bx;
        force dut.rst         = 1'bx;
        force dut.valid       = 1'bx;
        force dut.prbs        = 31'bx;
        force dut.dither_fall = 1'bx;
        #1;
        release dut.armed;
        release dut.pd;
        release dut.pd1;
        release dut.pd2;
        release dut.mode;
        release dut.m4_meta;
        release dut.m4_sync;
        release dut.cycle;
        release dut.rst;
        release dut.valid;
        release dut.prbs;
        release dut.dither_fall;
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // EN falls, checked at once and again before any clock edge, then M4
    // takes the level given and the wake-up runs past VALID. An unknown M4
    // may only pass unseen while EN is low, so it is defined two edges
    // before EN rises.
    task automatic reset_and_wake(logic level);
        #3 en_async = 1'b0;
        judged = 1'b1;
        #5 check();
        if (!clock_on) begin
            #200 check();
            #7 clock_on = 1'b1;
        end
        cycles(1);
        #9 m4 = level;
        cycles(2);
        #11 en_async = 1'b1;
        cycles(36);
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================
    initial begin
        // power-up: registers, EN and M4 unknown, clock running
        cycles(3);
        reset_and_wake(1'b1);

        // x loaded while enabled, EN falling with the clock stopped low
        cycles(5);
        #5 poison();
        cycles(2);
        @(negedge clk) clock_on = 1'b0;
        reset_and_wake(1'b0);

        // the same with the clock stopped high
        cycles(20);
        #5 poison();
        @(posedge clk) clock_on = 1'b0;
        reset_and_wake(1'b1);

        // x loaded after VALID, clock running
        #5 poison();
        cycles(4);
        reset_and_wake(1'b0);

        // x loaded during the wake-up, EN falling soon after
        en_async = 1'b0;
        cycles(2);
        #9 en_async = 1'b1;
        cycles(10);
        #5 poison();
        reset_and_wake(1'b1);

        // M4 unknown again with EN low
        en_async = 1'b0;
        m4 = 1'bx;
        cycles(4);
        reset_and_wake(1'b0);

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
