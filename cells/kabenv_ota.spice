* kabenv_ota: degenerated NMOS pair with gyrator-C active-inductor loads and CMFB

.subckt kabenv_ota VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B

* local bias from the 20 uA reference
* A wide reference diode keeps the overdrive of every sink low, since the Rw tuning
* sinks sit near 0.3 V at ss_cold.
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMbias_off IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output cascode gate
XMcasc_bias VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.8 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ narrow so its VSG exceeds the mirror's by a VDSAT; 1.3 um splits the headroom between copy and cascode at ss with low passives
XMcasc_sink VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcasc_off VCP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input bias to VCMI
XRbias_p INP VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm keeps the 100 ohm source unloaded
XRbias_n INN VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=20

* input pair on two tails, degenerated between the sources
* A common-mode input moves both sources together and the tails hold the current, so the
* pair rejects it. The triode device between the sources carries only the differential
* current, and its VGS is the pair's own, so its resistance follows the pair over the corners.
* VCMI in kabenv_bias replicates the pair device and the tails' headroom and must change with them.
XMpair_p drain_p INP source_p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMpair_n drain_n INN source_n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMtail_p source_p tail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4 $ 250 uA
XMtail_n source_n tail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=20 ad=21.75 as=23.92 pd=155.8 ps=171.4 $ 250 uA
XMdeg source_p VCMI source_n VSS sky130_fd_pr__nfet_01v8 w=10.8 l=0.5 nf=4 ad=1.566 as=2.349 pd=11.96 ps=17.94 $ triode, about 900 ohm
* The capacitor across the two sources lifts the differential gain above about 300 MHz
* against the R_L C_L output pole. It carries no common mode, so the CMFB loop is unchanged.
XCdeg source_p source_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 165 fF, which centres the extracted OTA's flatness in its window over corners and crossings

* tail gate filter
* The tail gates sit behind an RC from IBIAS. On IBIAS directly, their Cgd fed the source
* swing back into every sink on that node, and 100 MHz rejection fell by 4.5 dB.
XRtail_gate IBIAS tail_gate VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm
XCtail_gate1 tail_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 2 pF in two units, each within the MIM generator's 30 um side
XCtail_gate2 tail_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gyrator-C load
* The CS device is also the mirror input. Its gate is driven by the follower, whose gate
* sees the drain through the shift divider and Rw. The divider resistors set the DC level
* only (k = 0.33, so VSD of the CS device is three times its VSG less the follower VGS),
* and its MIMs set the loop's AC ratio (2/3), so headroom and Q are chosen apart.
* The drawn wiring is part of every node here. The MIMs are its complement: the shift node
* carries about 26 fF of wiring and the load MIM's plates about 13 fF of fringe, and the
* drain node's own wiring (about 30 fF) replaced the 30 fF MIM it had before.
XMload_p drain_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ L=0.25 so gds does not damp the gyrator
XMload_n drain_n mirror_n VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ L=0.25 so gds does not damp the gyrator
XRtop_p VDD shift_p VSS sky130_fd_pr__res_high_po w=0.35 l=35.5 $ 33 kOhm
XRtop_n VDD shift_n VSS sky130_fd_pr__res_high_po w=0.35 l=35.5 $ 33 kOhm
XRbot_p shift_p drain_p VSS sky130_fd_pr__res_high_po w=0.35 l=72.2 $ 67 kOhm
XRbot_n shift_n drain_n VSS sky130_fd_pr__res_high_po w=0.35 l=72.2 $ 67 kOhm
XCtop_p VDD shift_p sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 74 fF
XCtop_n VDD shift_n sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1 $ 74 fF
XCbot_p drain_p shift_p sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65 $ 186 fF, top plate on the drain
XCbot_n drain_n shift_n sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65 $ 186 fF, top plate on the drain

* Rw and its tuning diode
* Rw's gate sits one diode VSG below its own source, so its conductance is a fixed
* multiple (1.7) of the diode's gm at 5 uA. That follows the bias like gm of the CS
* device, which holds the loop's Q over the corners. Both share a well on the shift node.
XMrw_p gate_p tune_p shift_p shift_p sky130_fd_pr__pfet_01v8 w=15.6 l=0.5 nf=3 ad=3.016 as=3.016 pd=21.96 ps=21.96
XMrw_n gate_n tune_n shift_n shift_n sky130_fd_pr__pfet_01v8 w=15.6 l=0.5 nf=3 ad=3.016 as=3.016 pd=21.96 ps=21.96
XMtune_p tune_p tune_p shift_p shift_p sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMtune_n tune_n tune_n shift_n shift_n sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMtune_sink_p tune_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMtune_sink_n tune_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* A few hundred nA through Rw hold its VDS at 1 to 2 mV. With no DC current the sign of its
* VDS is numerical noise, and the model moves Rw's channel charge from one end to the other
* with that sign, which moved ss_cold by 1 dB at 450 MHz for a 1 % change of Rw's width.
XMrw_sink_p gate_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrw_sink_n gate_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCgate_p gate_p VSS sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 $ 17 fF, with 16 fF of wiring the follower gate C that sets the loop's Q with Rw
XCgate_n gate_n VSS sky130_fd_pr__cap_mim_m3_1 w=2.92 l=2.92 $ 17 fF, with 16 fF of wiring the follower gate C that sets the loop's Q with Rw

* followers in isolated p-wells, body on source
XMfollow_p VDD gate_p mirror_p mirror_p sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMfollow_n VDD gate_n mirror_n mirror_n sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMsink_p mirror_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 50 uA
XMsink_n mirror_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 50 uA
XMmirror_off_p mirror_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmirror_off_n mirror_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58


* cascode output mirrors
XMcopy_p copy_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMcopy_n copy_n mirror_n VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMcasc_p OUTP VCP copy_p VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMcasc_n OUTN VCP copy_n VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* output sinks: a tracking part and a CMFB part
* The tracking sinks copy 80 % of the mirror output through 1/5 replicas of the copy
* devices on both halves, so the differential signal cancels in track_d and the CMFB
* only trims the spread. The replicas were 1/10 until the drawn wiring of track_d and
* track_c was known: at twice the current the diode node keeps its phase at 100 MHz,
* which holds common-mode rejection above 20 dB at ss_cold.
XMtrack_p track_c mirror_p VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XMtrack_n track_c mirror_n VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XMtrack_casc track_d VCP track_c VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XMtrack_diode track_d track_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMtrack_off track_d ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsink_track_p OUTP track_d VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMsink_track_n OUTN track_d VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMsink_cm_p OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_cm_n OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output clamps to VDD in power-down. Left floating, the outputs and the coupling caps charge
* by leakage for microseconds, which shows as supply current long after PD rises.
XMout_off_p OUTP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout_off_n OUTN ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split load R_L, midpoint is the CM sense
XRload_p OUTP CMS VSS sky130_fd_pr__res_high_po w=0.69 l=8.92 $ 4.2 kOhm
XRload_n CMS OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=8.92 $ 4.2 kOhm

* CMFB amplifier
XMcm_sense cm_diode CMI cm_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sense side, wide for a low VGS
XMcm_ref VDD VCMO cm_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ reference side
* A poly tail, since a mirrored tail needs 0.2 V that the pair leaves it only at tt.
XRcm_tail cm_tail cm_switch VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ 8.4 kOhm, two thirds of the 1:6 value to keep the CMFB balanced at 1:4
XMcm_switch cm_switch ENA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcm_diode cm_diode cm_diode VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short so the diode pole stays high
XMcm_copy CMC cm_diode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1:4, as low as the output common-mode error allows
* 200 fF from the sense input to CMC passes the two diode stages and puts a zero near the
* loop's 300 MHz crossover: 40 degrees of margin at ff without it, 56 with it.
XCcm_ff CMI CMC sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMcm_out CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcm_off CMC ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends kabenv_ota
