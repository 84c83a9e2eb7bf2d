// ============================================================================
// sequencer.sv  wake-up sequencer for power-down, reset and valid
// ============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en_async,
    output logic pd,
    output logic rst,
    output logic valid,
    output logic dither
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
    logic [4:0]  cycle;
    logic [4:0]  cycle_next;
    logic [30:0] prbs;

    // -- synchroniser ---------------------------------------------------------
    // pd is the second stage, inverted, so it falls on the second edge.
    always_ff @(posedge clk or negedge en_async) begin
        if (!en_async) begin
            armed <= 1'b0;
            pd    <= 1'b1;
        end else begin
            armed <= 1'b1;
            pd    <= !armed;
        end
    end

    // -- cycle counter --------------------------------------------------------
    always_comb begin
        cycle_next = cycle;
        if (!pd && cycle != 5'(VALID_CYCLE))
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
        else if (!pd)
            prbs <= {prbs[3] ^ prbs[0], prbs[30:1]};
    end

    assign dither = prbs[30];

endmodule
