* kabenv_bias: constant-gm reference, EN/PD decode, bias currents and replica voltages

.subckt kabenv_bias VDD VSS EN PD IB_OTA IB_RECT IB_PKD VCMI VCMO VRB ENA ENA_B

* EN and PD decode
XLpdi pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer L cuts leakage when PD is driven below VDD
XLpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XLnap nand_out EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer L cuts leakage when EN is driven below VDD
XLnbp nand_out pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XLnan nand_out EN nand_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XLnbn nand_mid pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series

* ENA and ENA_B drivers
XLeap ENA nand_out VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ off in power-down, L=0.35 because L=0.15 leaks 0.2 uA/um at ff 125 C
XLean ENA nand_out VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 100 fF load in a few ns
XLebp ENA_B ENA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 100 fF load in a few ns
XLebn ENA_B ENA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 100 fF load in a few ns

* beta multiplier
XMp1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA, L=0.5 keeps VSG near 1.2 V at ss_cold
XMp2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA, L=0.5 keeps VSG near 1.2 V at ss_cold
XMn1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit, moderate inversion at 20 uA
XMn2a vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K = 4, unit 1 of 4
XMn2b vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K = 4, unit 2 of 4
XMn2c vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K = 4, unit 3 of 4
XMn2d vbp vbn vres VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ K = 4, unit 4 of 4
XRref vres VSS VSS sky130_fd_pr__res_high_po w=1 l=9.5 $ about 3.5 kOhm, 20 uA at tt

* start-up kick
* The kick node is held at VDD in power-down and also follows a supply ramp through
* XCstart, so one path covers both start cases. Once vbn rises it is discharged and
* nothing in this group carries current again.
XSpre kick pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge switch
XCstart VDD kick sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, well above the kick node parasitics
XSdis kick vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors a few uA once the loop runs
XSkick vbp kick kick_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down limits the kick
XSgate kick_tail pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down

* power-down switches
XPvbp vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
XPvbn vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* output mirror gate, on only with ENA
* vbp_out is filled from vbp through a long NMOS only. A strong switch dumps the 0.2 pF
* of output gates onto vbp at enable and drops the reference to 15 % of its current at
* ss_cold, close to the zero-current state.
XGtn vbp_out ENA vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow on purpose
XGup vbp_out ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* bias current outputs
* No cascode: at ss_cold a cascode gate would sit near 0.2 V, too low for its own bias sink.
XOota IB_OTA vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1 copy of XMp2
XOrect IB_RECT vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1 copy of XMp2
XOpkd IB_PKD vbp_out VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1 copy of XMp2

* VCMI replica of the OTA input side at 20 uA, 1/12.5 of its 250 uA
XCsrc VCMI vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA
XCin VCMI VCMI cmi_deg VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.26 as=0.26 pd=2.38 ps=2.38 $ input device at its current density, widened for the narrow-width shift
XCdeg cmi_deg VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode degeneration, gate on VCMI as in the OTA
XCdec VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling

* VRB replica of one rectifier input finger at 20 uA over its poly degeneration
XRsrc VRB vbp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 uA
XRin VRB VRB rb_mid VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.3 nf=1 ad=1.6 as=1.6 pd=12.58 ps=12.58 $ one pair finger
XRdeg1 rb_mid rb_low VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ two degeneration units in series
XRdeg2 rb_low VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ two degeneration units in series
XRdec VRB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling

* VCMO at half the supply
* The OTA output sits between two stacks of about equal need, the cascoded PMOS mirror
* and the NMOS sinks, so a supply ratio keeps both in saturation at every corner. A PMOS
* replica tracked the PMOS side only and put VCMO at 0.58 V at ss_cold, crushing the sinks.
XVsw cmo_top PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in power-down, L=0.35 for leakage at ff 125 C
XVtop cmo_top VCMO VSS sky130_fd_pr__res_high_po w=0.35 l=48 $ 45 kOhm, 20 uA at 1.8 V
XVbot VCMO VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48 $ 45 kOhm, matched to the top
XVdec VCMO VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF decoupling

* wire estimate
Cw_vbp vbp VSS 30f
Cw_vbp_out vbp_out VSS 40f
Cw_vbn vbn VSS 15f
Cw_vres vres VSS 5f
Cw_kick kick VSS 2f
Cw_pdb pdb VSS 3f
Cw_nand nand_out VSS 2f
Cw_cmo_top cmo_top VSS 2f

.ends kabenv_bias
