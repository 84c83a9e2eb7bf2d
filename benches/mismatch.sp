mismatch: round trip of each resonator path, two reset segments
* ============================================================================
* mismatch.sp  round-trip gain of each path and the carried share
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice

.param period = 50n

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- input ---------------------------------------------------------------------------
* -0.3 V differential with the DAC at -VFS puts 0.9 k, 0.30 V at k = 1/3, into
* a path; +0.6 V cancels the DAC, so a visit then only reads its state back.
* Reset ends 2 ns before the clock edges at release and at second, and the
* first path after each takes a packet at its first visit. The phase
* generator gives that visit to path B after release and to path A after
* second, so the gain of each path is read over the first five visits with
* the other path empty, where the carried charge shows alone. After second,
* path B takes a second packet at its third visit, so that path A, by then
* the smaller, later sees a step of twice the peak state.
* The first release waits until the common-mode loops have settled: without
* mismatch at ss_cold a release at 525 ns read the paths 0.31% apart, 775 ns
* 0.064% and 1025 ns 0.002%.
* stage = 2 runs the second resonator's cell, phi1 and phi2 ports swapped,
* on its own sizes. Its release comes half a period later, so that it sees
* the same sequence in its own phases, and the input is scaled by its DAC
* ratio (Cdac2/Ci2 = 1/3), so that +0.2 V still cancels its DAC.
.param stage     = 1
.param net_ci_w  = {stage == 2 ? ci2_w  : ci1_w}
.param net_cf_w  = {stage == 2 ? cf2_w  : cf1_w}
.param net_dac_w = {stage == 2 ? dac2_w : dac1_w}
.param xscale    = {stage == 2 ? 1/3 : 1}
.param release   = {1025n + (stage - 1)*period/2}
.param second    = {release + 450n}
.param xlow  = {vdd/2 - 0.15*xscale}
.param xhigh = {vdd/2 + 0.15*xscale}
.param xfull = {vdd/2 + 0.3*xscale}
.param xzero = {vdd/2 - 0.3*xscale}
.csparam stop = {second + 430n}
VINP  inp_src 0 pwl(0 {xlow}  {release + 10n} {xlow}  {release + 10.2n} {xfull}
+ {second - 40n} {xfull} {second - 39.8n} {xlow}  {second + 10n} {xlow}  {second + 10.2n} {xfull}
+ {second + 210n} {xfull} {second + 210.2n} {xlow}  {second + 260n} {xlow}  {second + 260.2n} {xfull})
VINN  inn_src 0 pwl(0 {xhigh} {release + 10n} {xhigh} {release + 10.2n} {xzero}
+ {second - 40n} {xzero} {second - 39.8n} {xhigh} {second + 10n} {xhigh} {second + 10.2n} {xzero}
+ {second + 210n} {xzero} {second + 210.2n} {xhigh} {second + 260n} {xhigh} {second + 260.2n} {xzero})
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- clock, power-down and reset ------------------------------------------------------
* clock rises at 25 ns + k*50 ns
VCLK  clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VPD   pd_src 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
XPDB  PD pd_src vbench 0 sg13g2_buf_1
* The second reset starts with the sixth phi1 after release and lasts four
* periods, so that each storage pair is written twice while it holds.
VRST  rst_src 0 pwl(0 {vddd} {release - 2n} {vddd} {release - 1.9n} 0 {release + 251n} 0
+ {release + 251.1n} {vddd} {second - 2n} {vddd} {second - 1.9n} 0)
XRSTB RST rst_src vbench 0 sg13g2_buf_1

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
.endif
* comparator input load
CCMPP OUTP 0 20f
CCMPN OUTN 0 20f

.control
save v(OWN1) v(OWN2) v(OWNA) v(OUTP) v(OUTN)
* A 1 ns step limit and trtol 14 read four samples at ss_cold within 0.016% of
* a 0.2 ns limit and the default trtol, the worst of them within 0.001%, with
* 40% fewer time points. The row allows 0.3%. Reltol 3e-4 in place of the
* project's 1e-4 moved the path difference of samples 1 and 2 at ss_cold and
* ss_hot by up to 0.011% and the leak by up to 0.009%, for 10 to 19% less CPU;
* 1e-3 moved them by up to 0.041% and 0.096% and was not taken.
option trtol=14 reltol=3e-4
tran 0.05n $&stop 0 1n uic
let p1 = v(OWN1)
let p2 = v(OWN2)
let a1 = v(OWNA)
let vod = v(OUTP) - v(OUTN)
set wr_singlescale
set wr_vecnames
wrdata integrator.txt p1 p2 a1 vod
.endc
.end
