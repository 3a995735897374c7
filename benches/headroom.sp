* headroom: VDS - VDSAT of every saturated OTA device, with its bias and next-stage load
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd vcmi vcmo vrb ena ena_b kabenv_bias
Xota vdd 0 inp inn otap otan cms cms ib_ota vcmi vcmo ena ena_b kabenv_ota
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect ib_rect ena ena_b kabenv_rect
Xpkd vdd 0 irect out ib_pkd ena ena_b kabenv_pkd
Cload out 0 2p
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
foreach device xm1p xm1n xm5p xm5n xm5sp xm5sn xmsfp xmsfn xmscp xmscn xmca xmcb xmci xmnb xmcps xmrd
  set vds = "@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds]"
  set vdsat = "@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat]"
  let margin = 1000 * (abs($vds) - abs($vdsat))
  echo "margin_$device = $&margin"
end
foreach device xm4p xm4n xm6p xm6n xm7p xm7n xmcd xmcm xmcp xmrp xmrn xmrc
  set vds = "@m.xota.{$device}.msky130_fd_pr__pfet_01v8[vds]"
  set vdsat = "@m.xota.{$device}.msky130_fd_pr__pfet_01v8[vdsat]"
  let margin = 1000 * (abs($vds) - abs($vdsat))
  echo "margin_$device = $&margin"
end
.endc
.end
