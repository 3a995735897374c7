* kabenv_pre: input precharge buffer to VCMI, with its window and timeout

.subckt kabenv_pre VDD VSS INP INN VCMI IBIAS RGOOD ENA ENA_B PRE

* local bias from the 20 uA reference
XMdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdiode_off IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtail_pass tail_gate PRE IBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail_off tail_gate PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local VCMI
* The inputs load VCMI through the OTA's 20 kOhm resistors, 0.1 mA with discharged
* coupling caps, which pulls the bias cell's 20 uA replica down to 0.2 V. The buffers
* therefore aim at a local copy of the same replica, on only during PRE.
XMcopy_sink copy_gate tail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA
XMcopy_diode copy_gate copy_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcopy_src vcmi_local copy_gate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMcopy_in_a vcmi_local vcmi_local copy_deg_a VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ two units of the VCMI replica
XMcopy_deg_a copy_deg_a vcmi_local VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ same as XMcmi_lift, so the copy drops as VCMI does
XMcopy_in_b vcmi_local vcmi_local copy_deg_b VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ second unit
XMcopy_deg_b copy_deg_b vcmi_local VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XMcopy_deg_a
XMcopy_off copy_gate PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Each side is a current-mirror OTA in unity feedback, the pair comparing its input
* with the local VCMI. The pair sees its input through a 10 ns filter, so the output
* follows the mean and does not fight a carrier through the 50 ohm source. The output devices are common-source, a PMOS from VDD and an NMOS to VSS,
* so the buffer reaches VCMI at 1.62 V and -40 C where no MOS switch passes it.

* buffer, INP side
XMtail_p tail_p tail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 60 uA
XMpair_ref_p up_p vcmi_local tail_p VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRsense_p INP sense_p VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XCsense_p sense_p VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 10 ns
XMpair_in_p down_p sense_p tail_p VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMup_p up_p up_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpush_p INP up_p VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x, 0.6 mA slew, L=0.35 for leakage into INP at ff 125 C
XMdown_p down_p down_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMturn_p turn_p down_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_p turn_p turn_p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpull_p INP turn_p VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8x against the push's 10x, since its VDS sits above its diode's VGS and the push's VSD below; balanced at tt only

* buffer, INN side
XMtail_n tail_n tail_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 60 uA
XMpair_ref_n up_n vcmi_local tail_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRsense_n INN sense_n VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XCsense_n sense_n VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 10 ns
XMpair_in_n down_n sense_n tail_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMup_n up_n up_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpush_n INN up_n VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x, 0.6 mA slew, L=0.35 for leakage into INN at ff 125 C
XMdown_n down_n down_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMturn_n turn_n down_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink_n turn_n turn_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpull_n INN turn_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8x against the push's 10x, since its VDS sits above its diode's VGS and the push's VSD below; balanced at tt only

* mirror clamps
* Weak on purpose: at the end of PRE the tail stops first and both output currents fall
* together, where hard clamps on the mirror gates would kick the inputs.
XMclamp_up_p up_p PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp_down_p down_p PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp_turn_p turn_p PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp_up_n up_n PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp_down_n down_n PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp_turn_n turn_n PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window sense
* Both pair currents above 3/8 of the tail means the buffer has settled, with the input
* within about 20 mV of VCMI. The copies see the mirror gates through 25 ns filters, so
* a carrier is averaged and the window cannot read true before the pair has current.
XRfilt_up_p up_p filt_up_p VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XCfilt_up_p filt_up_p VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMsense_up_p win_up_p filt_up_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the diode
XMlimit_up_p win_up_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 11.25 uA, 3/16 of the tail
XRfilt_down_p down_p filt_down_p VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XCfilt_down_p filt_down_p VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMsense_down_p win_down_p filt_down_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlimit_down_p win_down_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XRfilt_up_n up_n filt_up_n VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XCfilt_up_n filt_up_n VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMsense_up_n win_up_n filt_up_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlimit_up_n win_up_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XRfilt_down_n down_n filt_down_n VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm
XCfilt_down_n filt_down_n VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XMsense_down_n win_down_n filt_down_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlimit_down_n win_down_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMwin_off_up_p win_up_p PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_off_down_p win_down_p PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_off_up_n win_up_n PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_off_down_n win_down_n PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window gate, NAND of the four senses
XMwin_a_p window_b win_up_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_b_p window_b win_down_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_c_p window_b win_up_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_d_p window_b win_down_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin_a_n window_b win_up_p win_ab VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwin_b_n win_ab win_down_p win_bc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwin_c_n win_bc win_up_n win_cd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwin_d_n win_cd win_down_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer
* The timer node is the state of the window. It is held low until ENA and RGOOD, ramps
* from a 1.4 uA copy of the bias as the timeout, and is pulled to VDD once the window
* is met. Nothing discharges it again while enabled, so PRE runs once.
XMramp_sink ramp_gate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.9 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.4 uA
XMramp_diode ramp_gate ramp_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMramp timer ramp_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMset timer window_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset timer start_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtimer timer VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 0.6 us to the inverter threshold
XMdone_p done_b timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdone_n done_b timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start = ENA and RGOOD
XMstart_ena_p start_b ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_good_p start_b RGOOD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_ena_n start_b ENA start_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMstart_good_n start_mid RGOOD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMstart_p start start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_n start start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRE = start and not done
XMpre_start_p PRE_B start VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpre_done_p PRE_B done_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpre_start_n PRE_B start pre_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre_done_n pre_mid done_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre_p PRE PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre_n PRE PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimate
Cw_tail_gate tail_gate VSS 5f
Cw_up_p up_p VSS 3f
Cw_down_p down_p VSS 3f
Cw_turn_p turn_p VSS 3f
Cw_up_n up_n VSS 3f
Cw_down_n down_n VSS 3f
Cw_turn_n turn_n VSS 3f
Cw_timer timer VSS 2f
Cw_pre_b PRE_B VSS 5f

.ends kabenv_pre
