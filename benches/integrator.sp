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
* -0.3 V differential with the DAC at -VFS puts 0.9 k, 0.30 V at k = 1/3, into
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

* -- resonator and mode -------------------------------------------------------
* stage = 2 runs the second resonator's cell, with its phi1 and phi2 ports
* swapped, on its own sizes; its input steps then fall inside its sampling
* phase, well before that phase ends. m4 = 1 starts a second phase
* generator, whose phi1 samples the outputs into the second resonator's
* input branch. In the second-order mode that generator is held off and
* only its open switches and the link remain on the outputs.
.param stage     = 1
.param m4        = 0
.param net_ci_w  = {stage == 2 ? ci2_w  : ci1_w}
.param net_cf_w  = {stage == 2 ? cf2_w  : cf1_w}
.param net_dac_w = {stage == 2 ? dac2_w : dac1_w}
VM4B  m4b_src 0 {vddd*(1 - m4)}
XM4B  M4B m4b_src vbench 0 sg13g2_buf_1
XPD2  PD2 PD M4B VDDD 0 sg13g2_or2_1

* -- blocks --------------------------------------------------------------------------
* the comparator is replaced by a held decision, so the DAC stays at -VFS
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA 0 bias
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD 0 phases
.if (stage == 2)
XRES INP INN VREFP VREFN OUTP OUTN 0 DOUT P2 VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P2 P2B P1 P1B P2E P1E A2 A2B B1 B1B B2 B2B A1 A1B RST PD VDDA VDDD 0 resonator
+ ci_w={net_ci_w} cf_w={net_cf_w} dac_w={net_dac_w}
VOWN1 OWN1 P2 0
VOWN2 OWN2 P1 0
VOWNA OWNA A2 0
.else
XRES INP INN VREFP VREFN OUTP OUTN 0 DOUT P1 VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD VDDA VDDD 0 resonator
+ ci_w={net_ci_w} cf_w={net_cf_w} dac_w={net_dac_w}
VOWN1 OWN1 P1 0
VOWN2 OWN2 P2 0
VOWNA OWNA A1 0
* second resonator's input on the outputs
XPHASES2 CLK PD2 Q1 Q1B Q2 Q2B Q1E Q2E QA1 QA1B QA2 QA2B QB1 QB1B QB2 QB2B VDDD 0
+ phases
XLOAD2 OUTP OUTN SUM2P SUM2N VCMI Q2 Q2B Q1 Q1B Q2E Q1E VDDA 0 resonator_input
+ ci_w={ci2_w}
RSUM2P SUM2P VCMI 10meg
RSUM2N SUM2N VCMI 10meg
CLINKP OUTP 0 10f
CLINKN OUTN 0 10f
.endif
* comparator input load
CCMPP OUTP 0 20f
CCMPN OUTN 0 20f


.control
save v(OWN1) v(OWN2) v(OWNA) v(OUTP) v(OUTN)
tran 0.05n 1.55u 0 0.2n uic
let p1 = v(OWN1)
let p2 = v(OWN2)
let a1 = v(OWNA)
let vod = v(OUTP) - v(OUTN)
set wr_singlescale
set wr_vecnames
wrdata integrator.txt p1 p2 a1 vod
.endc
.end
