* headroom: VDS - VDSAT of every saturated OTA device, with its bias and next-stage load
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xota vdd 0 inp inn otap otan cms cms ib_ota vcmi vcmo ena ena_b kabenv_ota
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Cload out 0 2p
Cref ref 0 2p
Vs sp sn dc 0
Rsp sp inp 50
Rsn sn inn 50
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
op
let cm_error = 1000 * ((v(otap) + v(otan)) / 2 - v(vcmo))
echo "cm_error_mv = $&cm_error"

* margins in mV, printed as margin_DEVICE
foreach device xmpair_p xmpair_n xmfollow_p xmfollow_n xmsink_p xmsink_n xmtune_sink_p xmtune_sink_n xmrw_sink_p xmrw_sink_n xmsink_track_p xmsink_track_n xmsink_cm_p xmsink_cm_n xmtrack_diode xmcm_sense xmcm_ref xmcm_out xmbias xmcasc_sink
  set vds = "@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds]"
  set vdsat = "@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat]"
  let margin = 1000 * (abs($vds) - abs($vdsat))
  echo "margin_$device = $&margin"
end
foreach device xmload_p xmload_n xmcopy_p xmcopy_n xmcasc_p xmcasc_n xmtrack_p xmtrack_n xmtrack_casc xmtune_p xmtune_n xmcm_diode xmcm_copy xmcasc_bias
  set vds = "@m.xota.{$device}.msky130_fd_pr__pfet_01v8[vds]"
  set vdsat = "@m.xota.{$device}.msky130_fd_pr__pfet_01v8[vdsat]"
  let margin = 1000 * (abs($vds) - abs($vdsat))
  echo "margin_$device = $&margin"
end
.endc
.end
