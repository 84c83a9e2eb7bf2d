integrator: resonator settling on transistors
* ============================================================================
* integrator.sp  phi1 and phi2 settling of the resonator
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice

.param period = 50n

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- input ---------------------------------------------------------------------------
* -0.3 V differential with the DAC at -VFS puts the peak state, 0.36 V, into
* a path; +0.6 V cancels the DAC, so a visit then only reads its state back.
* The first path after reset takes a packet at its first visit (sampled
* before 1035 ns), the second path at its third (sampled between 1235 ns and
* 1285 ns), which gives phi1 and phi2 steps up to twice the peak state.
.param xlow  = {vdd/2 - 0.15}
.param xhigh = {vdd/2 + 0.15}
.param xfull = {vdd/2 + 0.3}
.param xzero = {vdd/2 - 0.3}
VINP  inp_src 0 pwl(0 {xlow}  1035n {xlow}  1035.2n {xfull} 1235n {xfull} 1235.2n {xlow}  1285n {xlow}  1285.2n {xfull})
VINN  inn_src 0 pwl(0 {xhigh} 1035n {xhigh} 1035.2n {xzero} 1235n {xzero} 1235.2n {xhigh} 1285n {xhigh} 1285.2n {xzero})
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- clock, power-down and reset ------------------------------------------------------
* clock rises at 25 ns + k*50 ns; reset ends 2 ns before the edge at 1025 ns
VCLK  clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VPD   pd_src 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
XPDB  PD pd_src vbench 0 sg13g2_buf_1
VRST  rst_src 0 pwl(0 {vddd} 1023n {vddd} 1023.1n 0)
XRSTB RST rst_src vbench 0 sg13g2_buf_1

* -- blocks --------------------------------------------------------------------------
* the comparator is replaced by a held decision, so the DAC stays at -VFS
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA 0 bias
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD 0 phases
XRES INP INN VREFP VREFN OUTP OUTN 0 DOUT VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD VDDA VDDD 0 resonator
* comparator input load
CCMPP OUTP 0 20f
CCMPN OUTN 0 20f

.control
save v(P1) v(P2) v(A1) v(OUTP) v(OUTN)
tran 0.05n 1.55u 0 0.2n uic
let p1 = v(P1)
let p2 = v(P2)
let a1 = v(A1)
let vod = v(OUTP) - v(OUTN)
set wr_singlescale
set wr_vecnames
wrdata integrator.txt p1 p2 a1 vod
.endc
.end
