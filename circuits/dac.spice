* ============================================================================
* dac.spice  bit register and 1-bit capacitive DAC branch
* ============================================================================

.subckt dac DIN CK P1 P1B P2 P2B P1E P2E RST VREFP VREFN VCMI VGP VGN DOUT
+ VDDA VDDD VSS w=5.8u

* -- bit register --------------------------------------------------------
* captures the comparator's SR latch on the rising edge of CK: phi1 in the
* second-order mode, half a period after the decision and one period
* before the same path reuses it; phi2 in the fourth-order mode, whose
* decision comes at the end of phi2
XRSTB  RSTB RST VDDD VSS      sg13g2_inv_1
XREG   BIT CK DIN RSTB VDDD VSS sg13g2_dfrbpq_1
XBITB  BITB BIT VDDD VSS      sg13g2_inv_1
XDOUT  DOUT BIT VDDD VSS      sg13g2_buf_1

* -- reference select ------------------------------------------------------
* BIT high puts +VFS on the sampled pair, the sign that closes the loop
* around the non-inverting charge transfer
XSELPP VREFP SELP BIT  BITB VDDA VSS tgate wn=2u wp=4u
XSELPN VREFN SELP BITB BIT  VDDA VSS tgate wn=2u wp=4u
XSELNN VREFN SELN BIT  BITB VDDA VSS tgate wn=2u wp=4u
XSELNP VREFP SELN BITB BIT  VDDA VSS tgate wn=2u wp=4u

* -- sampling and shorting --------------------------------------------------
XSAMP  SELP DRVP P2 P2B VDDA VSS tgate wn=2u wp=4u
XSAMN  SELN DRVN P2 P2B VDDA VSS tgate wn=2u wp=4u
XSHORT DRVP DRVN P1 P1B VDDA VSS tgate wn=4u wp=8u

* -- capacitors -------------------------------------------------------------
* two units each, of 50 fF (w = 5.8u) where Cdac equals Ci, so that it
* tracks Ci and CF unit for unit; the
* top plate (PLUS) faces the summing node for its smaller parasitic
XCP1 SUMP DRVP cap_cmim w={w} l={w}
XCP2 SUMP DRVP cap_cmim w={w} l={w}
XCN1 SUMN DRVN cap_cmim w={w} l={w}
XCN2 SUMN DRVN cap_cmim w={w} l={w}

* -- virtual-ground side ------------------------------------------------------
* nmos only, since these plates sit at VCMI near 0.3 V
XVGP  SUMP P1E VGP  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XVGN  SUMN P1E VGN  VSS sg13_lv_nmos w=4u l=0.13u ng=1
XCMP  SUMP P2E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCMN  SUMN P2E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1

* -- estimated wire load ------------------------------------------------------
CWDP DRVP VSS 5f
CWDN DRVN VSS 5f
CWSUMP SUMP VSS 3f
CWSUMN SUMN VSS 3f
CWSP SELP VSS 4f
CWSN SELN VSS 4f
.ends dac
