* kabenv_rect: current-mode full-wave rectifier with held drain nodes

.subckt kabenv_rect VDD VSS INP INN IOUT IREP IBIAS ENA ENA_B VRB

* The main cell is built from two copies of every device of the half-scale idle
* replica, so the replica servo sets the idle point of both exactly.

* input pair
* The pair threshold spread dominates the offset, so the pair is sized up to the
* input capacitance limit. L=0.3 also avoids the extra spread of minimum length.
XMpair_p1 drain_p INP source_p VSS sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ fingers as in the VRB replica
XMpair_p2 drain_p INP source_p VSS sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMpair_n1 drain_n INN source_n VSS sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ fingers as in the VRB replica
XMpair_n2 drain_n INN source_n VSS sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74

* degeneration, 600 ohm a side
* Wide units keep the head spread of the poly resistor small.
XRdegen_p1 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_p2 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_p3 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_p4 source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_n1 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_n2 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_n3 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRdegen_n4 source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20

* DC sources, 1.6 kOhm a side
XMsource_p1 drain_p pgate top_p VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ five fingers of the pgate diode, area for matching
XMsource_p2 drain_p pgate top_p VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMsource_n1 drain_n pgate top_n VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ five fingers of the pgate diode, area for matching
XMsource_n2 drain_n pgate top_n VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMdiode pgate pgate top_d VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRtop_p1 VDD top_p VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_p2 VDD top_p VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_n1 VDD top_n VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_n2 VDD top_n VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_d1 VDD top_d1 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8 $ five in series, 16 kOhm for the 1/10 diode leg
XRtop_d2 top_d1 top_d2 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_d3 top_d2 top_d3 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_d4 top_d3 top_d4 VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XRtop_d5 top_d4 top_d VSS sky130_fd_pr__res_high_po w=2.85 l=26.8

* drain hold amplifiers
* The PMOS gain stage sets the drain node at VDD minus its own VSG, so the node
* follows the PMOS sum diode across corners and the steering device keeps its VDS.
XMamp_p1 gate_p drain_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.35 puts the drain node near 0.56 V
XMamp_p2 gate_p drain_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMamp_load_p1 gate_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 130 uA, fast enough to slew the steering gate at 450 MHz
XMamp_load_p2 gate_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMamp_n1 gate_n drain_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.35 puts the drain node near 0.56 V
XMamp_n2 gate_n drain_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMamp_load_n1 gate_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 130 uA, fast enough to slew the steering gate at 450 MHz
XMamp_load_n2 gate_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* steering
XMsteer_p1 sum_p gate_p drain_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load, 160 uA peak
XMsteer_p2 sum_p gate_p drain_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsteer_n1 sum_n gate_n drain_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate load, 160 uA peak
XMsteer_n2 sum_n gate_n drain_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle selectors and dumps
* Each selector sees the steering device's own gate and source at ten times its
* width. Once the steering current falls to about 5 uA the selector can no longer
* sink its 40 uA load, hold rises and the dump takes the excess. The steering gate
* therefore stops near its edge instead of swinging to the rail.
* The hold node cannot fall below the drain node, so a dump never fully turns off.
* At ff the drain node sits near 0.66 V, and a minimum-length dump kept 12 uA
* there, whose transconductance took most of the small signal.
XMselect_p1 hold_p gate_p drain_p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x the steering device
XMselect_p2 hold_p gate_p drain_p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMselect_load_p1 hold_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA, long because its current enters the drain node
XMselect_load_p2 hold_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdump_p1 drain_p hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=0.2 keeps its floor near 3 uA at ff
XMdump_p2 drain_p hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMselect_n1 hold_n gate_n drain_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 10x the steering device
XMselect_n2 hold_n gate_n drain_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMselect_load_n1 hold_n pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 40 uA, long because its current enters the drain node
XMselect_load_n2 hold_n pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdump_n1 drain_n hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=0.2 keeps its floor near 3 uA at ff
XMdump_n2 drain_n hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* summing and output mirrors
XMsum_p1 sum_p sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small, keeps the sum pole near 2 GHz
XMsum_p2 sum_p sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsum_n1 sum_n sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small, keeps the sum pole near 2 GHz
XMsum_n2 sum_n sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMout_p1 IOUT sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:2 sets about 1 mA/V at 10 mV
XMout_p2 IOUT sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMout_p3 IOUT sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMout_p4 IOUT sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMout_n1 IOUT sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:2 sets about 1 mA/V at 10 mV
XMout_n2 IOUT sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMout_n3 IOUT sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMout_n4 IOUT sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The selectors leave one steering device at about 5 uA at every instant, so a
* fixed 30 uA is taken back from IOUT. It does not track the corners.
XMpedestal1 IOUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 uA in four 7.5 uA units
XMpedestal2 IOUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpedestal3 IOUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpedestal4 IOUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* idle replica at half scale
* Both inputs sit at VRB itself. A local copy of VRB sat up to 13 mV low, and the
* servo then set the main cell by a replica drawing 4 to 8 % too little.
* Its output mirror is one finger a side, so IREP is a quarter of the main idle IOUT.
XMrep_pair_p rep_drain_p VRB rep_source_p VSS sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMrep_pair_n rep_drain_n VRB rep_source_n VSS sky130_fd_pr__nfet_01v8 w=22 l=0.3 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XRrep_degen_p1 rep_source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRrep_degen_p2 rep_source_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRrep_degen_n1 rep_source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XRrep_degen_n2 rep_source_n VSS VSS sky130_fd_pr__res_high_po w=2.85 l=20
XMrep_source_p rep_drain_p pgate rep_top_p VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XRrep_top_p VDD rep_top_p VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XMrep_source_n rep_drain_n pgate rep_top_n VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XRrep_top_n VDD rep_top_n VSS sky130_fd_pr__res_high_po w=2.85 l=26.8
XMrep_amp_p rep_gate_p rep_drain_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep_amp_load_p rep_gate_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMrep_steer_p rep_sum_p rep_gate_p rep_drain_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_select_p rep_hold_p rep_gate_p rep_drain_p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMrep_select_load_p rep_hold_p pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep_dump_p rep_drain_p rep_hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_sum_p rep_sum_p rep_sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_out_p IREP rep_sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_amp_n rep_gate_n rep_drain_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep_amp_load_n rep_gate_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMrep_steer_n rep_sum_n rep_gate_n rep_drain_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrep_select_n rep_hold_n rep_gate_n rep_drain_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMrep_select_load_n rep_hold_n pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrep_dump_n rep_drain_n rep_hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_sum_n rep_sum_n rep_sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_out_n IREP rep_sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrep_pedestal IREP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 7.5 uA

* replica servo
* The servo balances a full-size copy of each replica steering current against a
* full-size copy of its dump. The dump copies sit under cascodes on the steering
* gates, so their drains follow the replica drain node. The dump then settles at
* 0.8 (ss_cold) to 2.3 (ff) times the steering current, near the gain peak at
* every corner.
XMsense_steer_p1 servo rep_sum_p out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsense_steer_n1 servo rep_sum_n out_top VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsense_dump_p sense_p rep_hold_p VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsense_cascode_p servo rep_gate_p sense_p VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsense_dump_n sense_n rep_hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsense_cascode_n servo rep_gate_n sense_n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrim pgate servo trim_foot VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The trim is degenerated by 45 kOhm to set the servo's loop gain. Its drop stays
* under the 0.3 V pgate level at ss_cold. The switch opens the trim leg in
* power-down, where the servo node is precharged to VDD.
XRtrim trim_foot trim_source VSS sky130_fd_pr__res_high_po w=0.35 l=46 $ 45 kOhm
XMtrim_enable trim_source ENA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The series resistor puts a zero under the servo's crossover. 20 kOhm kept the
* loop gain above one past the pgate pole, and the servo overshot at ss.
XCservo servo_zero VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XRservo servo servo_zero VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm

* local bias
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA from kabenv_bias
XMnominal pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ below the balance point at every corner, the servo adds the rest
XMpbias_sink pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
XMpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit for the selector loads

* power-down switches
XMoff_bias IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Header switch over the sum and output mirrors: the short mirrors leak about 4 uA each at ff
* and 125 C with their gates at VDD, and a longer device above them stops that in power-down.
* Both sides of every mirror hang from it, so its drop does not change the mirror ratio.
XMoff_out out_top ENA_B VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 40 mV at 500 uA
XMoff_drain_p drain_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the amplifier PMOS off
XMoff_drain_n drain_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the amplifier PMOS off
XMoff_gate_p gate_p ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_gate_n gate_n ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_hold_p hold_p ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_hold_n hold_n ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pgate pgate ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pbias pbias ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_sum_p sum_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_sum_n sum_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The servo starts from VDD, so the sources start strong and the dumps take the
* excess. Steering then stays at its floor and IREP and IOUT rise to idle from
* below while the servo falls.
XMoff_servo servo ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
.ends kabenv_rect
