* ============================================================================
* sequencer_cosim.inc  wake-up sequencer co-simulated in Icarus
* ============================================================================

* Flat on purpose: it reads the deck's nodes CLK, EN, M4 and VDDD and drives
* PD, PD1, PD2, RST, VALID, DITH and M4Q. make compiles
* build/rtl/sequencer.vvp before any run.

* -- into the logic ----------------------------------------------------------
.model seq_adc adc_bridge (in_low={0.3*vddd} in_high={0.7*vddd}
+ rise_delay=1e-11 fall_delay=1e-11)
Aseq_adc [M4 CLK EN] [seq_m4 seq_clk seq_en] seq_adc

* -- sequencer ---------------------------------------------------------------
.model seq_logic d_cosim (simulation="ivlng" delay=1e-11
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"])
Aseq_logic [seq_m4 seq_clk seq_en]
+ [seq_pd_n seq_rst_n seq_valid seq_dith seq_pd1_n seq_pd2_n seq_mode] seq_logic

* -- back to analog ----------------------------------------------------------
* The bridge only drives the cell inputs, so its edges are set to a cell's.
.model seq_dac dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1e-15 t_rise=1e-10 t_fall=1e-10)
Aseq_dac [seq_pd_n seq_rst_n seq_valid seq_dith seq_pd1_n seq_pd2_n seq_mode]
+ [seq_pd_in seq_rst_in seq_valid_in seq_dith_in seq_pd1_in seq_pd2_in seq_mode_in]
+ seq_dac

* -- output cells ------------------------------------------------------------
* d_cosim holds its outputs at 0 until Icarus first runs, so the power-downs
* and RST leave the logic inverted and are restored here, high from the
* operating point on. M4Q starts at 0, the second-order mode.
Xseq_inv_pd    PD    seq_pd_in    VDDD 0 sg13g2_inv_1
Xseq_inv_pd1   PD1   seq_pd1_in   VDDD 0 sg13g2_inv_1
Xseq_inv_pd2   PD2   seq_pd2_in   VDDD 0 sg13g2_inv_1
Xseq_inv_rst   RST   seq_rst_in   VDDD 0 sg13g2_inv_1
Xseq_buf_valid VALID seq_valid_in VDDD 0 sg13g2_buf_1
Xseq_buf_dith  DITH  seq_dith_in  VDDD 0 sg13g2_buf_1
Xseq_buf_mode  M4Q   seq_mode_in  VDDD 0 sg13g2_buf_1
