ota_op: OTA operating point, saturation margin of every device
* ============================================================================
* ota_op.sp  OTA operating point and saturation margins
* ============================================================================

.include benches/ota_harness.inc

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
* cascode amplifiers, then the main signal path
let aux_margin_mv = 1e4
foreach device xmatp xmaip xmarp xmatn xmain xmarn
  let margin = 1e3*(abs(@n.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_pmos[vdss]))
  echo "{$device}_mv = $&margin"
  let aux_margin_mv = min(aux_margin_mv, margin)
end
foreach device xmadp xmamp xmadn xmamn
  let margin = 1e3*(abs(@n.xota.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_nmos[vdss]))
  echo "{$device}_mv = $&margin"
  let aux_margin_mv = min(aux_margin_mv, margin)
end

let main_margin_mv = 1e4
foreach device xmtail xminp xminn xmicp xmicn xmtopp xmtopn xmpcp xmpcn
  let margin = 1e3*(abs(@n.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_pmos[vdss]))
  echo "{$device}_mv = $&margin"
  let main_margin_mv = min(main_margin_mv, margin)
end
foreach device xmncp xmncn xmsp xmsn xmfp xmfn
  let margin = 1e3*(abs(@n.xota.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_nmos[vdss]))
  echo "{$device}_mv = $&margin"
  let main_margin_mv = min(main_margin_mv, margin)
end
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
