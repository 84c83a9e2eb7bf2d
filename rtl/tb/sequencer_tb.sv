// ============================================================================
// sequencer_tb.sv  sequencer against its reference model
// ============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime HALF_PERIOD = 25.0;
    localparam realtime SAMPLE      = 0.05;
    localparam int      REPORTED    = 10;

    // Rising edges with PD low before VALID may rise: the wake-up's 30 edges
    // less the two of the synchroniser
    localparam int unsigned POWERED_EDGES = 28;

    // Dither seed, and the first 16 dither bits after PD falls, oldest on the
    // left. The bits were computed offline with lfsr_signs of the loop model
    // from the same seed (+1 read as 1).
    localparam logic [30:0] DITHER_SEED  = 31'h243F_6A88;
    localparam logic [0:15] FIRST_DITHER = 16'b1001_1011_1110_0001;

    logic clk      = 1'b0;
    logic en_async = 1'b0;
    logic m4       = 1'b0;
    logic clock_on = 1'b1;

    logic pd;
    logic pd1;
    logic pd2;
    logic rst;
    logic valid;
    logic dither;
    logic mode;

    int checks   = 0;
    int failures = 0;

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
    // A stopped clock holds its level, high or low, until clock_on returns.
    always #(HALF_PERIOD) if (clock_on) clk = !clk;

    // ========================================================================
    // Reference model
    // ========================================================================
    // Rising edges seen while enabled, counted from the rise of EN or from
    // the edge that restarts the wake-up on a new M4. The count stops at 255
    // so that long runs cannot wrap it.
    int unsigned edges = 0;

    // M4 at the last two rising edges, the newer in bit 0. The older one is
    // what the sequencer acts on.
    logic [1:0] m4_seen    = 2'b00;
    logic       model_mode = 1'b0;

    // Dither history, newest bit first, so b[n-28] and b[n-31] are bits 27
    // and 30. It steps on every edge after the two of the synchroniser. The
    // fourth-order mode takes the newest bit at the falling edge.
    function automatic logic [30:0] reversed(logic [30:0] word);
        for (int index = 0; index < 31; index++)
            reversed[index] = word[30 - index];
    endfunction

    logic [30:0] history     = reversed(DITHER_SEED);
    logic        falling_bit = DITHER_SEED[30];

    always @(negedge en_async) begin
        edges       = 0;
        model_mode  = 1'b0;
        history     = reversed(DITHER_SEED);
        falling_bit = DITHER_SEED[30];
    end

    always @(posedge clk) begin
        logic seen;
        seen    = m4_seen[1];
        m4_seen = {m4_seen[0], m4};
        if (en_async === 1'b1) begin
            if (edges >= 2 && seen !== model_mode) begin
                edges   = 0;
                history = reversed(DITHER_SEED);
            end else begin
                if (edges < 2)
                    model_mode = seen;
                else
                    history = {history[29:0], history[27] ^ history[30]};
                if (edges < 255)
                    edges = edges + 1;
            end
        end
    end

    always @(negedge clk)
        if (en_async === 1'b1)
            falling_bit = history[0];

    wire enabled       = (en_async === 1'b1);
    wire expect_mode   =  enabled && model_mode;
    wire expect_pd     = !enabled || edges < 2;
    wire expect_pd1    =  expect_pd || expect_mode;
    wire expect_pd2    =  expect_pd || !expect_mode;
    wire expect_rst    = !enabled || edges < 16;
    wire expect_valid  =  enabled && edges >= 30;
    wire expect_dither =  expect_mode ? falling_bit : history[0];

    // ========================================================================
    // Monitors
    // ========================================================================
    // Independent of the model: VALID needs a whole wake-up with PD low, and
    // the mode may change only while PD is high, or as EN falls.
    int unsigned powered_edges = 0;
    logic        last_pd       = 1'b1;
    logic        last_mode     = 1'b0;

    always @(posedge clk)
        if (pd !== 1'b0)
            powered_edges = 0;
        else if (powered_edges < 255)
            powered_edges = powered_edges + 1;

    always @(negedge en_async)
        powered_edges = 0;

    task automatic fail(string message);
        failures = failures + 1;
        if (failures <= REPORTED)
            $display("%s at %0.2f ns", message, $realtime);
    endtask

    task automatic monitor();
        if (valid === 1'b1 && powered_edges < POWERED_EDGES)
            fail($sformatf("VALID after %0d edges with PD low", powered_edges));
        if (mode !== last_mode && last_pd !== 1'b1 && en_async === 1'b1)
            fail("mode changed with PD low");
        last_pd   = pd;
        last_mode = mode;
    endtask

    // ========================================================================
    // Comparison
    // ========================================================================
    // Every edge of clk, EN or M4 is followed by one check, a short time
    // later, once both sides have settled.
    task automatic compare();
        checks = checks + 1;
        if (pd !== expect_pd || pd1 !== expect_pd1 || pd2 !== expect_pd2 || rst !== expect_rst ||
            valid !== expect_valid || dither !== expect_dither || mode !== expect_mode)
            fail($sformatf({"mismatch: edges %0d, dut pd %b pd1 %b pd2 %b rst %b valid %b dither %b mode %b,",
                            " model pd %b pd1 %b pd2 %b rst %b valid %b dither %b mode %b"},
                           edges, pd, pd1, pd2, rst, valid, dither, mode,
                           expect_pd, expect_pd1, expect_pd2, expect_rst, expect_valid, expect_dither,
                           expect_mode));
    endtask

    always @(clk or en_async or m4)
        fork
            begin
                #(SAMPLE);
                compare();
                monitor();
            end
        join_none

    // ========================================================================
    // Stimulus helpers
    // ========================================================================
    // EN and M4 move a set time after a rising edge; offsets avoid the edges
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

    task automatic pulse_m4(realtime width);
        m4 = !m4;
        #(width) m4 = !m4;
    endtask

    // M4 is set with EN low and given time to pass the synchroniser.
    task automatic select(logic level);
        m4 = level;
        cycles(3);
    endtask

    // The known answer catches a wrong tap or shift direction that the model
    // and the design might share. Each bit is read after the edge where it
    // must appear and again after the other edge, where it must hold.
    task automatic check_first_dither(logic level);
        logic [0:15] seen;
        logic [0:15] held;
        select(level);
        raise_after_edge(3.0);
        cycles(2);
        if (level)
            @(negedge clk);
        for (int index = 0; index < 16; index++) begin
            if (level)
                @(negedge clk);
            else
                @(posedge clk);
            #(SAMPLE) seen[index] = dither;
            if (level)
                @(posedge clk);
            else
                @(negedge clk);
            #(SAMPLE) held[index] = dither;
        end
        checks = checks + 1;
        if (seen !== FIRST_DITHER || held !== FIRST_DITHER)
            fail($sformatf("mode %b: first dither bits %b, held %b, known answer %b",
                           level, seen, held, FIRST_DITHER));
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

        // known answer of the dither in both modes
        check_first_dither(1'b0);
        check_first_dither(1'b1);

        for (int level = 0; level <= 1; level++) begin
            select(level[0]);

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
        end
        select(1'b0);

        // M4 changed after every edge of the wake-up, both ways, and back
        // again while VALID is high
        for (int level = 0; level <= 1; level++)
            for (int edge_count = 0; edge_count <= 33; edge_count++) begin
                select(level[0]);
                raise_after_edge(offsets[edge_count % 4]);
                cycles(edge_count);
                #(offsets[(edge_count + 1) % 4]) m4 = !level[0];
                cycles(36);
                #(offsets[(edge_count + 2) % 4]) m4 = level[0];
                cycles(36);
                drop_after_edge(9.0);
                cycles(1);
            end

        // M4 changed with EN low, just before EN rises, and with EN falling
        for (int level = 0; level <= 1; level++)
            for (int lead = 0; lead <= 3; lead++) begin
                select(level[0]);
                cycles(1);
                #21 m4 = !level[0];
                cycles(lead);
                #5 en_async = 1'b1;
                cycles(36);
                #19 m4 = level[0];
                #2 en_async = 1'b0;
                cycles(3);
            end

        // M4 glitches while VALID is high: between edges, across one edge
        // and across two
        for (int level = 0; level <= 1; level++) begin
            select(level[0]);
            wake_up(23.0);
            #4 pulse_m4(1.0);
            cycles(36);
            #30 pulse_m4(30.0);
            cycles(36);
            #30 pulse_m4(70.0);
            cycles(36);
            drop_after_edge(5.0);
            cycles(2);
        end

        // M4 changed with the clock stopped high and low while VALID is high
        for (int level = 1; level >= 0; level--) begin
            select(1'b0);
            wake_up(6.0);
            stop_clock(level[0]);
            #110 m4 = 1'b1;
            #140;
            start_clock();
            cycles(36);
            drop_after_edge(5.0);
            cycles(2);
        end
        select(1'b0);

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

        // long runs after VALID in both modes
        for (int level = 0; level <= 1; level++) begin
            select(level[0]);
            raise_after_edge(19.0);
            cycles(3000);
            drop_after_edge(5.0);
            cycles(4);
        end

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
