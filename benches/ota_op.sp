ota_op: OTA operating point, saturation margin of every device
* ============================================================================
* ota_op.sp  OTA operating point and saturation margins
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

* -- input servo --------------------------------------------------------------
* holds the differential output at zero, so the margins are those at rest
Bsrv   diff 0 v = -(v(outp)-v(outn))
Einp   inp vcmi diff 0  0.5
Einn   inn vcmi diff 0 -0.5

.control
* Device parameters are read by instance name, which the extraction
* renumbers, so this bench runs with signoff sim --schematic.
op

* -- Vds - Vdsat of each device, mV ---------------------------------------------
* cascode amplifiers
let aux_low = 1e4
let matp = 1e3*(abs(@n.xota.xmatp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmatp.nsg13_lv_pmos[vdss]))
echo "matp_mv = $&matp"
let aux_low = min(aux_low, matp)
let maip = 1e3*(abs(@n.xota.xmaip.nsg13_lv_pmos[vds]) - abs(@n.xota.xmaip.nsg13_lv_pmos[vdss]))
echo "maip_mv = $&maip"
let aux_low = min(aux_low, maip)
let marp = 1e3*(abs(@n.xota.xmarp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmarp.nsg13_lv_pmos[vdss]))
echo "marp_mv = $&marp"
let aux_low = min(aux_low, marp)
let madp = 1e3*(abs(@n.xota.xmadp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmadp.nsg13_lv_nmos[vdss]))
echo "madp_mv = $&madp"
let aux_low = min(aux_low, madp)
let mamp = 1e3*(abs(@n.xota.xmamp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmamp.nsg13_lv_nmos[vdss]))
echo "mamp_mv = $&mamp"
let aux_low = min(aux_low, mamp)
let matn = 1e3*(abs(@n.xota.xmatn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmatn.nsg13_lv_pmos[vdss]))
echo "matn_mv = $&matn"
let aux_low = min(aux_low, matn)
let main = 1e3*(abs(@n.xota.xmain.nsg13_lv_pmos[vds]) - abs(@n.xota.xmain.nsg13_lv_pmos[vdss]))
echo "main_mv = $&main"
let aux_low = min(aux_low, main)
let marn = 1e3*(abs(@n.xota.xmarn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmarn.nsg13_lv_pmos[vdss]))
echo "marn_mv = $&marn"
let aux_low = min(aux_low, marn)
let madn = 1e3*(abs(@n.xota.xmadn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmadn.nsg13_lv_nmos[vdss]))
echo "madn_mv = $&madn"
let aux_low = min(aux_low, madn)
let mamn = 1e3*(abs(@n.xota.xmamn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmamn.nsg13_lv_nmos[vdss]))
echo "mamn_mv = $&mamn"
let aux_low = min(aux_low, mamn)

* main signal path
let main_low = 1e4
let mtail = 1e3*(abs(@n.xota.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtail.nsg13_lv_pmos[vdss]))
echo "mtail_mv = $&mtail"
let main_low = min(main_low, mtail)
let minp = 1e3*(abs(@n.xota.xminp.nsg13_lv_pmos[vds]) - abs(@n.xota.xminp.nsg13_lv_pmos[vdss]))
echo "minp_mv = $&minp"
let main_low = min(main_low, minp)
let minn = 1e3*(abs(@n.xota.xminn.nsg13_lv_pmos[vds]) - abs(@n.xota.xminn.nsg13_lv_pmos[vdss]))
echo "minn_mv = $&minn"
let main_low = min(main_low, minn)
let micp = 1e3*(abs(@n.xota.xmicp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmicp.nsg13_lv_pmos[vdss]))
echo "micp_mv = $&micp"
let main_low = min(main_low, micp)
let micn = 1e3*(abs(@n.xota.xmicn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmicn.nsg13_lv_pmos[vdss]))
echo "micn_mv = $&micn"
let main_low = min(main_low, micn)
let mtopp = 1e3*(abs(@n.xota.xmtopp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtopp.nsg13_lv_pmos[vdss]))
echo "mtopp_mv = $&mtopp"
let main_low = min(main_low, mtopp)
let mtopn = 1e3*(abs(@n.xota.xmtopn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmtopn.nsg13_lv_pmos[vdss]))
echo "mtopn_mv = $&mtopn"
let main_low = min(main_low, mtopn)
let mpcp = 1e3*(abs(@n.xota.xmpcp.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpcp.nsg13_lv_pmos[vdss]))
echo "mpcp_mv = $&mpcp"
let main_low = min(main_low, mpcp)
let mpcn = 1e3*(abs(@n.xota.xmpcn.nsg13_lv_pmos[vds]) - abs(@n.xota.xmpcn.nsg13_lv_pmos[vdss]))
echo "mpcn_mv = $&mpcn"
let main_low = min(main_low, mpcn)
let mncp = 1e3*(abs(@n.xota.xmncp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmncp.nsg13_lv_nmos[vdss]))
echo "mncp_mv = $&mncp"
let main_low = min(main_low, mncp)
let mncn = 1e3*(abs(@n.xota.xmncn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmncn.nsg13_lv_nmos[vdss]))
echo "mncn_mv = $&mncn"
let main_low = min(main_low, mncn)
let msp = 1e3*(abs(@n.xota.xmsp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmsp.nsg13_lv_nmos[vdss]))
echo "msp_mv = $&msp"
let main_low = min(main_low, msp)
let msn = 1e3*(abs(@n.xota.xmsn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmsn.nsg13_lv_nmos[vdss]))
echo "msn_mv = $&msn"
let main_low = min(main_low, msn)
let mfp = 1e3*(abs(@n.xota.xmfp.nsg13_lv_nmos[vds]) - abs(@n.xota.xmfp.nsg13_lv_nmos[vdss]))
echo "mfp_mv = $&mfp"
let main_low = min(main_low, mfp)
let mfn = 1e3*(abs(@n.xota.xmfn.nsg13_lv_nmos[vds]) - abs(@n.xota.xmfn.nsg13_lv_nmos[vdss]))
echo "mfn_mv = $&mfn"
let main_low = min(main_low, mfn)

let aux_margin_mv = aux_low
let main_margin_mv = main_low
echo "aux_margin_mv = $&aux_margin_mv"
echo "main_margin_mv = $&main_margin_mv"

* -- cascode amplifier gain --------------------------------------------------------
let aux_gain = @n.xota.xmaip.nsg13_lv_pmos[gm]/(@n.xota.xmaip.nsg13_lv_pmos[gds] + @n.xota.xmamp.nsg13_lv_nmos[gds])
let aux_gain_db = db(aux_gain)
echo "aux_gain_db = $&aux_gain_db"

* -- node voltages -------------------------------------------------------------------
let fold_v = v(xota.foldp)
let vbnc_v = v(vbnc)
let cascode_gate_v = v(xota.ncgp)
let idd_ua = -i(vdd)*1e6
echo "fold_v = $&fold_v"
echo "vbnc_v = $&vbnc_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "idd_ua = $&idd_ua"
.endc
.end
