noise: resonator state noise a sample, phi1 OTA noise and sampled kT/C
* ============================================================================
* noise.sp  resonator state noise from .noise
* ============================================================================
* An estimate from .noise: ngspice has no periodic noise analysis and its devices are silent in transient.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/dac.spice
.include circuits/comparator.spice
.include circuits/resonator.spice

* KLU refuses .noise, so the sparse solver is named here.
.option sparse

* -- supplies and reference current ------------------------------------------------
Vdd    vdda 0    {vdd}
Vddd   vddd 0    {vddd}
Von    on   0    {vddd}
Voff   off  0    0
Vpd    pd   0    0
Iref   vdda iref dc 10u
Rref   vdda iref 10meg noisy=0

Xbias  iref pd vbp vbpc vbnc vbns vbn vcmo vcmi vdda 0 bias

* -- input and references, through the source impedances of the benches ---------
Vmid   mid   0      {vdd/2}
Rinp   mid   inp    200
Rinn   mid   inn    200
Vrfp   refp_src 0   {vdd/2 + 0.3}
Vrfn   refn_src 0   {vdd/2 - 0.3}
Rrfp   refp_src vrefp 50
Rrfn   refn_src vrefn 50
Crfp   vrefp 0      100p
Crfn   vrefn 0      100p

* -- phases ---------------------------------------------------------------------
* held as phi1 of path A, then as phi2 of path A (phase2 = 1)
.param phase2 = 0
Vp1    p1   0 {vddd*(1 - phase2)}
Vp1b   p1b  0 {vddd*phase2}
Vp2    p2   0 {vddd*phase2}
Vp2b   p2b  0 {vddd*(1 - phase2)}
Vp1e   p1e  0 {vddd*(1 - phase2)}
Vp2e   p2e  0 {vddd*phase2}
Va1    a1   0 {vddd*(1 - phase2)}
Va1b   a1b  0 {vddd*phase2}
Va2    a2   0 {vddd*phase2}
Va2b   a2b  0 {vddd*(1 - phase2)}
Vrst   rst  0 0

* -- resonator ------------------------------------------------------------------
* stage = 2 reads the second resonator's network around the same OTA cell
.param stage     = 1
.param net_ci_w  = {stage == 2 ? ci2_w  : ci1_w}
.param net_cf_w  = {stage == 2 ? cf2_w  : cf1_w}
.param net_dac_w = {stage == 2 ? dac2_w : dac1_w}

* ============================================================================
* OTA and the resonator network, loop closed
* ============================================================================
X1     vgn vgp outp outn vcmo vbp vbpc vbnc vbns vbn p1 p1b p2 p2b pd vdda 0 ota
Xnet   inp inn vrefp vrefn vgp vgn outp outn off dout p1 vcmo vcmi
+ p1 p1b p2 p2b p1e p2e a1 a1b a2 a2b off on off on rst
+ vdda vddd 0 resonator_network ci_w={net_ci_w} cf_w={net_cf_w} dac_w={net_dac_w}
* comparator in precharge, as through phi1, with the dither off
Xcmp   outp outn off pd decp decn vdda vdda vdda 0 comparator

* -- DC paths -------------------------------------------------------------------
* Bench elements, not circuit: noisy=0 keeps their thermal noise out of the
* estimate, while the switches, the OTA and the bias poly resistors keep theirs.
Rvgp   vgp vcmi 10meg noisy=0
Rvgn   vgn vcmi 10meg noisy=0

* -- averaged CMFB ------------------------------------------------------------
* refresh path as its conductance fs*Cref from VCMO - VBN below the output
* common mode, noiseless like the DC paths
Bcm    cm 0 v = (v(outp)+v(outn))/2 - v(vcmo) + v(vbn)
Rcm    cm x1.cmfb {1/(20e6*40e-15)} noisy=0

.option rshunt=1e12
.nodeset v(xnet.xdac.bit)=0 v(xnet.xdac.xreg.net6)={vddd} v(xnet.xdac.xreg.net5)=0
+ v(xnet.xdac.xreg.net2)={vddd} v(decp)=0 v(decn)={vddd}

* -- probes --------------------------------------------------------------------
* A controlled source on these nodes moves the operating point off gmin
* stepping, so differences are read from noiseless 1 GOhm bridges: v(cia, cib)
* is half the differential voltage across both Ci (likewise dac for the DAC
* capacitor). The 1 TOhm shunt on every node reads them 0.05% low.
Rcia   cia  xnet.xin.cisp   1g noisy=0
Rcib   cia  xnet.xin.drvn   1g noisy=0
Rcic   cib  xnet.xin.cisn   1g noisy=0
Rcid   cib  xnet.xin.drvp   1g noisy=0
Rdaa   daa  xnet.xdac.sump  1g noisy=0
Rdab   daa  xnet.xdac.drvn  1g noisy=0
Rdac   dab  xnet.xdac.sumn  1g noisy=0
Rdad   dab  xnet.xdac.drvp  1g noisy=0

* Input of every .noise run. ngspice 45 adds the input-referred noise of an
* OSDI device's first generator into that device's output total; a current
* into the summing node has enough gain to the output to make that negligible.
Iin    0 vgp dc 0 ac 1
Btemp  kelvin 0 v = temper + 273.15

.control
save all

* -- constants ------------------------------------------------------------------
let boltzmann = 1.380649e-23
let fs        = 20e6

* ============================================================================
* phi1, OTA and switch noise frozen on the state
* ============================================================================
op
* k is Ci/CF (2 and 6 units), the charge gain of phi1 onto the state
let kratio   = 2*@c.xnet.xin.xcip1.c1[capacitance]/(6*@c.xnet.xcfp1.c1[capacitance])
echo "k_ratio = $&kratio"
set kratio   = "$&kratio"
* the DAC capacitor's charge goes into CF by its own ratio
let kdac     = 2*@c.xnet.xdac.xcp1.c1[capacitance]/(6*@c.xnet.xcfp1.c1[capacitance])
set kdac     = "$&kdac"
let outcm    = (v(outp)+v(outn))/2
let cmerr    = abs(outcm - v(vcmo))*1e3
let tkelvin  = v(kelvin)
echo "outcm_v = $&outcm"
echo "noise_cm_error_mv = $&cmerr"
set cmerr_mv = "$&cmerr"
set tkelvin  = "$&tkelvin"
if $cmerr_mv > 10
  echo "output common mode is $cmerr_mv mV from VCMO: the OTA is not biased"
  let stop = ota_not_biased
end

* -- in-band equivalent ------------------------------------------------------------
* Below fs/4 the density is taken flat at its fs/4 value. Slow OTA noise stays
* at DC through the loop, far from the band at fs/4, and below 30 kHz the DC
* paths lower the feedback factor, which peaks the bench's output noise.
noise v(outp,outn) iin dec 20 5meg 20g 1
let band_sq  = onoise_total^2
let floor_sq = noise1.onoise_spectrum[0]^2*fs/4
let onoise   = sqrt(band_sq + floor_sq)
let ota_uv   = onoise*1e6
set ota_uv   = "$&ota_uv"
echo "ota_noise_uv = $&ota_uv"

* -- contributions ----------------------------------------------------------------
* Integrated totals are rms, so shares add as squares. A device total is
* named with a trailing space, and only a quoted name with a space is read
* as one vector name. A name missing from the plot stops the run with an error.
let switch_sq = 0
foreach sw xinp xinn xins
  let part = "onoise_total_n.xnet.xin.{$sw}.xmn.nsg13_lv_nmos "
  let switch_sq = switch_sq + part^2
  let part = "onoise_total_n.xnet.xin.{$sw}.xmp.nsg13_lv_pmos "
  let switch_sq = switch_sq + part^2
end
foreach sw xigp xign xicp xicn
  let part = "onoise_total_n.xnet.xin.{$sw}.nsg13_lv_nmos "
  let switch_sq = switch_sq + part^2
end
foreach sw xcfop xcfon xcfcp xcfcn xwapo xrapo xwano xrano xwbpo xrbpo xwbno xrbno xrso
  let part = "onoise_total_n.xnet.{$sw}.xmn.nsg13_lv_nmos "
  let switch_sq = switch_sq + part^2
  let part = "onoise_total_n.xnet.{$sw}.xmp.nsg13_lv_pmos "
  let switch_sq = switch_sq + part^2
end
foreach sw xwapg xwape xrapg xrape xwang xwane xrang xrane xwbpg xwbpe xrbpg xrbpe xwbng xwbne xrbng xrbne xrsp xrsn
  let part = "onoise_total_n.xnet.{$sw}.nsg13_lv_nmos "
  let switch_sq = switch_sq + part^2
end
foreach sw xselpp xselpn xselnn xselnp xsamp xsamn xshort
  let part = "onoise_total_n.xnet.xdac.{$sw}.xmn.nsg13_lv_nmos "
  let switch_sq = switch_sq + part^2
  let part = "onoise_total_n.xnet.xdac.{$sw}.xmp.nsg13_lv_pmos "
  let switch_sq = switch_sq + part^2
end
foreach sw xvgp xvgn xcmp xcmn
  let part = "onoise_total_n.xnet.xdac.{$sw}.nsg13_lv_nmos "
  let switch_sq = switch_sq + part^2
end
let resistor_sq = 0
foreach res xrns xrp xrtop xrmid xrbot
  let part = "onoise_total_n.xbias.{$res}.nr1 "
  let resistor_sq = resistor_sq + part^2
end

* A device total must equal the sum of its generators; a bad total means
* the input noise has leaked into it and no share can be trusted.
let rns_parts = 0
let part = "onoise_total_n.xbias.xrns.nr1_body thermal noise"
let rns_parts = rns_parts + part^2
let part = "onoise_total_n.xbias.xrns.nr1_body 1/f noise"
let rns_parts = rns_parts + part^2
let part = "onoise_total_n.xbias.xrns.nr1_end 1 resistance thermal noise"
let rns_parts = rns_parts + part^2
let part = "onoise_total_n.xbias.xrns.nr1_end 2 resistance thermal noise"
let rns_parts = rns_parts + part^2
let part = "onoise_total_n.xbias.xrns.nr1_end 1 parasitic shot noise"
let rns_parts = rns_parts + part^2
let part = "onoise_total_n.xbias.xrns.nr1_end 2 parasitic shot noise"
let rns_parts = rns_parts + part^2
let rns_total = "onoise_total_n.xbias.xrns.nr1 "
let rns_error = abs(rns_total^2 - rns_parts)/rns_parts
set rns_error = "$&rns_error"
if $rns_error > 0.01
  echo "device totals differ from their generators by $rns_error"
  let stop = contributions_not_read
end

let switch_pct   = 100*switch_sq/band_sq
let resistor_pct = 100*resistor_sq/band_sq
set switch_sq    = "$&switch_sq"
set resistor_sq  = "$&resistor_sq"
if $switch_sq <= 0
  echo "the switches read no noise"
  let stop = contributions_not_read
end
echo "switch_noise_share_pct = $&switch_pct"
echo "resistor_noise_share_pct = $&resistor_pct"
if $resistor_sq > 0
  echo "resistor_noise_nonzero = 1"
else
  echo "resistor_noise_nonzero = 0"
  let stop = poly_resistors_silent
end

* ============================================================================
* phi2, kT/C sampled onto Ci and the DAC capacitor
* ============================================================================
* differential across both sides, moved into CF by k
alterparam phase2 = 1
reset
noise v(cia,cib) iin dec 20 1k 20g
let ci_uv    = 2*$kratio*onoise_total*1e6
set ci_uv    = "$&ci_uv"
echo "ktc_ci_uv = $&ci_uv"
noise v(daa,dab) iin dec 20 1k 20g
let dac_uv   = 2*$kdac*onoise_total*1e6
set dac_uv   = "$&dac_uv"
echo "ktc_dac_uv = $&dac_uv"

* -- formula, from the drawn capacitance ---------------------------------------
let ci_f     = 2*@c.xnet.xin.xcip1.c1[capacitance]
let dac_f    = 2*@c.xnet.xdac.xcp1.c1[capacitance]
let ci_fuv   = $kratio*sqrt(2*boltzmann*$tkelvin/ci_f)*1e6
let dac_fuv  = $kdac*sqrt(2*boltzmann*$tkelvin/dac_f)*1e6
let ci_ff    = ci_f*1e15
echo "ci_ff = $&ci_ff"
echo "ktc_ci_formula_uv = $&ci_fuv"
echo "ktc_dac_formula_uv = $&dac_fuv"

* ============================================================================
* state noise a sample
* ============================================================================
let state_uv = sqrt($ota_uv^2 + $ci_uv^2 + $dac_uv^2)
echo "state_noise_uv = $&state_uv"
.endc
.end
