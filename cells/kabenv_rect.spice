* kabenv_rect: current-mode full-wave rectifier with held drain nodes

.subckt kabenv_rect VDD VSS INP INN IOUT IREP IBIAS ENA ENA_B

* input pair
* The pair threshold spread dominates the offset, so the pair is sized up to the
* input capacitance limit. L=0.3 also avoids the extra spread of minimum length.
XMpair_p drain_p INP source_p VSS sky130_fd_pr__nfet_01v8 w=44 l=0.3 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ eight fingers of the VRB replica finger
XMpair_n drain_n INN source_n VSS sky130_fd_pr__nfet_01v8 w=44 l=0.3 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 $ eight fingers of the VRB replica finger

* degeneration, 600 ohm a side from four 2.4 kOhm units
* Wide units keep the head spread of the poly resistor small.
XRdegen_p1 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_p2 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_p3 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_p4 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_n1 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_n2 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_n3 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side
XRdegen_n4 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20 $ one of four 2.4 kOhm units, 600 ohm a side

* DC sources, 1.6 kOhm a side
XMsource_p drain_p pgate top_p VDD sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 10x the pgate diode, area for matching
XMsource_n drain_n pgate top_n VDD sky130_fd_pr__pfet_01v8 w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 10x the pgate diode, area for matching
XMdiode pgate pgate top_d VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the sources
XRtop_p1 VDD top_p VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of two 3.2 kOhm units, 1.6 kOhm degeneration
XRtop_p2 VDD top_p VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of two 3.2 kOhm units, 1.6 kOhm degeneration
XRtop_n1 VDD top_n VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of two 3.2 kOhm units, 1.6 kOhm degeneration
XRtop_n2 VDD top_n VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of two 3.2 kOhm units, 1.6 kOhm degeneration
XRtop_d1 VDD top_d1 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of five in series, 16 kOhm for the 1/10 diode leg
XRtop_d2 top_d1 top_d2 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of five in series, 16 kOhm for the 1/10 diode leg
XRtop_d3 top_d2 top_d3 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of five in series, 16 kOhm for the 1/10 diode leg
XRtop_d4 top_d3 top_d4 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of five in series, 16 kOhm for the 1/10 diode leg
XRtop_d5 top_d4 top_d VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ one of five in series, 16 kOhm for the 1/10 diode leg

* drain hold amplifiers
* The PMOS gain stage sets the drain node at VDD minus its own VSG, so the node
* follows the PMOS sum diode across corners and the steering device keeps its VDS.
XMamp_p gate_p drain_p VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ L=0.35 puts the drain node near 0.56 V
XMamp_n gate_n drain_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ L=0.35 puts the drain node near 0.56 V
XMamp_load_p gate_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 130 uA, fast enough to slew the steering gate at 450 MHz
XMamp_load_n gate_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 130 uA, fast enough to slew the steering gate at 450 MHz

* steering
XMsteer_p sum_p gate_p drain_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load, 160 uA peak
XMsteer_n sum_n gate_n drain_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate load, 160 uA peak

* idle selectors and dumps
* Each selector sees the steering device's own gate and source at ten times its
* width. Once the steering current falls to about 5 uA the selector can no longer
* sink its 40 uA load, hold rises and the dump takes the excess. The steering gate
* therefore stops near its edge instead of swinging to the rail.
XMselect_p hold_p gate_p drain_p VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 10x the steering device
XMselect_n hold_n gate_n drain_n VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 10x the steering device
XMselect_load_p hold_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 40 uA, long because its current enters the drain node
XMselect_load_n hold_n pbias VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 40 uA, long because its current enters the drain node
XMdump_p drain_p hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ sinks up to the full DC source current
XMdump_n drain_n hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ sinks up to the full DC source current

* summing and output mirrors
XMsum_p sum_p sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ small, keeps the sum pole near 2 GHz
XMsum_n sum_n sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ small, keeps the sum pole near 2 GHz
XMout_p IOUT sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:2 sets about 1 mA/V at 10 mV
XMout_n IOUT sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:2 sets about 1 mA/V at 10 mV
* The selectors leave one steering device at about 5 uA at every instant, so a
* fixed 30 uA is taken back from IOUT. It does not track the corners.
XMpedestal IOUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA

* idle replica at quarter scale
* Both inputs sit at a local copy of VRB. The servo trims pgate, which also
* feeds the main DC sources, so servo errors shift both halves alike and
* leave the V's vertex in place.
XMrep_bias rep_gate pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep_vrb rep_gate rep_gate rep_vrb_source VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.3 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ one pair finger at 20 uA
XRrep_vrb1 rep_vrb_source rep_vrb_mid VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRrep_vrb2 rep_vrb_mid VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XMrep_pair_p rep_drain_p rep_gate rep_source_p VSS sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XMrep_pair_n rep_drain_n rep_gate rep_source_n VSS sky130_fd_pr__nfet_01v8 w=11 l=0.3 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XRrep_degen_p rep_source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRrep_degen_n rep_source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XMrep_source_p rep_drain_p pgate rep_top_p VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XMrep_source_n rep_drain_n pgate rep_top_n VDD sky130_fd_pr__pfet_01v8 w=25 l=0.35 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
XRrep_top_p1 VDD rep_top_p_mid VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRrep_top_p2 rep_top_p_mid rep_top_p VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRrep_top_n1 VDD rep_top_n_mid VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRrep_top_n2 rep_top_n_mid rep_top_n VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XMrep_amp_p rep_gate_p rep_drain_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep_amp_n rep_gate_n rep_drain_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep_amp_load_p rep_gate_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrep_amp_load_n rep_gate_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrep_steer_p rep_sum_p rep_gate_p rep_drain_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_steer_n rep_sum_n rep_gate_n rep_drain_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrep_select_p rep_hold_p rep_gate_p rep_drain_p VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMrep_select_n rep_hold_n rep_gate_n rep_drain_n VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMrep_select_load_p rep_hold_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep_select_load_n rep_hold_n pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrep_dump_p rep_drain_p rep_hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrep_dump_n rep_drain_n rep_hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrep_sum_p rep_sum_p rep_sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrep_sum_n rep_sum_n rep_sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMrep_out_p IREP rep_sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_out_n IREP rep_sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_pedestal IREP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 7.5 uA

* replica servo
XMsense_p servo rep_sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.6 of rep_sum_p at idle
XMsense_n servo rep_sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.6 of rep_sum_n at idle
XMsense_dump_p servo rep_hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of rep_dump_p
XMsense_dump_n servo rep_hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of rep_dump_n
XMtrim pgate servo VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0 to 10 uA into the pgate leg
XCservo servo VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* local bias
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA from kabenv_bias
XMnominal pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 12.5 uA, the servo adds the rest
XMpbias_sink pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit for the selector loads

* power-down switches
XMoff_bias IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
* Header switch over the sum and output mirrors: the short mirrors leak about 4 uA each at ff
* and 125 C with their gates at VDD, and a longer device above them stops that in power-down.
* Both sides of every mirror hang from it, so its drop does not change the mirror ratio.
XMoff_out out_top ENA_B VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 40 mV at 500 uA
XMoff_drain_p drain_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the amplifier PMOS off
XMoff_drain_n drain_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the amplifier PMOS off
XMoff_gate_p gate_p ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_gate_n gate_n ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_hold_p hold_p ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_hold_n hold_n ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_pgate pgate ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_pbias pbias ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_sum_p sum_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_sum_n sum_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_rep_gate rep_gate ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_servo servo ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_drain_p rep_drain_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_drain_n rep_drain_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_gate_p rep_gate_p ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_gate_n rep_gate_n ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_hold_p rep_hold_p ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_hold_n rep_hold_n ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_sum_p rep_sum_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_rep_sum_n rep_sum_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
Cw_drain_p drain_p VSS 5f
Cw_drain_n drain_n VSS 5f
Cw_source_p source_p VSS 3f
Cw_source_n source_n VSS 3f
Cw_gate_p gate_p VSS 3f
Cw_gate_n gate_n VSS 3f
Cw_hold_p hold_p VSS 3f
Cw_hold_n hold_n VSS 3f
Cw_sum_p sum_p VSS 6f
Cw_sum_n sum_n VSS 6f
Cw_pgate pgate VSS 5f
Cw_pbias pbias VSS 3f
Cw_out_top out_top VSS 5f
Cw_servo servo VSS 3f
Cw_rep_gate rep_gate VSS 3f
.ends kabenv_rect
