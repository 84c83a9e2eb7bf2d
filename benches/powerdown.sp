powerdown: VDDA current after enable falls in each phase, clock held
* ============================================================================
* powerdown.sp  power-down current from each phase of a running macro
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice
.include circuits/guarel.spice

.param period    = 50n
.param ftone     = 5.078125e6
.param amplitude = 0.15
* 1 selects the fourth-order cascade
.param m4        = 0

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- input ---------------------------------------------------------------------
VINP  inp_src 0 sin({vdd/2} {amplitude}  {ftone})
VINN  inn_src 0 sin({vdd/2} {-amplitude} {ftone})
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- enable windows -------------------------------------------------------------
* Four wake-ups, 2.15 us apart so that each starts at the same point of the
* clock. Enable falls 1037.5 ns after it rose, when RST has been released
* for about four cycles, and each later window falls 25 ns further into the
* cycle: phi1 and phi2 of one path, then phi1 and phi2 of the other.
.param rise0 = 100n
.param rise1 = 2250n
.param rise2 = 4400n
.param rise3 = 6550n
.param fall0 = 1137.5n
.param fall1 = 3312.5n
.param fall2 = 5487.5n
.param fall3 = 7662.5n
* the clock stays still for 20 periods, so it restarts at the level it held
.param hold  = 1000n
VEN   en_src 0 pwl(0 0 {rise0} 0 {rise0 + 100p} {vddd} {fall0} {vddd} {fall0 + 100p} 0
+ {rise1} 0 {rise1 + 100p} {vddd} {fall1} {vddd} {fall1 + 100p} 0
+ {rise2} 0 {rise2 + 100p} {vddd} {fall2} {vddd} {fall2 + 100p} 0
+ {rise3} 0 {rise3 + 100p} {vddd} {fall3} {vddd} {fall3 + 100p} 0)
REN   en_src EN 100
VM4   m4_src 0 {m4*vddd}
RM4   m4_src M4 100

* -- clock, held through each power-down ----------------------------------------------
* The clock rises at 25 ns + k*50 ns, so phi1 (clock high) holds it high.
VCLK  clk_run 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
BCLK  clk_src 0 V = (time > {fall0} && time < {fall0 + hold}) ? {vddd} :
+                   (time > {fall1} && time < {fall1 + hold}) ? 0 :
+                   (time > {fall2} && time < {fall2 + hold}) ? {vddd} :
+                   (time > {fall3}) ? 0 : v(clk_run)
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2

* -- sequencer -------------------------------------------------------------------
.include benches/sequencer_cosim.inc

* -- macro -------------------------------------------------------------------------
XDUT INP INN VREFP VREFN IREF CLK PD PD1 PD2 M4Q RST DITH DOUT VDDA VDDD 0 guarel
CDOUT DOUT 0 20f
CVALID VALID 0 20f

* the window times, for the control section
.csparam fall0 = {fall0}
.csparam fall1 = {fall1}
.csparam fall2 = {fall2}
.csparam fall3 = {fall3}
.csparam hold  = {hold}

.control
* as in the modulator bench, keep trtol at 7 beside the XSPICE bridges
set xtrtol=7
* reltol 1e-3 as in the modulator bench; 1 TOhm from every node to ground
* keeps the comparator's decisions from stopping the run
* abstol 0.1 nA: at ss_cold the run stopped with a time step too small where
* comparator 1 resolved a zero input during the third wake-up; with it the
* run passes and ff_hot reads the same current to 3 pA in 834 nA
option reltol=1e-3 rshunt=1e12 abstol=1e-10
save v(EN) v(PD) i(VDDA) v(xdut.a1) v(xdut.a2) v(xdut.b1) v(xdut.b2)
tran 0.2n 8.67u 0 1n uic

meas tran idda_run avg i(VDDA) from=950n to=1130n
let idda_run_ua = -idda_run*1e6
echo "idda_run_ua = $&idda_run_ua"

* -- current of each window, named by the path phase that enable cut -----------------
* A phase that no window cut prints nothing, so the worst figure is missing
* and the run fails. The average is taken 0.6 to 1.0 us after enable falls.
* The current still creeps down after that (at ff_hot 0.499 uA at 0.8 to
* 1.0 us, 0.493 uA at 1.2 to 1.4 us), so the figure reads a little high.
let falls = vector(4)
let falls[0] = fall0
let falls[1] = fall1
let falls[2] = fall2
let falls[3] = fall3
let idda_ua = 0
let cut = 0
foreach phase a1 a2 b1 b2
  let window = 0
  while window < 4
    let before = falls[window] - 2n
    let quiet_from = falls[window] + 0.6u
    let quiet_to = falls[window] + hold
    meas tran level find v(xdut.{$phase}) at=$&before
    * the phases swing rail to rail on VDDD, at least 1.08 V
    if level > 0.5
      meas tran current avg i(VDDA) from=$&quiet_from to=$&quiet_to
      let current_ua = -current*1e6
      echo "idda_{$phase}_ua = $&current_ua"
      let idda_ua = max(idda_ua, current_ua)
      let cut = cut + 1
    end
    let window = window + 1
  end
end
if cut = 4
  echo "idda_ua = $&idda_ua"
end
.endc
.end
