loop: OTA differential and common-mode loop gain
* ============================================================================
* loop.sp  OTA loop gain in both resonator phases
* ============================================================================

* -- supplies, reference current and phases -----------------------------------
Vdd    vdda 0    {vdd}
Von    on   0    {vddd}
Voff   off  0    0
Iref   vdda iref dc 10u
Rref   vdda iref 10meg
Vpd    pd   0    0
Vmid   mid  0    {vdd/2}

Xbias  iref pd vbp vbpc vbnc vbns vbn vcmo vcmi vdda 0 bias

* ============================================================================
* Integrating phase (phi1)
* ============================================================================
* OUTP feeds back to INN through CF; Ci, Cdac and one storage capacitor
* dump into the same virtual ground.
X1     vg1p vg1n ota1p ota1n vcmo vbp vbpc vbnc vbns vbn on off off on pd vdda 0 ota

* -- loop break --------------------------------------------------------------
Vb1p   out1p ota1p dc 0 ac 0
Vb1n   out1n ota1n dc 0 ac 0
Ii1p   0 ota1p dc 0 ac 0
Ii1n   0 ota1n dc 0 ac 0

* -- output loads -------------------------------------------------------------
Ccmp1p out1p 0 20f
Ccmp1n out1n 0 20f
Cwo1p  out1p 0 50f
Cwo1n  out1n 0 50f

* -- feedback capacitor ------------------------------------------------------
Xtf1p  out1p cf1p on off vdda 0 tgate wn=10u wp=20u
Xtf1n  out1n cf1n on off vdda 0 tgate wn=10u wp=20u
Xcf1p  vg1n  cf1p cap_cmim w=12.86u l=12.86u
Xcf1n  vg1p  cf1n cap_cmim w=12.86u l=12.86u

* -- input, DAC and storage capacitors ------------------------------------------
Xsi1p  vg1n  on ci1p 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xsi1n  vg1p  on ci1n 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xci1p  ci1p  ei1p  cap_cmim w=8.1u l=8.1u
Xci1n  ci1n  ei1n  cap_cmim w=8.1u l=8.1u
Xti1p  ei1p  mid on off vdda 0 tgate
Xti1n  ei1n  mid on off vdda 0 tgate
Xsd1p  vg1n  on cd1p 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xsd1n  vg1p  on cd1n 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xcd1p  cd1p  ed1p  cap_cmim w=8.1u l=8.1u
Xcd1n  cd1n  ed1n  cap_cmim w=8.1u l=8.1u
Xtd1p  ed1p  mid on off vdda 0 tgate
Xtd1n  ed1n  mid on off vdda 0 tgate
Xss1p  vg1n  on cs1p 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xss1n  vg1p  on cs1n 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xcs1p  cs1p  es1p  cap_cmim w=12.86u l=12.86u
Xcs1n  cs1n  es1n  cap_cmim w=12.86u l=12.86u
Xts1p  es1p  vcmo on off vdda 0 tgate wn=10u wp=20u
Xts1n  es1n  vcmo on off vdda 0 tgate wn=10u wp=20u

* -- virtual-ground parasitics and DC paths -----------------------------------
* The on-switches bring their own junctions; 35 fF more makes the 50 fF of
* switch and wire load. 10 MOhm to VCMI puts the pole near 20 kHz.
Cvg1p  vg1p 0 35f
Cvg1n  vg1n 0 35f
Rvg1p  vg1p vcmi 10meg
Rvg1n  vg1n vcmi 10meg

* -- averaged CMFB ------------------------------------------------------------
* The switched-capacitor CMFB is taken as its averaged equivalent: the sense
* capacitors stay connected, and the refresh path becomes a conductance
* fs*Cref from a node VCMO - VBN below the output common mode. Cfr1 is a
* test element that freezes the CMFB node for the common-mode measurement.
Bcm1   cm1 0 v = (v(ota1p)+v(ota1n))/2 - v(vcmo) + v(vbn)
Rcm1   cm1 x1.cmfb {1/(20e6*40e-15)}
Cfr1   x1.cmfb fr1 1e-21
Vfr1   fr1 0 dc 0

* ============================================================================
* Transfer phase (phi2)
* ============================================================================
* The storage capacitor is the feedback capacitor; CF returns its output
* plate to VCMO and becomes the input capacitor. This copy has its own bias,
* so the two networks do not talk through VCMO.
Xbias2 iref2 pd vbp2 vbpc2 vbnc2 vbns2 vbn2 vcmo2 vcmi2 vdda 0 bias
Iref2  vdda iref2 dc 10u
Rref2  vdda iref2 10meg
X2     vg2p vg2n ota2p ota2n vcmo2 vbp2 vbpc2 vbnc2 vbns2 vbn2 off on on off pd vdda 0 ota

Vb2p   out2p ota2p dc 0 ac 0
Vb2n   out2n ota2n dc 0 ac 0
Ii2p   0 ota2p dc 0 ac 0
Ii2n   0 ota2n dc 0 ac 0

Ccmp2p out2p 0 20f
Ccmp2n out2n 0 20f
Cwo2p  out2p 0 50f
Cwo2n  out2n 0 50f

Xts2p  out2p es2p on off vdda 0 tgate wn=10u wp=20u
Xts2n  out2n es2n on off vdda 0 tgate wn=10u wp=20u
Xcs2p  cs2p  es2p cap_cmim w=12.86u l=12.86u
Xcs2n  cs2n  es2n cap_cmim w=12.86u l=12.86u
Xss2p  vg2n  on cs2p 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xss2n  vg2p  on cs2n 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xcf2p  vg2n  cf2p cap_cmim w=12.86u l=12.86u
Xcf2n  vg2p  cf2n cap_cmim w=12.86u l=12.86u
Xtf2p  cf2p  vcmo2 on off vdda 0 tgate wn=10u wp=20u
Xtf2n  cf2n  vcmo2 on off vdda 0 tgate wn=10u wp=20u

* Ci and Cdac are off the virtual ground in phi2; their switches stay as junctions.
Xsi2p  vg2n  off ci2p 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xsi2n  vg2p  off ci2n 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xsd2p  vg2n  off cd2p 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xsd2n  vg2p  off cd2n 0 sg13_lv_nmos w=5u l=0.13u ng=1
Rsi2p  ci2p mid 10meg
Rsi2n  ci2n mid 10meg
Rsd2p  cd2p mid 10meg
Rsd2n  cd2n mid 10meg

Cvg2p  vg2p 0 35f
Cvg2n  vg2n 0 35f
Rvg2p  vg2p vcmi2 10meg
Rvg2n  vg2n vcmi2 10meg

Bcm2   cm2 0 v = (v(ota2p)+v(ota2n))/2 - v(vcmo2) + v(vbn2)
Rcm2   cm2 x2.cmfb {1/(20e6*40e-15)}

.control
save all

* -- operating point -----------------------------------------------------------
op
let outcm1  = (v(ota1p)+v(ota1n))/2
let outcm2  = (v(ota2p)+v(ota2n))/2
let cmerr1  = abs(outcm1 - v(vcmo))*1e3
let cmerr2  = abs(outcm2 - v(vcmo2))*1e3
let cmerr   = max(cmerr1, cmerr2)
let vgcm1   = (v(vg1p)+v(vg1n))/2
let vcmo_op = v(vcmo)
echo "outcm_v = $&outcm1"
echo "outcm2_v = $&outcm2"
echo "vgcm_v = $&vgcm1"
echo "vcmo_v = $&vcmo_op"
echo "cm_error_mv = $&cmerr"
set cmerr_mv = "$&cmerr"

* -- differential loop, Tian double injection ----------------------------------
alter @vb1p[acmag]=1
alter @vb1n[acmag]=1
alter @vb1n[acphase]=180
alter @vb2p[acmag]=1
alter @vb2n[acmag]=1
alter @vb2n[acphase]=180
ac dec 40 100k 20g

alter @vb1p[acmag]=0
alter @vb1n[acmag]=0
alter @vb2p[acmag]=0
alter @vb2n[acmag]=0
alter @ii1p[acmag]=1
alter @ii1n[acmag]=1
alter @ii1n[acphase]=180
alter @ii2p[acmag]=1
alter @ii2n[acmag]=1
alter @ii2n[acphase]=180
ac dec 40 100k 20g

* Vb runs from the OTA side (a) to the network side (b). The voltage test gives
* Tv = -v(a)/v(b); the current test gives Ti = i(into OTA)/i(into network),
* where i(Vb) flows from b to a.
let tv1  = -ac1.v(ota1p)/ac1.v(out1p)
let ti1  = (1 + i(vb1p))/(-i(vb1p))
let t1   = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2  = -ac1.v(ota2p)/ac1.v(out2p)
let ti2  = (1 + i(vb2p))/(-i(vb2p))
let t2   = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let mag1 = mag(t1)
let mag2 = mag(t2)
let ph1  = cph(t1)*180/pi
let ph2  = cph(t2)*180/pi
meas ac fc1  when mag1=1 fall=last
meas ac ph1c find ph1 when mag1=1 fall=last
meas ac fc2  when mag2=1 fall=last
meas ac ph2c find ph2 when mag2=1 fall=last
meas ac t1lf find mag1 at=1meg
let pm   = 180 + ph1c
let pm2  = 180 + ph2c
let ugf  = fc1/1e6
let ugf2 = fc2/1e6
let tau  = 1e9/(2*pi*fc1)
set pm_deg   = "$&pm"
set pm2_deg  = "$&pm2"
set ugf_mhz  = "$&ugf"
set ugf2_mhz = "$&ugf2"
set tau_ns   = "$&tau"
set t1mhz    = "$&t1lf"

* -- common-mode loop ------------------------------------------------------------
* Current goes into both outputs with the loop closed, then with the CMFB node
* held by Cfr1. With H = v(cmfb)/v(out) closed and Yc = i(Cfr1)/(2 v(out))
* frozen, the output admittance without the CMFB gm is Y0 = 1/Zfrozen - Yc*H,
* and T = 1/(Zclosed*Y0) - 1.
alter @ii2p[acmag]=0
alter @ii2n[acmag]=0
alter @ii1n[acphase]=0
ac dec 40 100k 20g
alter cfr1 1
ac dec 40 100k 20g
let zcl  = ac3.v(ota1p)
let hcl  = ac3.v(x1.cmfb)/ac3.v(ota1p)
let zfr  = v(ota1p)
let ycc  = -i(vfr1)/(2*v(ota1p))
let y0   = 1/zfr - ycc*hcl
let tcm  = 1/(zcl*y0) - 1
let magc = mag(tcm)
let phc  = cph(tcm)*180/pi
meas ac fcc  when magc=1 fall=last
meas ac phcc find phc when magc=1 fall=last
let pmc  = 180 + phcc
let ugfc = fcc/1e6
set cm_pm_deg  = "$&pmc"
set cm_ugf_mhz = "$&ugfc"

* -- figures ----------------------------------------------------------------------
if $cmerr_mv > 10
  echo "output common mode is $cmerr_mv mV from VCMO: no phase margin printed"
else
  echo "pm_deg = $pm_deg"
  echo "ugf_mhz = $ugf_mhz"
  echo "tau_ns = $tau_ns"
  echo "pm2_deg = $pm2_deg"
  echo "ugf2_mhz = $ugf2_mhz"
  echo "cm_pm_deg = $cm_pm_deg"
  echo "cm_ugf_mhz = $cm_ugf_mhz"
  echo "loop_gain_1mhz = $t1mhz"
end
.endc
.end
