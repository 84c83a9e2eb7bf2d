* ============================================================================
* bias.spice  OTA bias voltages and common-mode references
* ============================================================================

.subckt bias IREF PD VBP VBPC VBNC VBNS VBN VCMO VCMI VDDA VSS

* -- power-down inverter ------------------------------------------------------
XMINVP pdb   PD   VDDA  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMINVN pdb   PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* -- reference branch ---------------------------------------------------------
* PMOS switch: an NMOS one runs out of Vgs at ss_cold with VBNS near 0.6 V.
XMREFSW IREF PD   VBNS  VDDA sg13_lv_pmos w=4u   l=0.13u ng=1
* 10 uA across RNS puts the sink replica, and through the cascode amplifiers
* every OTA sink, at about 0.15 V Vds (ss_hot)
XRNS   VBNS  VBN  VSS   rppd w=0.5u l=23u
XMRC   VBN   VBNS VBNC  VSS  sg13_lv_nmos w=20u  l=0.5u  ng=2
* one unit of an OTA sink
XMR    VBNC  VBN  VSS   VSS  sg13_lv_nmos w=10u  l=0.5u  ng=1

* -- pmos bias branch ---------------------------------------------------------
XM3    n3    VBN  VSS   VSS  sg13_lv_nmos w=10u  l=0.5u  ng=1
* narrower than XMRC, so that XM3 sees the fold-node Vds of the OTA sinks
XM3C   VBPC  VBNS n3    VSS  sg13_lv_nmos w=13u  l=0.5u  ng=1
* 10 uA across RP puts the top-source replica at about 0.12 V Vsd (ss_hot)
XRP    VBP   VBPC VSS   rppd w=0.5u l=25u
* one unit of an OTA pmos cascode
XMP3C  VBP   VBPC p3    VDDA sg13_lv_pmos w=40u  l=0.5u  ng=4
* one unit of an OTA top source
XMP3   p3    VBP  VDDA  VDDA sg13_lv_pmos w=40u  l=0.5u  ng=4

* -- common-mode references ---------------------------------------------------
* Divider of 46 kOhm: 26 uA, 12 kOhm seen from VCMO and 9 kOhm from VCMI.
* VCMO sits at 0.503 VDDA, near the middle of the OTA output swing at ss_hot.
XMDIV  div   PD   VDDA  VDDA sg13_lv_pmos w=4u   l=0.13u ng=1
XRTOP  div   VCMO VSS   rppd w=0.5u l=44u
XRMID  VCMO  VCMI VSS   rppd w=0.5u l=21.5u
XRBOT  VCMI  VSS  VSS   rppd w=0.5u l=23u
* 1.35 pF each. A 30 fC kick on both moves each by 24 mV and leaves 7 to 9 mV
* at the end of a 23 ns phase; a stiffer divider would exceed the bias power.
XCMO   VCMO  VSS  cap_cmim w=30u l=30u
XCMI   VCMI  VSS  cap_cmim w=30u l=30u

* -- power-down clamps --------------------------------------------------------
* The reference current returns to VDDA instead of VSS while powered down.
XMCLIR IREF  pdb  VDDA  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMCLP  VBP   pdb  VDDA  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMCLPC VBPC  pdb  VDDA  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMCLNS VBNS  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCLN  VBN   PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCLNC VBNC  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias
