loop: OTA differential and common-mode loop gain, loaded by the resonator network
* ============================================================================
* loop.sp  OTA loop gain in both resonator phases
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/tgate.spice
.include circuits/bias.spice
.include circuits/dac.spice
.include circuits/comparator.spice
.include circuits/resonator.spice

* -- supplies, references and reference current --------------------------------
Vdd    vdda 0    {vdd}
Vddd   vddd 0    {vddd}
Von    on   0    {vddd}
Voff   off  0    0
Vrfp   vrefp 0   {vdd/2 + 0.3}
Vrfn   vrefn 0   {vdd/2 - 0.3}
Vmid   mid  0    {vdd/2}
Vpd    pd   0    0
Iref   vdda iref dc 10u
Rref   vdda iref 10meg

Xbias  iref pd vbp vbpc vbnc vbns vbn vcmo vcmi vdda 0 bias

* -- phases ---------------------------------------------------------------------
* Held still, first as phi1 of path A, then as phi2 of path A (phase2 = 1). One network serves both, so the OTA sees its own load.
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

* -- resonator and mode -------------------------------------------------------
* stage = 2 measures the second resonator's network around the same OTA
* cell. The network's own phi1 is its integrating phase whichever resonator
* it is, so the phases above serve both. At stage 1 the second resonator's
* input branch and its link sit on the outputs; m4 = 1 closes its
* switches in phi1, as the generator's P1 and P1E do.
.param stage     = 1
.param m4        = 0
.param net_ci_w  = {stage == 2 ? ci2_w  : ci1_w}
.param net_cf_w  = {stage == 2 ? cf2_w  : cf1_w}
.param net_dac_w = {stage == 2 ? dac2_w : dac1_w}
Vq1    q1   0 {vddd*(1 - phase2)*m4}
Vq1b   q1b  0 {vddd*(1 - (1 - phase2)*m4)}
Vq1e   q1e  0 {vddd*(1 - phase2)*m4}
Vq2    q2   0 {vddd*phase2*m4}
Vq2b   q2b  0 {vddd*(1 - phase2*m4)}
Vq2e   q2e  0 {vddd*phase2*m4}

* ============================================================================
* OTA and the resonator network around it
* ============================================================================
* In phi1 CF closes the loop, and Ci, the DAC capacitor and the crosswise
* storage pair dump into the virtual ground. In phi2 the storage pair is the
* feedback capacitor and CF, its output plate back on VCMO, the input one.
X1     vgn vgp otap otan vcmo vbp vbpc vbnc vbns vbn p1 p1b p2 p2b pd vdda 0 ota
Xnet   mid mid vrefp vrefn vgp vgn outp outn off dout p1 vcmo vcmi
+ p1 p1b p2 p2b p1e p2e a1 a1b a2 a2b off on off on rst
+ vdda vddd 0 resonator_network ci_w={net_ci_w} cf_w={net_cf_w} dac_w={net_dac_w}
.if (stage == 1)
Xload2 outp outn sum2p sum2n vcmi q2 q2b q1 q1b q2e q1e vdda 0 resonator_input
+ ci_w={ci2_w}
Rsum2p sum2p vcmi 10meg
Rsum2n sum2n vcmi 10meg
Clinkp outp 0 10f
Clinkn outn 0 10f
.endif
* comparator in precharge, as through phi1, with the dither off
Xcmp   outp outn off pd decp decn vdda vdda vdda 0 comparator

* -- loop break --------------------------------------------------------------
Vbp    outp otap dc 0 ac 0
Vbn    outn otan dc 0 ac 0
Iip    0 otap dc 0 ac 0
Iin    0 otan dc 0 ac 0

* -- DC paths ------------------------------------------------------------------
* The virtual ground has only capacitors; 10 MOhm to VCMI places its pole
* below 30 kHz, more than three decades under crossover.
Rvgp   vgp vcmi 10meg
Rvgn   vgn vcmi 10meg

* -- averaged CMFB ------------------------------------------------------------
* The switched-capacitor CMFB is taken as its averaged equivalent: the sense
* capacitors stay connected, and the refresh path becomes a conductance
* fs*Cref from a node VCMO - VBN below the output common mode. Cfr is a
* test element that freezes the CMFB node for the common-mode measurement.
* The transient bench cmfb shows the switched loop itself.
Bcm    cm 0 v = (v(otap)+v(otan))/2 - v(vcmo) + v(vbn)
Rcm    cm x1.cmfb {1/(20e6*40e-15)}
Cfr    x1.cmfb fr 1e-21
Vfr    fr 0 dc 0

* The bistable nodes of the DAC register and the comparator latch start
* from one state, and 1 TOhm from every node to ground gives the storage
* plates of the idle path a DC level; without both the operating point
* fails at ss_cold.
.option rshunt=1e12
.nodeset v(xnet.xdac.bit)=0 v(xnet.xdac.xreg.net6)={vddd} v(xnet.xdac.xreg.net5)=0
+ v(xnet.xdac.xreg.net2)={vddd} v(decp)=0 v(decn)={vddd}

.control
save all

* ============================================================================
* phi1, integrating phase
* ============================================================================
op
let outcm1  = (v(otap)+v(otan))/2
let cmerr1  = abs(outcm1 - v(vcmo))*1e3
let vgcm1   = (v(vgp)+v(vgn))/2
let vcmo_op = v(vcmo)
echo "outcm_v = $&outcm1"
echo "vgcm_v = $&vgcm1"
echo "vcmo_v = $&vcmo_op"

* -- differential loop, Tian double injection ----------------------------------
alter @vbp[acmag]=1
alter @vbn[acmag]=1
alter @vbn[acphase]=180
ac dec 40 100k 20g
alter @vbp[acmag]=0
alter @vbn[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
alter @iin[acphase]=180
ac dec 40 100k 20g

* -- common-mode loop ------------------------------------------------------------
* Current goes into both outputs with the loop closed, then with the CMFB node
* held by Cfr. With H = v(cmfb)/v(out) closed and Yc = i(Cfr)/(2 v(out))
* frozen, the output admittance without the CMFB gm is Y0 = 1/Zfrozen - Yc*H,
* and T = 1/(Zclosed*Y0) - 1.
alter @iin[acphase]=0
ac dec 40 100k 20g
alter cfr 1
ac dec 40 100k 20g
alter cfr 1e-21

* ============================================================================
* phi2, transfer phase
* ============================================================================
alterparam phase2 = 1
reset
op
let outcm2  = (v(otap)+v(otan))/2
let cmerr2  = abs(outcm2 - v(vcmo))*1e3
echo "outcm2_v = $&outcm2"
let cmerr   = op1.cmerr1
if cmerr2 > cmerr
  let cmerr = cmerr2
end
echo "cm_error_mv = $&cmerr"
set cmerr_mv = "$&cmerr"
alter @vbp[acmag]=1
alter @vbn[acmag]=1
alter @vbn[acphase]=180
ac dec 40 100k 20g
alter @vbp[acmag]=0
alter @vbn[acmag]=0
alter @iip[acmag]=1
alter @iin[acmag]=1
alter @iin[acphase]=180
ac dec 40 100k 20g

* ============================================================================
* margins
* ============================================================================
* Vb runs from the OTA side (a) to the network side (b). The voltage test gives
* Tv = -v(a)/v(b); the current test gives Ti = i(into OTA)/i(into network),
* where i(Vb) flows from b to a.
let tv1  = -ac1.v(otap)/ac1.v(outp)
let ti1  = (1 + ac2.i(vbp))/(-ac2.i(vbp))
let t1   = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2  = -ac5.v(otap)/ac5.v(outp)
let ti2  = (1 + ac6.i(vbp))/(-ac6.i(vbp))
let t2   = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let zcl  = ac3.v(otap)
let hcl  = ac3.v(x1.cmfb)/ac3.v(otap)
let zfr  = ac4.v(otap)
let ycc  = -ac4.i(vfr)/(2*ac4.v(otap))
let y0   = 1/zfr - ycc*hcl
let tcm  = 1/(zcl*y0) - 1
let mag1 = mag(t1)
let mag2 = mag(t2)
let magc = mag(tcm)
let ph1  = cph(t1)*180/pi
let ph2  = cph(t2)*180/pi
let phc  = cph(tcm)*180/pi
meas ac fc1  when mag1=1 fall=last
meas ac ph1c find ph1 when mag1=1 fall=last
meas ac fc2  when mag2=1 fall=last
meas ac ph2c find ph2 when mag2=1 fall=last
meas ac fcc  when magc=1 fall=last
meas ac phcc find phc when magc=1 fall=last
meas ac t1lf find mag1 at=1meg
let pm   = 180 + ph1c
let pm2  = 180 + ph2c
let pmc  = 180 + phcc
let ugf  = fc1/1e6
let ugf2 = fc2/1e6
let ugfc = fcc/1e6
let tau  = 1e9/(2*pi*fc1)

if $cmerr_mv > 10
  echo "output common mode is $cmerr_mv mV from VCMO: no phase margin printed"
else
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf"
  echo "tau_ns = $&tau"
  echo "pm2_deg = $&pm2"
  echo "ugf2_mhz = $&ugf2"
  echo "cm_pm_deg = $&pmc"
  echo "cm_ugf_mhz = $&ugfc"
  echo "loop_gain_1mhz = $&t1lf"
end
.endc
.end
