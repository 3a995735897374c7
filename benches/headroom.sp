* headroom: VDS - VDSAT of every saturated OTA device, with its bias and next-stage load
* The extraction splits and renumbers the OTA's devices, so none can be probed by name. Each
* saturated device has a sense copy here instead, of the same size, whose gate and bulk sit on
* the OTA's own nets and whose drain and source are driven to the OTA's drain and source
* voltages by ideal sources. The copy's VDS and VDSAT (both intrinsic, inside the model's series
* resistances) are then those of the device at the cell's operating point, and the copies draw
* nothing from the cell.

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

* sense copies, named as the OTA's devices
Xs_pair_p d_pair_p inp s_pair_p 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Ed_pair_p d_pair_p 0 xota.drain_p 0 1
Es_pair_p s_pair_p 0 xota.source_p 0 1
Xs_pair_n d_pair_n inn s_pair_n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Ed_pair_n d_pair_n 0 xota.drain_n 0 1
Es_pair_n s_pair_n 0 xota.source_n 0 1
Xs_tail_p d_tail_p xota.tail_gate s_tail_p s_tail_p sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4
Ed_tail_p d_tail_p 0 xota.source_p 0 1
Es_tail_p s_tail_p 0 0 0 1
Xs_tail_n d_tail_n xota.tail_gate s_tail_n s_tail_n sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4
Ed_tail_n d_tail_n 0 xota.source_n 0 1
Es_tail_n s_tail_n 0 0 0 1
Xs_follow_p d_follow_p xota.gate_p s_follow_p s_follow_p sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ed_follow_p d_follow_p 0 vdd 0 1
Es_follow_p s_follow_p 0 xota.mirror_p 0 1
Xs_follow_n d_follow_n xota.gate_n s_follow_n s_follow_n sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ed_follow_n d_follow_n 0 vdd 0 1
Es_follow_n s_follow_n 0 xota.mirror_n 0 1
Xs_sink_p d_sink_p ib_ota s_sink_p s_sink_p sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
Ed_sink_p d_sink_p 0 xota.mirror_p 0 1
Es_sink_p s_sink_p 0 0 0 1
Xs_sink_n d_sink_n ib_ota s_sink_n s_sink_n sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
Ed_sink_n d_sink_n 0 xota.mirror_n 0 1
Es_sink_n s_sink_n 0 0 0 1
Xs_tune_sink_p d_tune_sink_p ib_ota s_tune_sink_p s_tune_sink_p sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Ed_tune_sink_p d_tune_sink_p 0 xota.tune_p 0 1
Es_tune_sink_p s_tune_sink_p 0 0 0 1
Xs_tune_sink_n d_tune_sink_n ib_ota s_tune_sink_n s_tune_sink_n sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Ed_tune_sink_n d_tune_sink_n 0 xota.tune_n 0 1
Es_tune_sink_n s_tune_sink_n 0 0 0 1
Xs_rw_sink_p d_rw_sink_p ib_ota s_rw_sink_p s_rw_sink_p sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ed_rw_sink_p d_rw_sink_p 0 xota.gate_p 0 1
Es_rw_sink_p s_rw_sink_p 0 0 0 1
Xs_rw_sink_n d_rw_sink_n ib_ota s_rw_sink_n s_rw_sink_n sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ed_rw_sink_n d_rw_sink_n 0 xota.gate_n 0 1
Es_rw_sink_n s_rw_sink_n 0 0 0 1
Xs_sink_track_p d_sink_track_p xota.track_d s_sink_track_p s_sink_track_p sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Ed_sink_track_p d_sink_track_p 0 otap 0 1
Es_sink_track_p s_sink_track_p 0 0 0 1
Xs_sink_track_n d_sink_track_n xota.track_d s_sink_track_n s_sink_track_n sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Ed_sink_track_n d_sink_track_n 0 otan 0 1
Es_sink_track_n s_sink_track_n 0 0 0 1
Xs_sink_cm_p d_sink_cm_p xota.cmc s_sink_cm_p s_sink_cm_p sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ed_sink_cm_p d_sink_cm_p 0 otap 0 1
Es_sink_cm_p s_sink_cm_p 0 0 0 1
Xs_sink_cm_n d_sink_cm_n xota.cmc s_sink_cm_n s_sink_cm_n sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ed_sink_cm_n d_sink_cm_n 0 otan 0 1
Es_sink_cm_n s_sink_cm_n 0 0 0 1
Xs_track_diode d_track_diode xota.track_d s_track_diode s_track_diode sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ed_track_diode d_track_diode 0 xota.track_d 0 1
Es_track_diode s_track_diode 0 0 0 1
Xs_cm_sense d_cm_sense cms s_cm_sense 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ed_cm_sense d_cm_sense 0 xota.cm_diode 0 1
Es_cm_sense s_cm_sense 0 xota.cm_tail 0 1
Xs_cm_ref d_cm_ref vcmo s_cm_ref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ed_cm_ref d_cm_ref 0 vdd 0 1
Es_cm_ref s_cm_ref 0 xota.cm_tail 0 1
Xs_cm_out d_cm_out xota.cmc s_cm_out s_cm_out sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ed_cm_out d_cm_out 0 xota.cmc 0 1
Es_cm_out s_cm_out 0 0 0 1
Xs_bias d_bias ib_ota s_bias s_bias sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Ed_bias d_bias 0 ib_ota 0 1
Es_bias s_bias 0 0 0 1
Xs_casc_sink d_casc_sink ib_ota s_casc_sink s_casc_sink sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Ed_casc_sink d_casc_sink 0 xota.vcp 0 1
Es_casc_sink s_casc_sink 0 0 0 1
Xs_load_p d_load_p xota.mirror_p s_load_p s_load_p sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
Ed_load_p d_load_p 0 xota.drain_p 0 1
Es_load_p s_load_p 0 vdd 0 1
Xs_load_n d_load_n xota.mirror_n s_load_n s_load_n sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
Ed_load_n d_load_n 0 xota.drain_n 0 1
Es_load_n s_load_n 0 vdd 0 1
Xs_copy_p d_copy_p xota.mirror_p s_copy_p s_copy_p sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
Ed_copy_p d_copy_p 0 xota.copy_p 0 1
Es_copy_p s_copy_p 0 vdd 0 1
Xs_copy_n d_copy_n xota.mirror_n s_copy_n s_copy_n sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
Ed_copy_n d_copy_n 0 xota.copy_n 0 1
Es_copy_n s_copy_n 0 vdd 0 1
Xs_casc_p d_casc_p xota.vcp s_casc_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Ed_casc_p d_casc_p 0 otap 0 1
Es_casc_p s_casc_p 0 xota.copy_p 0 1
Xs_casc_n d_casc_n xota.vcp s_casc_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Ed_casc_n d_casc_n 0 otan 0 1
Es_casc_n s_casc_n 0 xota.copy_n 0 1
Xs_track_p d_track_p xota.mirror_p s_track_p s_track_p sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
Ed_track_p d_track_p 0 xota.track_c 0 1
Es_track_p s_track_p 0 vdd 0 1
Xs_track_n d_track_n xota.mirror_n s_track_n s_track_n sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
Ed_track_n d_track_n 0 xota.track_c 0 1
Es_track_n s_track_n 0 vdd 0 1
Xs_track_casc d_track_casc xota.vcp s_track_casc vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
Ed_track_casc d_track_casc 0 xota.track_d 0 1
Es_track_casc s_track_casc 0 xota.track_c 0 1
Xs_tune_p d_tune_p xota.tune_p s_tune_p s_tune_p sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
Ed_tune_p d_tune_p 0 xota.tune_p 0 1
Es_tune_p s_tune_p 0 xota.shift_p 0 1
Xs_tune_n d_tune_n xota.tune_n s_tune_n s_tune_n sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
Ed_tune_n d_tune_n 0 xota.tune_n 0 1
Es_tune_n s_tune_n 0 xota.shift_n 0 1
Xs_cm_diode d_cm_diode xota.cm_diode s_cm_diode s_cm_diode sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ed_cm_diode d_cm_diode 0 xota.cm_diode 0 1
Es_cm_diode s_cm_diode 0 vdd 0 1
Xs_cm_copy d_cm_copy xota.cm_diode s_cm_copy s_cm_copy sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Ed_cm_copy d_cm_copy 0 xota.cmc 0 1
Es_cm_copy s_cm_copy 0 vdd 0 1
Xs_casc_bias d_casc_bias xota.vcp s_casc_bias s_casc_bias sky130_fd_pr__pfet_01v8 w=1.1 l=0.8 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
Ed_casc_bias d_casc_bias 0 xota.vcp 0 1
Es_casc_bias s_casc_bias 0 vdd 0 1

.control
set num_threads=1
op
let cm_error = 1000 * ((v(otap) + v(otan)) / 2 - v(vcmo))
echo "cm_error_mv = $&cm_error"

* margins in mV, printed as margin_DEVICE
foreach device pair_p pair_n tail_p tail_n follow_p follow_n sink_p sink_n tune_sink_p tune_sink_n rw_sink_p rw_sink_n sink_track_p sink_track_n sink_cm_p sink_cm_n track_diode cm_sense cm_ref cm_out bias casc_sink
  set vds = "@m.xs_{$device}.msky130_fd_pr__nfet_01v8[vds]"
  set vdsat = "@m.xs_{$device}.msky130_fd_pr__nfet_01v8[vdsat]"
  let margin = 1000 * (abs($vds) - abs($vdsat))
  echo "margin_$device = $&margin"
end
foreach device load_p load_n copy_p copy_n casc_p casc_n track_p track_n track_casc tune_p tune_n cm_diode cm_copy casc_bias
  set vds = "@m.xs_{$device}.msky130_fd_pr__pfet_01v8[vds]"
  set vdsat = "@m.xs_{$device}.msky130_fd_pr__pfet_01v8[vdsat]"
  let margin = 1000 * (abs($vds) - abs($vdsat))
  echo "margin_$device = $&margin"
end
.endc
.end
