ota_dc: OTA DC transfer, gain across the swing and supply current
* ============================================================================
* ota_dc.sp  OTA DC transfer and supply current
* ============================================================================

.include benches/ota_harness.inc

* -- input servo --------------------------------------------------------------
* Open-loop OTA with a unity servo: the differential input settles wherever the
* output reaches the swept target, so the input offset never saturates the sweep.
Vtgt   target 0 0
Bsrv   diff 0 v = v(target) - (v(outp)-v(outn))
Einp   inp vcmi diff 0  0.5
Einn   inn vcmi diff 0 -0.5

.control
save all

* -- operating point, PD low -------------------------------------------------
op
let idd      = -i(vdd)*1e6
let outcm    = (v(outp)+v(outn))/2
let cmerr    = abs(outcm - v(vcmo))*1e3
let vcmo_op  = v(vcmo)
let vcmi_op  = v(vcmi)
let vbp_op   = v(vbp)
let vbpc_op  = v(vbpc)
let vbnc_op  = v(vbnc)
let vbns_op  = v(vbns)
let vbn_op   = v(vbn)
let fold_op  = v(xota.foldp)
echo "idd_ua = $&idd"
echo "outcm_v = $&outcm"
echo "dc_cm_error_mv = $&cmerr"
echo "vcmo_v = $&vcmo_op"
echo "vcmi_v = $&vcmi_op"
echo "vbp_v = $&vbp_op"
echo "vbpc_v = $&vbpc_op"
echo "vbnc_v = $&vbnc_op"
echo "vbns_v = $&vbns_op"
echo "vbn_v = $&vbn_op"
echo "fold_v = $&fold_op"

* -- transfer sweep -----------------------------------------------------------
dc vtgt -0.9 0.9 0.002
let od    = v(outp) - v(outn)
let id    = v(inp) - v(inn)
let gain  = abs(deriv(od)/deriv(id))
meas dc g0    find gain when od=0
meas dc gpos  find gain when od=0.36
meas dc gneg  find gain when od=-0.36
let gn    = gain/g0
meas dc xpos  find od when gn=0.5 cross=last
meas dc xneg  find od when gn=0.5 cross=1
if g0 > 0
  let gain_db = db(g0)
  echo "gain_db = $&gain_db"
end
if gpos > 0 and gneg > 0
  let gain_peak_db = db(min(gpos, gneg))
  echo "gain_peak_db = $&gain_peak_db"
end
if xpos > 0 and xneg < 0
  let swing_mv = min(xpos, -xneg)*1e3
  echo "swing_mv = $&swing_mv"
end

* -- power-down current ---------------------------------------------------------
* PD rises at 200 ns; the current is averaged once the references have decayed.
tran 1n 3u
meas tran ipd avg i(vdd) from=2.5u to=3u
let idd_pd = -ipd*1e6
echo "idd_pd_ua = $&idd_pd"
.endc
.end
