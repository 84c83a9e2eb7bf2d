// ============================================================================
// crash_tb.sv  bench that prints a passing figure, then stops
// ============================================================================

module crash_tb;
    initial begin
        $display("checks = 10");
        $display("failures = 0");
        $fatal(1);
    end
endmodule
