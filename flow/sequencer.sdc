# ============================================================================
# sequencer.sdc  timing of the wake-up sequencer at 20 MHz
# ============================================================================

current_design sequencer

# -- clock -------------------------------------------------------------------
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -- ports -------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# EN and M4 are asynchronous. They are timed as if they came from the clock
# domain, which bounds the recovery and removal paths of EN into the reset
# pins and leaves no port unconstrained. M4 goes through a synchroniser.
set_input_delay  [expr 0.2 * $clk_period] -clock clk [get_ports {en_async m4}]
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]

# -- on-chip variation -------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
