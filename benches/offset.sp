offset: comparator trip point at each dither level on a slow differential ramp
* ============================================================================
* offset.sp  comparator trip point at each dither level
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* -- device under test -----------------------------------------------------
Xdut inp inn clk pd outp outn ditp ditn vdda 0 comparator

* -- supply ----------------------------------------------------------------
Vdda vdda 0 {vdd}

* -- dither ------------------------------------------------------------------
* level p holds DITP low, level n DITN low
.param ditp_low = 1
Vditp ditp 0 {vdd*(1 - ditp_low)}
Vditn ditn 0 {vdd*ditp_low}

* -- clock and power-down --------------------------------------------------
* CLK rises, and the comparator decides, at 65 ns + 50 ns k
.param cycles = 36
.param span   = 36m
Vclk  clks 0 PULSE({vdd} 0 40n 100p 100p 25n 50n)
Rclk  clks clk 1k
Vpd   pds  0 PWL(0 {vdd} 45n {vdd} 45.2n 0)
Rpd   pds  pd  1k

* -- differential ramp at VCMO ----------------------------------------------
* 1 mV a cycle through the OTA outputs' 1 kOhm with 300 fF, from 18 mV
* below the level's nominal trip point at the first decision to 17 mV above
* it at the last. The trip points lie 13 to 20 mV from zero over corners,
* so each stays inside the ramp with 12 mV of mismatch offset.
.param cmn    = {vdd/2}
.param centre = {16m*(2*ditp_low - 1)}
.param first  = 65n
.param tlast  = {first + 50n*cycles}
.csparam cycles = {cycles}
.csparam span   = {span}
.csparam first  = {first}
.csparam tlast  = {tlast}
Vinp inps 0 PWL(0 {cmn + centre/2 - span/4} {first} {cmn + centre/2 - span/4}
+ {tlast} {cmn + centre/2 + span/4})
Vinn inns 0 PWL(0 {cmn - centre/2 + span/4} {first} {cmn - centre/2 + span/4}
+ {tlast} {cmn - centre/2 - span/4})
Rinp inps inp 1k
Rinn inns inn 1k
Cinp inp 0 300f
Cinn inn 0 300f

* -- output loads ----------------------------------------------------------
Xlp qp outp vdda 0 sg13g2_inv_1
Xln qn outn vdda 0 sg13g2_inv_1
Cwp outp 0 3f
Cwn outn 0 3f

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
let run = 0
while run < 2
  if run = 0
    set level = p
    alterparam ditp_low = 1
  else
    set level = n
    alterparam ditp_low = 0
  end
  reset
  tran 0.1n $&tlast 0 0.2n

  * -- decisions -------------------------------------------------------------
  * Each decision is read 14 ns after its edge and printed with the level
  * and the input at the edge; the model's script finds the trip points.
  let vdiff = v(inp) - v(inn)
  let k = 0
  while k < cycles
    let tedge = first + 50n*k
    let tread = tedge + 14n
    meas tran vd find vdiff at=$&tedge
    meas tran vp find v(outp) at=$&tread
    meas tran vn find v(outn) at=$&tread
    let bit = vp gt vn
    echo "decision $level $&vd $&bit"
    let k = k + 1
  end
  let run = run + 1
end
.endc
.end
