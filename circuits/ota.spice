* ============================================================================
* ota.spice  Folded-cascode OTA with switched-capacitor CMFB
* ============================================================================

.subckt ota INP INN OUTP OUTN VCMO VBP VBPC VBNC VBNS VBN P1 P1B P2 P2B PD VDDA VSS

* -- input pair ---------------------------------------------------------------
* 11 fingers of the top-source unit: 117 uA, so 58 uA per input device
XMTAIL tail  VBP  VDDA  VDDA sg13_lv_pmos w=110u l=1u   ng=11
* near weak inversion for gm/Id of 17; l=0.3u keeps the gate load down
XMINP  drn   INP  tail  tail sg13_lv_pmos w=64u  l=0.3u ng=8
XMINN  drp   INN  tail  tail sg13_lv_pmos w=64u  l=0.3u ng=8
* Gate on VSS: the pair's own ro would otherwise cap the fold-node resistance.
XMICN  foldn VSS  drn   tail sg13_lv_pmos w=32u  l=0.13u ng=4
XMICP  foldp VSS  drp   tail sg13_lv_pmos w=32u  l=0.13u ng=4

* -- top sources and pmos cascodes -------------------------------------------
* Each top source carries half the current of one input device. This doubles
* the output resistance; the cascode on the steered side then cuts off while
* slewing, which still leaves (58 + 30) uA/CL of differential slew.
* 10u fingers as in the bias replica, since Vth shifts with finger width
XMTOPP topp  VBP  VDDA  VDDA sg13_lv_pmos w=30u  l=1u   ng=3
XMTOPN topn  VBP  VDDA  VDDA sg13_lv_pmos w=30u  l=1u   ng=3
* 1 uA/um for a Vdsat near 0.15 V at the upper swing edge
XMPCP  OUTP  VBPC topp  VDDA sg13_lv_pmos w=30u  l=0.5u ng=3
XMPCN  OUTN  VBPC topn  VDDA sg13_lv_pmos w=30u  l=0.5u ng=3

* -- nmos cascodes -------------------------------------------------------------
* 5u fingers as in the VBNC replica; l=0.3u keeps the fold-node pole high
XMNCP  OUTP  VBNC foldp VSS  sg13_lv_nmos w=30u  l=0.3u ng=6
XMNCN  OUTN  VBNC foldn VSS  sg13_lv_nmos w=30u  l=0.3u ng=6

* -- cascoded sinks -----------------------------------------------------------
* The sinks are cascoded because sg13_lv_nmos has an Early voltage near 1 V
* at 0.15 V Vds, and a single sink would limit the gain.
XMSCP  foldp VBNS sinkp VSS  sg13_lv_nmos w=45u  l=0.3u ng=9
XMSCN  foldn VBNS sinkn VSS  sg13_lv_nmos w=45u  l=0.3u ng=9
* 7.5u fingers of 10 uA each: four fixed, five on the CMFB node
XMSP   sinkp VBN  VSS   VSS  sg13_lv_nmos w=30u  l=0.5u ng=4
XMSN   sinkn VBN  VSS   VSS  sg13_lv_nmos w=30u  l=0.5u ng=4
XMFP   sinkp cmfb VSS   VSS  sg13_lv_nmos w=37.5u l=0.5u ng=5
XMFN   sinkn cmfb VSS   VSS  sg13_lv_nmos w=37.5u l=0.5u ng=5

* -- common-mode feedback -----------------------------------------------------
* sense capacitors, 40 fF, top plate on the CMFB node
XCSENP cmfb  OUTP cap_cmim w=5.1u l=5.1u
XCSENN cmfb  OUTN cap_cmim w=5.1u l=5.1u
* Refresh capacitors take VCMO - VBN in phi1 and share it in phi2. Equal to
* the sense capacitors, so each cycle removes about half of any CMFB error.
* The switches are written as devices so that the OTA stays a leaf cell.
XCREFP refbp refap cap_cmim w=5.1u l=5.1u
XCREFN refbn refan cap_cmim w=5.1u l=5.1u
XMRCNP refap P1   VCMO  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRCPP refap P1B  VCMO  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMRCNN refan P1   VCMO  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRCPN refan P1B  VCMO  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMRBP  refbp P1   VBN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMRBN  refbn P1   VBN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSHNP refap P2   OUTP  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSHPP refap P2B  OUTP  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMSHNN refan P2   OUTN  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSHPN refan P2B  OUTN  VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMSBP  refbp P2   cmfb  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSBN  refbn P2   cmfb  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* -- power-down preset --------------------------------------------------------
* Outputs and CMFB node go to VSS, so the CMFB capacitors wake up empty.
XMPDF  cmfb  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPDP  OUTP  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPDN  OUTN  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota
