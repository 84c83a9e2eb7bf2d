// ============================================================================
// hang_tb.sv  bench that never finishes
// ============================================================================

`timescale 1ns/1ps

module hang_tb;
    logic clk = 1'b0;
    always #1 clk = !clk;
endmodule
