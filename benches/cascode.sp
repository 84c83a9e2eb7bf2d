cascode: loop gain of the regulated cascodes, integrating phase
* ============================================================================
* cascode.sp  regulated-cascode loops broken at the cascode gates
* ============================================================================
* Run through scripts/cascode_loop.py, which moves each cascode gate of the
* OTA to its own net (ncgpg, ncgng) so that the test sources below bridge it
* to the amplifier output.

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

* -- phases: held in phi1 of path A ---------------------------------------------
Vp1    p1   0 {vddd}
Vp1b   p1b  0 0
Vp2    p2   0 0
Vp2b   p2b  0 {vddd}
Vp1e   p1e  0 {vddd}
Vp2e   p2e  0 0
Va1    a1   0 {vddd}
Va1b   a1b  0 0
Va2    a2   0 0
Va2b   a2b  0 {vddd}
Vrst   rst  0 0

* ============================================================================
* OTA and the resonator network around it
* ============================================================================
X1     vgn vgp otap otan vcmo vbp vbpc vbnc vbns vbn p1 p1b p2 p2b pd vdda 0 ota
Xnet   mid mid vrefp vrefn vgp vgn outp outn off dout p1 vcmo vcmi
+ p1 p1b p2 p2b p1e p2e a1 a1b a2 a2b off on off on rst
+ vdda vddd 0 resonator_network
Xcmp   outp outn off pd decp decn vdda vdda vdda 0 comparator

* -- loop breaks ---------------------------------------------------------------
* Each V source runs from the driving side to the driven side, with a current
* injection on the driving side; all are shorts in the operating point.
Vcp    x1.ncgpg x1.ncgp dc 0 ac 0
Icp    0 x1.ncgp        dc 0 ac 0
Vcn    x1.ncgng x1.ncgn dc 0 ac 0
Icn    0 x1.ncgn        dc 0 ac 0
Vbp    outp otap dc 0 ac 0
Vbn    outn otan dc 0 ac 0
Iip    0 otap dc 0 ac 0
Iin    0 otan dc 0 ac 0

* -- DC paths and averaged CMFB, as in the loop bench --------------------------
Rvgp   vgp vcmi 10meg
Rvgn   vgn vcmi 10meg
Bcm    cm 0 v = (v(otap)+v(otan))/2 - v(vcmo) + v(vbn)
Rcm    cm x1.cmfb {1/(20e6*40e-15)}

.option rshunt=1e12
.nodeset v(xnet.xdac.bit)=0 v(xnet.xdac.xreg.net6)={vddd} v(xnet.xdac.xreg.net5)=0
+ v(xnet.xdac.xreg.net2)={vddd} v(decp)=0 v(decn)={vddd}

.control
save all
op
let cmerr = abs((v(otap)+v(otan))/2 - v(vcmo))*1e3
let foldp = v(x1.foldp)
let foldn = v(x1.foldn)
let ncgp  = v(x1.ncgp)
let ncgn  = v(x1.ncgn)
echo "cm_error_mv = $&cmerr"
echo "fold_p_v = $&foldp"
echo "fold_n_v = $&foldn"
echo "ncg_p_v = $&ncgp"
echo "ncg_n_v = $&ncgn"
set cmerr_mv = "$&cmerr"

* -- cascode loops, Tian double injection ---------------------------------------
alter @vcp[acmag]=1
ac dec 40 100k 20g
alter @vcp[acmag]=0
alter @icp[acmag]=1
ac dec 40 100k 20g
alter @icp[acmag]=0
alter @vcn[acmag]=1
ac dec 40 100k 20g
alter @vcn[acmag]=0
alter @icn[acmag]=1
ac dec 40 100k 20g
alter @icn[acmag]=0

* -- main differential loop ------------------------------------------------------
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
* Tv = -v(driving)/v(driven) from the voltage test, Ti = i(driving)/i(driven)
* from the current test, where i(V) flows from the driven side to the driving.
let tvp  = -ac1.v(x1.ncgp)/ac1.v(x1.ncgpg)
let tip  = (1 + ac2.i(vcp))/(-ac2.i(vcp))
let tp   = (tvp*tip - 1)/(tvp + tip + 2)
let tvn  = -ac3.v(x1.ncgn)/ac3.v(x1.ncgng)
let tin  = (1 + ac4.i(vcn))/(-ac4.i(vcn))
let tn   = (tvn*tin - 1)/(tvn + tin + 2)
let tvm  = -ac5.v(otap)/ac5.v(outp)
let tim  = (1 + ac6.i(vbp))/(-ac6.i(vbp))
let tm   = (tvm*tim - 1)/(tvm + tim + 2)
let magp = mag(tp)
let magn = mag(tn)
let magm = mag(tm)
let php  = cph(tp)*180/pi
let phn  = cph(tn)*180/pi
let closed = mag(tm/(1 + tm))
meas ac fcp  when magp=1 fall=last
meas ac phpc find php when magp=1 fall=last
meas ac fcn  when magn=1 fall=last
meas ac phnc find phn when magn=1 fall=last
meas ac t0p  find magp at=100k
meas ac t0n  find magn at=100k
meas ac fcm  when magm=1 fall=last
meas ac cl0  find closed at=1meg
let clhalf = cl0/sqrt(2)
meas ac fbw  when closed=clhalf fall=last
let pmp  = 180 + phpc
let pmn  = 180 + phnc
let ugfp = fcp/1e6
let ugfn = fcn/1e6
let dbp  = 20*log10(t0p)
let dbn  = 20*log10(t0n)
let ugfm = fcm/1e6
let bwm  = fbw/1e6

if $cmerr_mv > 10
  echo "output common mode is $cmerr_mv mV from VCMO: no margin printed"
else
  echo "pm_p_deg = $&pmp"
  echo "pm_n_deg = $&pmn"
  echo "ugf_p_mhz = $&ugfp"
  echo "ugf_n_mhz = $&ugfn"
  echo "gain_p_db = $&dbp"
  echo "gain_n_db = $&dbn"
  echo "main_ugf_mhz = $&ugfm"
  echo "main_bw_mhz = $&bwm"
end
.endc
.end
