// ============================================================================
// sequencer_tb.sv  sequencer against its reference model
// ============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime HALF_PERIOD = 25.0;
    localparam realtime SAMPLE      = 0.05;
    localparam int      REPORTED    = 10;

    // Dither seed, and the first 16 dither bits after PD falls, oldest on the
    // left. The bits were computed offline with lfsr_signs of the loop model
    // from the same seed (+1 read as 1).
    localparam logic [30:0] DITHER_SEED  = 31'h243F_6A88;
    localparam logic [0:15] FIRST_DITHER = 16'b1001_1011_1110_0001;

    logic clk      = 1'b0;
    logic en_async = 1'b0;
    logic clock_on = 1'b1;

    logic pd;
    logic rst;
    logic valid;
    logic dither;

    int checks   = 0;
    int failures = 0;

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
    // A stopped clock holds its level, high or low, until clock_on returns.
    always #(HALF_PERIOD) if (clock_on) clk = !clk;

    // ========================================================================
    // Reference model
    // ========================================================================
    // Rising edges seen while enabled, counted from the rise of EN. The
    // count stops at 255 so that long runs cannot wrap it.
    int unsigned edges = 0;

    // Dither history, newest bit first, so b[n-28] and b[n-31] are bits 27
    // and 30. It steps on every edge after the two of the synchroniser.
    function automatic logic [30:0] reversed(logic [30:0] word);
        for (int index = 0; index < 31; index++)
            reversed[index] = word[30 - index];
    endfunction

    logic [30:0] history = reversed(DITHER_SEED);

    always @(negedge en_async) begin
        edges   = 0;
        history = reversed(DITHER_SEED);
    end

    always @(posedge clk)
        if (en_async === 1'b1) begin
            if (edges >= 2)
                history = {history[29:0], history[27] ^ history[30]};
            if (edges < 255)
                edges = edges + 1;
        end

    wire enabled       = (en_async === 1'b1);
    wire expect_pd     = !enabled || edges < 2;
    wire expect_rst    = !enabled || edges < 16;
    wire expect_valid  =  enabled && edges >= 30;
    wire expect_dither = history[0];

    // ========================================================================
    // Comparison
    // ========================================================================
    // Every edge of clk or EN is followed by one check, a short time later,
    // once both sides have settled.
    task automatic compare();
        checks = checks + 1;
        if (pd !== expect_pd || rst !== expect_rst || valid !== expect_valid || dither !== expect_dither) begin
            failures = failures + 1;
            if (failures <= REPORTED)
                $display("mismatch at %0t ns: edges %0d, dut pd %b rst %b valid %b dither %b, model pd %b rst %b valid %b dither %b",
                         $realtime, edges, pd, rst, valid, dither, expect_pd, expect_rst, expect_valid, expect_dither);
        end
    endtask

    always @(clk or en_async)
        fork
            begin
                #(SAMPLE);
                compare();
            end
        join_none

    // ========================================================================
    // Stimulus helpers
    // ========================================================================
    // EN moves a set time after a rising edge; offsets avoid the edges
    // themselves, at 0, 25 and 50 ns.
    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic raise_after_edge(realtime offset);
        @(posedge clk);
        #(offset) en_async = 1'b1;
    endtask

    task automatic drop_after_edge(realtime offset);
        @(posedge clk);
        #(offset) en_async = 1'b0;
    endtask

    task automatic pulse(logic level, realtime width);
        en_async = level;
        #(width) en_async = !level;
    endtask

    // The known answer catches a wrong tap or shift direction that the model
    // and the design might share.
    task automatic check_first_dither();
        logic [0:15] seen;
        raise_after_edge(3.0);
        cycles(2);
        for (int index = 0; index < 16; index++) begin
            @(posedge clk);
            #(SAMPLE) seen[index] = dither;
        end
        checks = checks + 1;
        if (seen !== FIRST_DITHER) begin
            failures = failures + 1;
            $display("first dither bits %b, known answer %b", seen, FIRST_DITHER);
        end
        cycles(20);
        drop_after_edge(3.0);
        cycles(3);
    endtask

    task automatic wake_up(realtime offset);
        raise_after_edge(offset);
        cycles(36);
    endtask

    task automatic stop_clock(logic level);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        #7 clock_on = 1'b1;
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================
    realtime offsets[4] = '{3.0, 12.5, 31.0, 49.0};

    initial begin
        // power-up in reset
        cycles(4);

        // known answer of the dither
        check_first_dither();

        // normal wake-ups, EN rising at several phases of the clock
        foreach (offsets[index]) begin
            wake_up(offsets[index]);
            drop_after_edge(offsets[index]);
            cycles(3);
        end

        // EN dropped after every edge of the wake-up, held low for two
        // cycles, then raised for a whole wake-up
        for (int edge_count = 0; edge_count <= 31; edge_count++) begin
            raise_after_edge(7.0);
            cycles(edge_count);
            #11 en_async = 1'b0;
            cycles(2);
            #13 en_async = 1'b1;
            cycles(36);
            drop_after_edge(9.0);
            cycles(1);
        end

        // the same with a 1 ns low glitch between edges
        for (int edge_count = 0; edge_count <= 31; edge_count++) begin
            raise_after_edge(17.0);
            cycles(edge_count);
            #33 pulse(1'b0, 1.0);
            cycles(36);
            drop_after_edge(9.0);
            cycles(1);
        end

        // high glitches in reset, between edges and across one or two
        cycles(2);
        #4 pulse(1'b1, 0.5);
        #10 pulse(1'b1, 3.0);
        cycles(1);
        #30 pulse(1'b1, 30.0);
        cycles(1);
        #30 pulse(1'b1, 70.0);
        cycles(3);
        #30 pulse(1'b1, 120.0);
        cycles(3);

        // low glitches after VALID
        wake_up(21.0);
        #3 pulse(1'b0, 0.5);
        cycles(36);
        #40 pulse(1'b0, 4.0);
        cycles(36);
        drop_after_edge(5.0);

        // EN falling and rising again with the clock stopped high and low
        for (int level = 1; level >= 0; level--) begin
            wake_up(6.0);
            stop_clock(level[0]);
            #110 en_async = 1'b0;
            #130 en_async = 1'b1;
            #140;
            start_clock();
            cycles(36);
            drop_after_edge(5.0);
            cycles(2);
        end

        // EN falling with the clock stopped during the wake-up
        foreach (offsets[index]) begin
            raise_after_edge(8.0);
            cycles(1 + 6 * index);
            stop_clock(index[0]);
            #310 en_async = 1'b0;
            #90;
            start_clock();
            cycles(3);
        end

        // clock stopped while enabled, at several points of the wake-up
        for (int edge_count = 0; edge_count <= 32; edge_count += 4) begin
            raise_after_edge(14.0);
            cycles(edge_count);
            stop_clock(edge_count[2]);
            #2000;
            start_clock();
            cycles(36);
            drop_after_edge(5.0);
            cycles(2);
        end

        // long run after VALID
        raise_after_edge(19.0);
        cycles(3000);
        drop_after_edge(5.0);
        cycles(4);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stimulus that hangs must not pass.
    initial begin
        #10ms;
        $display("error: bench timed out");
        $fatal(1);
    end

endmodule
