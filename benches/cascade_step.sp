cascade_step: sign and gains of the fourth-order cascade from held-bit DC steps
* ============================================================================
* cascade_step.sp  DC steps through both resonators and comparator 2
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice
.include circuits/guarel.spice

.param period = 50n

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- schedule ------------------------------------------------------------------
* Reset ends 2 ns before phi2 starts at 450 ns, so that both registers hold
* the bench's bits before the first charge of either DAC. Each segment lasts
* six samples, four of them with every input held since the phi2 before.
* Segments 1 and 2 step the input with both bits held, segment 3 steps
* resonator 2's bit, segment 4 resonator 1's bit.
.param trst  = 448n
.param step1 = {trst + 2n + 6*period - 10n}
.param step2 = {step1 + 6*period}
.param step3 = {step2 + 6*period}
.param tstop = {step3 + 6*period + 10n}
.csparam tstop = {tstop}

* -- input ---------------------------------------------------------------------
* -0.55 V, then -0.25 V differential, against +VFS from DAC 1, so that
* resonator 1 takes small packets and resonator 2 stays inside its swing
.param xlow  = -0.55
.param xhigh = -0.25
VINP  inp_src 0 pwl(0 {vdd/2 + xlow/2}  {step1} {vdd/2 + xlow/2}  {step1 + 0.2n} {vdd/2 + xhigh/2})
VINN  inn_src 0 pwl(0 {vdd/2 - xlow/2}  {step1} {vdd/2 - xlow/2}  {step1 + 0.2n} {vdd/2 - xhigh/2})
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- held DAC bits -------------------------------------------------------------------
* resonator 1 at d = +1 until the last segment, resonator 2 at d = -1 until
* the third
VBIT1 bit1_src 0 pwl(0 {vddd} {step3} {vddd} {step3 + 0.1n} 0)
VBIT2 bit2_src 0 pwl(0 0 {step2} 0 {step2 + 0.1n} {vddd})
XBIT1 DIN1 bit1_src vbench 0 sg13g2_buf_1
XBIT2 DIN2 bit2_src vbench 0 sg13g2_buf_1

* -- clock, power-down and reset ------------------------------------------------------
* clock rises at 25 ns + k*50 ns
VCLK  clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VPD   pd_src 0 pwl(0 {vddd} 50n {vddd} 50.1n 0)
XPDB  PD pd_src vbench 0 sg13g2_buf_1
VRST  rst_src 0 pwl(0 {vddd} {trst} {vddd} {trst + 0.1n} 0)
XRSTB RST rst_src vbench 0 sg13g2_buf_1

* -- blocks, wired as in the macro's fourth-order mode --------------------------------
XBIAS IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA 0 bias
XPHASES CLK PD P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B VDDD 0 phases
XLOOP INP INN VREFP VREFN OUTP OUTN OUTP2 OUTN2 DIN1 DIN2 DOUT DCK1 CLK P2B_2
+ VCMO VCMI VBP VBPC VBNC VBNS VBN
+ P1 P1B P2 P2B P1E P2E A1 A1B A2 A2B B1 B1B B2 B2B RST PD PD VDDA VDDD 0
+ cascade
* resonator 1's register on phi2, as the macro's clock select gives it
XCKSEL DCK1 P1 P2 VDDD VDDD 0 sg13g2_mux2_1
* comparator 2 without dither; comparator 1's input as the load on resonator 1
XCMP2 OUTP2 OUTN2 P2B_2 PD DEC2P DEC2N VDDA VDDA VDDA 0 comparator
CCMPP OUTP 0 20f
CCMPN OUTN 0 20f

.control
set num_threads=1
option reltol=1e-3
save v(P1) v(xloop.p2_2) v(OUTP) v(OUTN) v(OUTP2) v(OUTN2) v(DEC2P) v(inp_src) v(inn_src) v(DIN1) v(DIN2) v(RST)
tran 0.2n $&tstop 0 1n uic
let time_points = length(time)
rusage trantime tranpoints
echo "time_points = $&time_points"
let p1 = v(P1)
let p2 = v(xloop.p2_2)
let rst = v(RST)
let x = v(inp_src) - v(inn_src)
let v1 = v(OUTP) - v(OUTN)
let v2 = v(OUTP2) - v(OUTN2)
let dec2 = v(DEC2P)
let din1 = v(DIN1)
let din2 = v(DIN2)
set wr_singlescale
set wr_vecnames
wrdata steps.txt p1 p2 rst x v1 v2 dec2 din1 din2
.endc
.end
