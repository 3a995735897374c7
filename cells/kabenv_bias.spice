* kabenv_bias: constant-gm reference, EN/PD decode, bias currents and replica voltages

.subckt kabenv_bias VDD VSS EN PD IB_OTA IB_RECT IB_PKD IB_PRE VCMI VCMO VRB ENA ENA_B RGOOD

* EN and PD decode
XMpdinv_p pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer L cuts leakage when PD is driven below VDD
XMpdinv_n pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnand_en_p nand_out EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer L cuts leakage when EN is driven below VDD
XMnand_pd_p nand_out pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_en_n nand_out EN nand_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnand_pd_n nand_mid pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENA and ENA_B drivers
XMena_p ENA nand_out VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ L=0.35 because L=0.15 leaks 0.2 uA/um at ff 125 C
XMena_n ENA nand_out VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMenab_p ENA_B ENA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMenab_n ENA_B ENA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* beta multiplier
XMsrc_unit vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA, L=0.5 keeps VSG near 1.2 V at ss_cold
XMsrc_diode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA, L=0.5 keeps VSG near 1.2 V at ss_cold
XMunit vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ moderate inversion at 20 uA
XMwide_a vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K = 4, unit 1 of 4
XMwide_b vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMwide_c vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMwide_d vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRref vres VSS VSS sky130_fd_pr__res_high_po w=1 l=9.5 $ about 3.5 kOhm, 20 uA at tt

* start-up kick
* The kick node is held at VDD in power-down and also follows a supply ramp through
* XCstart, so one path covers both start cases. Once vbn rises it is discharged and
* nothing in this group carries current again.
XMkick_pre kick pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCstart VDD kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, well above the kick node parasitics
XMkick_dis kick vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick vbp kick kick_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down limits the kick
XMkick_gate kick_tail pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down switches
XMpd_vbp vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd_vbn vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference good
* A quarter-scale copy of the K = 4 side (one unit over 4 R, under a quarter of the PMOS
* diode so its drain sits near vbp) sinks more than a quarter of the diode current below
* the operating point. Both copies hang on vbn, so the test holds while the kick drags vbp
* ahead of vbn. The diode copy is 15 % over a quarter, which puts the threshold at 72 to
* 90 % of final over the corners. A smaller margin fails at ss_cold, where the unequal VSD
* of the two PMOS in the loop already leaves the K = 4 side 8 % above the diode.
XMgood_unit good_mirror vbn good_res VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRgood_a good_res good_ra VSS sky130_fd_pr__res_high_po w=1 l=9.5
XRgood_b good_ra good_rb VSS sky130_fd_pr__res_high_po w=1 l=9.5
XRgood_c good_rb good_rc VSS sky130_fd_pr__res_high_po w=1 l=9.5
XRgood_d good_rc VSS VSS sky130_fd_pr__res_high_po w=1 l=9.5
XMgood_diode good_mirror good_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quarter of XMsrc_diode at the same W/L
XMgood_src good_sense good_mirror VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgood_copy good_sense vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ 1.15 / 4 of XMunit
XMgood_clamp good_sense pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgood_drv_p RGOOD good_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgood_drv_n RGOOD good_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output mirror gate, on only with ENA
* vbp_out is filled from vbp through a long NMOS only. A strong switch dumps the output
* gates onto vbp at enable and drops the reference to 15 % of its current at ss_cold,
* close to the zero-current state.
XMgate_fill vbp_out ENA vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow on purpose
XMgate_off vbp_out ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias current outputs
* No cascode: at ss_cold a cascode gate would sit near 0.2 V, too low for its own bias sink.
XMout_ota IB_OTA vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMout_rect IB_RECT vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMout_pkd IB_PKD vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMout_pre IB_PRE vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* VCMI replica of the OTA input side at 20 uA, 1/12.5 of its 250 uA
* The replicas run with ENA only. Left on in standby, they hold the OTA and rectifier
* input pairs on against their power-down clamps, which drew 0.38 mA at tt.
* The OTA pair sits on tails, so VCMI is the pair's VGS plus the tails' VDS. A triode NMOS
* under the diode, gated by VCMI, gives that VDS. Its drop is 2.1 to 2.4 times the tails'
* VDSAT over the corners, which keeps them at least 58 mV into saturation.
XMcmi_src cmi_drain vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMcmi_switch VCMI ENA_B cmi_drain VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain side, so the source sees the same VSG as XMsrc_diode
XMcmi_in VCMI VCMI cmi_lift VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ OTA input density, widened for the narrow-width shift
XMcmi_lift cmi_lift VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMcmi_clamp VCMI ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcmi_dec VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* VRB replica of one rectifier input finger at 20 uA over its poly degeneration
XMrb_src rb_drain vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMrb_switch VRB ENA_B rb_drain VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrb_in VRB VRB rb_mid VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ one pair finger
XRrb_deg_a rb_mid rb_low VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRrb_deg_b rb_low VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XMrb_clamp VRB ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrb_dec VRB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* VCMO at half the supply
* The OTA output sits between two stacks of about equal need, the cascoded PMOS mirror
* and the NMOS sinks, so a supply ratio keeps both in saturation at every corner. A PMOS
* replica tracked the PMOS side only and put VCMO at 0.58 V at ss_cold, crushing the sinks.
XMcmo_switch cmo_top ENA_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.35 for leakage at ff 125 C
XRcmo_top cmo_top VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=48 $ 45 kOhm, 20 uA at 1.8 V
XRcmo_bot VCMO VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XCcmo_dec VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* wire estimate
Cw_vbp vbp VSS 30f
Cw_vbp_out vbp_out VSS 40f
Cw_vbn vbn VSS 20f
Cw_vres vres VSS 5f
Cw_kick kick VSS 2f
Cw_pdb pdb VSS 3f
Cw_nand nand_out VSS 2f
Cw_cmo_top cmo_top VSS 2f
Cw_good_sense good_sense VSS 3f
Cw_good_mirror good_mirror VSS 3f

.ends kabenv_bias
