// ============================================================================
// sequencer.sv  wake-up sequencer for power-down, reset, valid and mode
// ============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en_async,
    input  logic m4,
    output logic pd,
    output logic pd1,
    output logic pd2,
    output logic rst,
    output logic valid,
    output logic dither,
    output logic mode
);

    // Rising edges of clk counted from en_async rising
    localparam int unsigned RST_CYCLE   = 16;
    localparam int unsigned VALID_CYCLE = 30;

    // The synchroniser takes the first two edges, so the count starts at 2
    localparam logic [4:0] SYNC_CYCLES = 5'd2;

    // The first 32 bits of the fraction of pi, whose top bit is 0. Sparse
    // seeds (all ones, a single one) start the dither with a long run of equal
    // bits.
    localparam logic [30:0] DITHER_SEED = 31'h243F_6A88;

    logic        armed;
    logic        m4_meta;
    logic        m4_sync;
    logic        restart;
    logic        pd_next;
    logic        mode_next;
    logic [4:0]  cycle;
    logic [4:0]  cycle_next;
    logic [30:0] prbs;
    logic        dither_fall;

    // -- M4 synchroniser ------------------------------------------------------
    // No reset, so that M4 is already known when a wake-up loads the mode.
    always_ff @(posedge clk) begin
        m4_meta <= m4;
        m4_sync <= m4_meta;
    end

    // -- mode and power-down --------------------------------------------------
    // A new M4 while powered up restarts the wake-up from PD at the next edge.
    // pd1 and pd2 have their own registers, so that PD falling as the mode
    // changes cannot glitch them.
    assign restart   = !pd && (m4_sync != mode);
    assign pd_next   = restart || !armed;
    assign mode_next = pd ? m4_sync : mode;

    always_ff @(posedge clk or negedge en_async) begin
        if (!en_async) begin
            armed <= 1'b0;
            pd    <= 1'b1;
            pd1   <= 1'b1;
            pd2   <= 1'b1;
            mode  <= 1'b0;
        end else begin
            armed <= !restart;
            pd    <= pd_next;
            pd1   <= pd_next || mode_next;
            pd2   <= pd_next || !mode_next;
            mode  <= mode_next;
        end
    end

    // -- cycle counter --------------------------------------------------------
    always_comb begin
        cycle_next = cycle;
        if (restart)
            cycle_next = SYNC_CYCLES;
        else if (!pd && cycle != 5'(VALID_CYCLE))
            cycle_next = cycle + 5'd1;
    end

    always_ff @(posedge clk or negedge en_async) begin
        if (!en_async) begin
            cycle <= SYNC_CYCLES;
            rst   <= 1'b1;
            valid <= 1'b0;
        end else begin
            cycle <= cycle_next;
            rst   <= cycle_next < 5'(RST_CYCLE);
            valid <= cycle_next >= 5'(VALID_CYCLE);
        end
    end

    // -- dither ---------------------------------------------------------------
    // PRBS31, b[n] = b[n-28] xor b[n-31]. Bit 0 holds the oldest bit and
    // bit 30 the newest, which leaves as dither.
    always_ff @(posedge clk or negedge en_async) begin
        if (!en_async)
            prbs <= DITHER_SEED;
        else if (restart)
            prbs <= DITHER_SEED;
        else if (!pd)
            prbs <= {prbs[3] ^ prbs[0], prbs[30:1]};
    end

    // Comparator 2 decides at the rising edge, so the fourth-order mode takes
    // the same bit half a period later.
    always_ff @(negedge clk or negedge en_async) begin
        if (!en_async)
            dither_fall <= DITHER_SEED[30];
        else
            dither_fall <= prbs[30];
    end

    assign dither = mode ? dither_fall : prbs[30];

endmodule
