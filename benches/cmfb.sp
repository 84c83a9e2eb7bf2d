cmfb: common-mode kick into both OTA outputs, switched CMFB recovery
* ============================================================================
* cmfb.sp  output common-mode recovery of the switched CMFB
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice

.param period = 50n

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- input ---------------------------------------------------------------------------
* +0.6 V differential cancels the DAC held at -VFS, so the differential state
* stays near zero and only the common mode moves
VINP  inp_src 0 {vdd/2 + 0.3}
VINN  inn_src 0 {vdd/2 - 0.3}
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- clock, power-down and reset ------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VPD   pd_src 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
XPDB  PD pd_src vbench 0 sg13g2_buf_1
VRST  rst_src 0 pwl(0 {vddd} 423n {vddd} 423.1n 0)
XRSTB RST rst_src vbench 0 sg13g2_buf_1

* -- common-mode kick ---------------------------------------------------------------
* 100 fC into each output, more than the output-side switches inject, 5 ns
* before phi2 ends, so that the refresh capacitors leave with the error.
* The run is repeated without it (kick = 0), and the difference of the two
* is the kick's own response, free of the slow drift of the summing-node
* common mode after reset.
.param kick = 1
IKP   0 OUTP pulse(0 {50u*kick} 568n 100p 100p 1.9n 1u)
IKN   0 OUTN pulse(0 {50u*kick} 568n 100p 100p 1.9n 1u)

* -- blocks --------------------------------------------------------------------------
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA 0 bias
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD 0 phases
XRES INP INN VREFP VREFN OUTP OUTN 0 DOUT P1 VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD VDDA VDDD 0 resonator
* both dither inputs high: no trip shift
XCMP  OUTP OUTN P1B PD DECP DECN VDDA VDDA VDDA 0 comparator

.control
save v(P1) v(OUTP) v(OUTN) v(VCMO)
* a 1 ns step limit moved the ss_cold kick by 0.008 mV against 0.2 ns, with
* the same recovery, and saves a quarter of the time points
tran 0.1n 1.35u 0 1n uic
let p1 = v(P1)
let vocm = (v(OUTP) + v(OUTN))/2
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt p1 vocm
alterparam kick = 0
reset
tran 0.1n 1.35u 0 1n uic
let p1 = v(P1)
let vocm = (v(OUTP) + v(OUTN))/2
wrdata cmfb_quiet.txt p1 vocm
.endc
.end
