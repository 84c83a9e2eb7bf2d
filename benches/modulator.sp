modulator: whole Guarel macro on transistors, -6 dBFS tone at 5.078125 MHz
* ============================================================================
* modulator.sp  whole macro, wake-up, tone, power
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/resonator.spice
.include circuits/guarel.spice

* -- stimulus ------------------------------------------------------------------
.param period    = 50n
.param ftone     = 5.078125e6
.param amplitude = 0.15
.param tenable   = 100n
* 1 selects the fourth-order cascade
.param m4        = 0
* 1 adds the overload burst: 64 samples at 0 dBFS from the first sample
* after VALID (1.575 us at tt), then 128 samples at -6 dBFS
.param burst     = 0
.param tburst    = 1.6u
.param nburst    = 64
.csparam m4 = {m4}
.csparam burst = {burst}

* -- supplies, references and bias current ------------------------------------
.include benches/bench_supplies.inc

* -- input ---------------------------------------------------------------------
* -6 dBFS is 0.3 V peak differential against the 0.6 V full scale
VINP  inp_src inp_burst sin({vdd/2} {amplitude}  {ftone})
VINN  inn_src inn_burst sin({vdd/2} {-amplitude} {ftone})
* the burst doubles the sine in phase; without it these are 0 V
BINPB inp_burst 0 V = ((time > {tburst}) && (time < {tburst + nburst*period}) ? {burst*amplitude} : 0) * sin(2*pi*{ftone}*time)
BINNB inn_burst 0 V = ((time > {tburst}) && (time < {tburst + nburst*period}) ? {-burst*amplitude} : 0) * sin(2*pi*{ftone}*time)
RINP  inp_src INP 200
RINN  inn_src INN 200

* -- clock and enable --------------------------------------------------------------
VCLK  clk_src 0 pulse(0 {vddd} {period/2} 100p 100p {period/2 - 100p} {period})
RCLK  clk_src clk_in 100
XCLKB CLK clk_in vbench 0 sg13g2_buf_2
VEN   en_src 0 pwl(0 0 {tenable} 0 {tenable + 100p} {vddd})
REN   en_src EN 100
VM4   m4_src 0 {m4*vddd}
RM4   m4_src M4 100

* -- sequencer -------------------------------------------------------------------
.include benches/sequencer_cosim.inc

* -- macro -------------------------------------------------------------------------
XDUT INP INN VREFP VREFN IREF CLK PD PD1 PD2 M4Q RST DITH DOUT VDDA VDDD 0 guarel
CDOUT DOUT 0 20f
CVALID VALID 0 20f

.control
* XSPICE cuts trtol to 1 for its bridges and the co-simulated sequencer,
* which triples the time points of the analog; its events are 50 ns apart,
* so the usual 7 serves
set xtrtol=7
* reltol 1e-3 halves the time points of this run; at tt it moved the tone by
* 0.003 dB and the wake-up settling by 0.06 mV against 1e-4
* 1 TOhm from every node to ground: with the dither, the run at tt once
* stopped with a time step too small as the comparator decided, and ran
* clean at every corner with it
option reltol=1e-3 rshunt=1e12
save v(CLK) v(EN) v(VALID) v(DOUT) v(M4Q) v(INP) v(INN) v(VDDA) v(VDDD) i(VDDA) i(VDDD)
+ v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbns) v(xdut.vbn) v(xdut.vcmo) v(xdut.vcmi)
+ v(xdut.outp) v(xdut.outn) v(xdut.outp2) v(xdut.outn2) v(inp_burst)
* 100 ns before enable, then 290 clock periods; with the burst, 224
if burst > 0.5
  tran 0.2n 11.3u 0 1n uic
else
  tran 0.2n 14.6u 0 1n uic
end
let time_points = length(time)
rusage trantime tranpoints
echo "time_points = $&time_points"
let clk = v(CLK)
let en = v(EN)
let valid = v(VALID)
let dout = v(DOUT)
let mode = v(M4Q)
let vin = v(INP) - v(INN)
let power = -(v(VDDA)*i(VDDA) + v(VDDD)*i(VDDD))
let s_vbp = v(xdut.vbp)
let s_vbpc = v(xdut.vbpc)
let s_vbnc = v(xdut.vbnc)
let s_vbns = v(xdut.vbns)
let s_vbn = v(xdut.vbn)
let s_vcmo = v(xdut.vcmo)
let s_vcmi = v(xdut.vcmi)
let s_vocm = (v(xdut.outp) + v(xdut.outn))/2
set wr_singlescale
set wr_vecnames
* PD2 holds resonator 2's outputs at VSS in the second-order mode, so its
* common mode is a settling column only in the fourth-order mode
if burst > 0.5
  let overload = v(inp_burst)
  let v1 = v(xdut.outp) - v(xdut.outn)
  let v2 = v(xdut.outp2) - v(xdut.outn2)
  wrdata waves.txt clk en valid dout mode vin power overload v1 v2 s_vbp s_vcmo
else
  if m4 > 0.5
    let s_vocm2 = (v(xdut.outp2) + v(xdut.outn2))/2
    wrdata waves.txt clk en valid dout mode vin power s_vbp s_vbpc s_vbnc s_vbns s_vbn s_vcmo s_vcmi s_vocm s_vocm2
  else
    wrdata waves.txt clk en valid dout mode vin power s_vbp s_vbpc s_vbnc s_vbns s_vbn s_vcmo s_vcmi s_vocm
  end
end
.endc
.end
