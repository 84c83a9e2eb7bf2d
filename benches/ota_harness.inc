* ============================================================================
* ota_harness.inc  OTA and bias on supplies, phi1 held
* ============================================================================

* -- supplies and reference current -------------------------------------------
Vdd    vdda 0    {vdd}
Iref   vdda iref dc 10u
Rref   vdda iref 10meg
Vpd    pdsrc 0   pwl(0 0 200n 0 200.2n {vdd})
Rpd    pdsrc pd  1k

* -- device under test --------------------------------------------------------
Xbias  iref pd vbp vbpc vbnc vbns vbn vcmo vcmi vdda 0 bias
Xota   inp inn outp outn vcmo vbp vbpc vbnc vbns vbn p1 p1b p2 p2b pd vdda 0 ota

* -- phases held in phi1 ------------------------------------------------------
Vp1    p1   0 {vddd}
Vp1b   p1b  0 0
Vp2    p2   0 0
Vp2b   p2b  0 {vddd}

* -- averaged CMFB ------------------------------------------------------------
* The switched-capacitor CMFB is replaced by its averaged equivalent: the sense
* capacitors settle at VCMO - VBN, and the refresh acts as a conductance
* fs*Cref from a node that far below the output common mode. A larger resistor
* would let junction leakage at 85 C shift the CMFB node.
Bcmfb  cmset 0 v = (v(outp)+v(outn))/2 - v(vcmo) + v(vbn)
Rcmfb  cmset xota.cmfb {1/(20e6*40e-15)}
