comparator: decision time, polarity and power-down current
* ============================================================================
* comparator.sp  StrongARM comparator transient bench
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -- device under test -----------------------------------------------------
Xdut inp inn clk pd outp outn ditp ditn vdda 0 comparator

* -- supply ----------------------------------------------------------------
Vdda vdda 0 {vdd}

* -- dither ------------------------------------------------------------------
* both inputs high in the main run, DITP low in the dither stages
.param main = 1
Vditp ditp 0 {vdd*main}
Vditn ditn 0 {vdd}

* -- clock and power-down --------------------------------------------------
* CLK stays high in power-down, as the phase generator leaves it. PD is
* released in precharge so that the first decision is cycle 0, and raised
* again after cycle 10 has set OUTP. CLK then stays high to the end.
.param pulses = 11
.param tpd    = 575n
Vclk  clks 0 PULSE({vdd} 0 40n 100p 100p 25n 50n {pulses})
Rclk  clks clk 1k
Vpd   pds  0 PWL(0 {vdd} 45n {vdd} 45.2n 0 {tpd} 0 {tpd + 0.2n} {vdd})
Rpd   pds  pd  1k

* -- inputs, one decision per cycle ----------------------------------------
* Each OTA output is 1 kOhm with 300 fF. Inputs move at 42 ns + 50 ns k, in
* the middle of precharge. The nominal common mode is VCMO, half of VDDA.
*   cycle     0     1     2     3     4     5     6     7     8     9     10
*   vd       +1m   -1m   +1m   -1m   +1m   -1m   +0.4  -0.4  +10m  -10m  +10m
*   cm       nom   nom   low   low   high  high  nom   nom   low   high  nom
.param cmn = {vdd/2}
.param cml = 0.45
.param cmh = {vdd/2 + 0.05}
Vinp inpm 0 PWL(0 {cmn+0.5m} 42.0n {cmn+0.5m}
+ 92.0n  {cmn+0.5m} 92.2n  {cmn-0.5m} 142.0n {cmn-0.5m} 142.2n {cml+0.5m}
+ 192.0n {cml+0.5m} 192.2n {cml-0.5m} 242.0n {cml-0.5m} 242.2n {cmh+0.5m}
+ 292.0n {cmh+0.5m} 292.2n {cmh-0.5m} 342.0n {cmh-0.5m} 342.2n {cmn+0.2}
+ 392.0n {cmn+0.2}   392.2n {cmn-0.2}  442.0n {cmn-0.2}  442.2n {cml+5m}
+ 492.0n {cml+5m}    492.2n {cmh-5m}   542.0n {cmh-5m}   542.2n {cmn+5m})
Vinn innm 0 PWL(0 {cmn-0.5m} 42.0n {cmn-0.5m}
+ 92.0n  {cmn-0.5m} 92.2n  {cmn+0.5m} 142.0n {cmn+0.5m} 142.2n {cml-0.5m}
+ 192.0n {cml-0.5m} 192.2n {cml+0.5m} 242.0n {cml+0.5m} 242.2n {cmh-0.5m}
+ 292.0n {cmh-0.5m} 292.2n {cmh+0.5m} 342.0n {cmh+0.5m} 342.2n {cmn-0.2}
+ 392.0n {cmn-0.2}   392.2n {cmn+0.2}  442.0n {cmn+0.2}  442.2n {cml-5m}
+ 492.0n {cml-5m}    492.2n {cmh+5m}   542.0n {cmh+5m}   542.2n {cmn-5m})

* -- dither stage inputs -------------------------------------------------------
* The dither stages drive a ramp from vstart to vend, or a level, which a
* behavioural switch puts in place of the main inputs.
.param vstart = 0
.param vend   = 0
.param tend   = 1065n
Vdtp  inpd 0 PWL(0 {cmn + vstart/2} 65n {cmn + vstart/2} {tend} {cmn + vend/2})
Vdtn  innd 0 PWL(0 {cmn - vstart/2} 65n {cmn - vstart/2} {tend} {cmn - vend/2})
Bselp inps 0 V = v(inpm)*main + v(inpd)*(1 - main)
Bseln inns 0 V = v(innm)*main + v(innd)*(1 - main)

Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 300f
Cinn inn 0 300f

* -- output loads ----------------------------------------------------------
* register input plus wire on each output
Xlp qp outp vdda 0 sg13g2_inv_1
Xln qn outn vdda 0 sg13g2_inv_1
Cwp outp 0 3f
Cwn outn 0 3f

.control
set wr_singlescale
tran 20p 700n 0 50p

* -- power-down current ----------------------------------------------------
* Taken twice, from the first operating point and after PD has overridden
* a running comparator, and the larger is kept.
meas tran idd_start avg i(Vdda) from=15n to=33n
meas tran idd_run avg i(Vdda) from=650n to=700n
let idd_pd_na = -1e9*min(idd_start, idd_run)
echo "idd_pd_na = $&idd_pd_na"

* -- supply current while deciding ------------------------------------------
meas tran idd_active avg i(Vdda) from=60n to=560n
let idd_ua = -1e6*idd_active
echo "idd_ua = $&idd_ua"

* -- decision time and polarity ---------------------------------------------
* Signs alternate, so every cycle must move both outputs. Outputs are read
* 9 ns after the CLK edge, and a later crossing counts as no decision.
let vh = 0.5*v(vdda)[0]
let k = 0
let sign = 1
let errors = 0
let decided = 0
let delays = vector(6)
while k < 11
  let tlook = 60n + 50n*k
  let tsample = tlook + 14n
  let tck = -1
  meas tran tck when v(clk)=$&vh rise=1 td=$&tlook
  meas tran vp find v(outp) at=$&tsample
  meas tran vn find v(outn) at=$&tsample
  if sign*(vp - vn) le 0
    let errors = errors + 1
  else
    let trise = -1
    let tfall = -1
    if sign > 0
      meas tran trise when v(outp)=$&vh rise=1 td=$&tck
      meas tran tfall when v(outn)=$&vh fall=1 td=$&tck
    else
      meas tran trise when v(outn)=$&vh rise=1 td=$&tck
      meas tran tfall when v(outp)=$&vh fall=1 td=$&tck
    end
    let delay = trise - tck
    if tfall - tck > delay
      let delay = tfall - tck
    end
    if k < 6
      if trise > tck
        if tfall > tck
          if delay < 9n
            let delays[k] = 1e9*delay
            let decided = decided + 1
          end
        end
      end
    end
  end
  let sign = -sign
  let k = k + 1
end
let polarity_errors = errors
echo "polarity_errors = $&polarity_errors"

* PD must leave OUTP low and OUTN high after cycle 10 set the opposite
meas tran vp find v(outp) at=700n
meas tran vn find v(outn) at=700n
let pd_errors = (vp gt 0.1*v(vdda)[0]) + (vn lt 0.9*v(vdda)[0])
echo "pd_errors = $&pd_errors"

* worse of +1 mV and -1 mV at each common mode
if decided = 6
  let decision_ns = max(delays[0], delays[1])
  let decision_low_ns = max(delays[2], delays[3])
  let decision_high_ns = max(delays[4], delays[5])
  echo "decision_ns = $&decision_ns"
  echo "decision_low_ns = $&decision_low_ns"
  echo "decision_high_ns = $&decision_high_ns"
end

* -- kickback ----------------------------------------------------------------
* differential disturbance at the inputs in the first 1 mV decision
let vdiff = v(inp) - v(inn)
meas tran t0 when v(clk)=$&vh rise=1 td=60n
let t1 = t0 + 5n
meas tran dmax max vdiff from=$&t0 to=$&t1
meas tran dmin min vdiff from=$&t0 to=$&t1
let kickback_mv = 1e3*max(abs(dmax - 1m), abs(dmin - 1m))
echo "kickback_mv = $&kickback_mv"

* ============================================================================
* Decision with DITP low
* ============================================================================
* Stage 1 finds the trip point at DITP low on a ramp of 0.75 mV a cycle from
* +9 mV, as the middle between the first 1 and the last 0, because the
* decisions may flicker over about 0.5 mV there. Stage 2 is a single
* decision, the first after power-down has cleared the latch, at 1 mV
* beyond that point, so both outputs move.
alterparam main = 0
alterparam pulses = 21
alterparam tpd = 2u
alterparam vstart = 9m
alterparam vend = 24m
reset
tran 0.1n 1030n 0 0.2n
let vdiff = v(inp) - v(inn)
let k = 0
let ones = 0
while k < 20
  let tedge = 65n + 50n*k
  let tread = tedge + 14n
  meas tran vd find vdiff at=$&tedge
  meas tran vp find v(outp) at=$&tread
  meas tran vn find v(outn) at=$&tread
  let bit = vp gt vn
  if k = 0
    let first = bit
  end
  if bit
    if ones = 0
      let first_one = vd
    end
    let ones = ones + 1
  else
    let last_zero = vd
  end
  let k = k + 1
end

* A trip point off the ramp or no decision at 1 mV beyond leaves the
* figure out rather than fail a measure that the run rests on.
if first = 0 & bit = 1
  let trip = 0.5*(first_one + last_zero)
  let beyond = trip + 1m
  alterparam pulses = 1
  alterparam vstart = $&beyond
  alterparam vend = $&beyond
  reset
  tran 20p 80n 0 50p
  meas tran vp find v(outp) at=79n
  meas tran vn find v(outn) at=79n
  if vp gt vn
    let vh = 0.5*v(vdda)[0]
    meas tran tck when v(clk)=$&vh rise=1 td=60n
    meas tran trise when v(outp)=$&vh rise=1 td=$&tck
    meas tran tfall when v(outn)=$&vh fall=1 td=$&tck
    let dither_decision_ns = 1e9*(max(trise, tfall) - tck)
    echo "dither_decision_ns = $&dither_decision_ns"
  end
end
.endc

.end
