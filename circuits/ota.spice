* ============================================================================
* ota.spice  Folded-cascode OTA with switched-capacitor CMFB
* ============================================================================

.subckt ota INP INN OUTP OUTN VCMO VBP VBPC VBNC VBNS VBN P1 P1B P2 P2B PD VDDA VSS

* -- input pair ---------------------------------------------------------------
* 20 top-source units: 200 uA, so 100 uA per input device
XMTAIL tail  VBP  VDDA  VDDA sg13_lv_pmos w=800u l=0.5u ng=80
* near weak inversion for a high gm/Id; l=0.3u keeps the gate load down
XMINP  drn   INP  tail  tail sg13_lv_pmos w=80u  l=0.3u ng=10
XMINN  drp   INN  tail  tail sg13_lv_pmos w=80u  l=0.3u ng=10
* Gate on VSS: the pair's own ro would otherwise cap the fold-node resistance.
XMICN  foldn VSS  drn   tail sg13_lv_pmos w=40u  l=0.13u ng=5
XMICP  foldp VSS  drp   tail sg13_lv_pmos w=40u  l=0.13u ng=5

* -- top sources and pmos cascodes -------------------------------------------
* Each top source carries half the current of one input device. The cascode
* on the steered side cuts off while slewing, which still leaves
* (100 + 40) uA/CL of differential slew.
* 40u/0.5u units of 10 uA, W/L of 80 so that 0.13 V of Vsd suffices at ss_hot
XMTOPP topp  VBP  VDDA  VDDA sg13_lv_pmos w=160u l=0.5u ng=16
XMTOPN topn  VBP  VDDA  VDDA sg13_lv_pmos w=160u l=0.5u ng=16
XMPCP  OUTP  VBPC topp  VDDA sg13_lv_pmos w=160u l=0.5u ng=16
XMPCN  OUTN  VBPC topn  VDDA sg13_lv_pmos w=160u l=0.5u ng=16

* -- regulated nmos cascodes ---------------------------------------------------
* A third stacked nmos does not fit in 1.08 V, and a lone sink near 0.15 V
* has a gm/gds under 10, so each cascode gate is driven by its own amplifier
* that holds the fold node at VBNC instead.
XMNCP  OUTP  ncgp foldp VSS  sg13_lv_nmos w=40u  l=0.5u ng=4
XMNCN  OUTN  ncgn foldn VSS  sg13_lv_nmos w=40u  l=0.5u ng=4

* -- sinks --------------------------------------------------------------------
* 10u/0.5u units of 10 uA: four fixed, eleven on the CMFB node. The tail
* runs at a larger Vsd than its replica and carries 9 to 18% more than 20
* units, so the sinks hold 15 units, most of them on the CMFB node. Short
* gates keep the CMFB node load small next to the 40 fF sense capacitors.
XMSP   foldp VBN  VSS   VSS  sg13_lv_nmos w=40u  l=0.5u ng=4
XMSN   foldn VBN  VSS   VSS  sg13_lv_nmos w=40u  l=0.5u ng=4
XMFP   foldp cmfb VSS   VSS  sg13_lv_nmos w=110u l=0.5u ng=11
XMFN   foldn cmfb VSS   VSS  sg13_lv_nmos w=110u l=0.5u ng=11

* -- cascode amplifiers ---------------------------------------------------------
* PMOS pair, since the fold node sits near 0.15 V. Its output must stay above
* the cascode gate, so the inputs run at a higher current density than the
* cascodes and their Vsg is the larger one.
XMATP  atp   VBP  VDDA  VDDA sg13_lv_pmos w=160u l=0.5u ng=16
XMAIP  ncgp  foldp atp  VDDA sg13_lv_pmos w=4u   l=0.5u ng=1
XMARP  amp   VBNC atp   VDDA sg13_lv_pmos w=4u   l=0.5u ng=1
* Mirror gates of 1u: at 2u the mirror pole took 3 degrees from the cascode
* loops at ss_cold.
XMADP  amp   amp  VSS   VSS  sg13_lv_nmos w=2u   l=1u   ng=1
XMAMP  ncgp  amp  VSS   VSS  sg13_lv_nmos w=2u   l=1u   ng=1
XMATN  atn   VBP  VDDA  VDDA sg13_lv_pmos w=160u l=0.5u ng=16
XMAIN  ncgn  foldn atn  VDDA sg13_lv_pmos w=4u   l=0.5u ng=1
XMARN  amn   VBNC atn   VDDA sg13_lv_pmos w=4u   l=0.5u ng=1
XMADN  amn   amn  VSS   VSS  sg13_lv_nmos w=2u   l=1u   ng=1
XMAMN  ncgn  amn  VSS   VSS  sg13_lv_nmos w=2u   l=1u   ng=1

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
* The cascode amplifiers lose their tail with VBP, which leaves the cascode
* gates floating; holding them at VSS also turns the nmos cascodes off.
XMPDCP ncgp  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPDCN ncgn  PD   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota
