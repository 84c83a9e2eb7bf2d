powerdown: VDDA current of a running macro after enable falls, clock held
* ============================================================================
* powerdown.sp  power-down current from a running macro
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice
.include circuits/guarel.spice

.param period    = 50n
.param ftone     = 5.078125e6
.param amplitude = 0.15

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- input ---------------------------------------------------------------------
VINP  inp_src 0 sin({vdd/2} {amplitude}  {ftone})
VINN  inn_src 0 sin({vdd/2} {-amplitude} {ftone})
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- clock and enable --------------------------------------------------------------
* enable rises at 100 ns and falls at 2.6 us; the clock stops low after its
* falling edge at 2.7 us
VCLK  clk_run 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
BCLK  clk_src 0 V = time < 2.71u ? v(clk_run) : 0
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VEN   en_src 0 pwl(0 0 100n 0 100.1n {vddd} 2.6u {vddd} 2.6001u 0)
REN   en_src EN 100

* -- sequencer -------------------------------------------------------------------
.include benches/sequencer_cosim.inc

* -- macro -------------------------------------------------------------------------
XDUT INP INN VREFP VREFN IREF CLK PD RST DITH DOUT VDDA VDDD 0 guarel
CDOUT DOUT 0 20f
CVALID VALID 0 20f

.control
* as in the modulator bench, keep trtol at 7 beside the XSPICE bridges
set xtrtol=7
* reltol 1e-3 as in the modulator bench; at ff_hot it read 0.4508 uA, as 1e-4 did
* 1 TOhm from every node to ground: with the dither, the run at tt once
* stopped with a time step too small as the comparator decided, and ran
* clean at every corner with it
option reltol=1e-3 rshunt=1e12
save v(CLK) v(EN) v(PD) v(VALID) i(VDDA) i(VDDD)
tran 0.2n 4.0u 0 1n uic
meas tran idda_run avg i(VDDA) from=2.0u to=2.5u
meas tran idda avg i(VDDA) from=3.6u to=4.0u
let idda_ua = -idda*1e6
let idda_run_ua = -idda_run*1e6
echo "idda_run_ua = $&idda_run_ua"
echo "idda_ua = $&idda_ua"
.endc
.end
