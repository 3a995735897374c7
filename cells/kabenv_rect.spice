* kabenv_rect: current-mode full-wave rectifier

.subckt kabenv_rect VDD VSS INP INN IOUT IBIAS ENA ENA_B

* input pair
XMpair_p drain_p INP source_p VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=10 ad=4.64 as=5.568 pd=2.9 ps=16.28  $ 200 uA, ten fingers of the VRB replica finger
XMpair_n drain_n INN source_n VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=10 ad=4.64 as=5.568 pd=2.9 ps=16.28  $ 200 uA, ten fingers of the VRB replica finger
* degeneration, 600 ohm a side from five 3 kOhm units (the VRB replica uses two in series)
XRdegen_p1 source_p VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_p2 source_p VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_p3 source_p VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_p4 source_p VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_p5 source_p VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_n1 source_n VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_n2 source_n VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_n3 source_n VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_n4 source_n VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06
XRdegen_n5 source_n VSS VSS sky130_fd_pr__res_high_po w=1 l=8.06

* DC sources cancelling the pair current
XMsource_p drain_p pgate top_p VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=2.9 ps=23.48  $ 10x the pgate diode, 200 uA
XMsource_n drain_n pgate top_n VDD sky130_fd_pr__pfet_01v8 w=50 l=0.35 nf=10 ad=7.25 as=8.7 pd=2.9 ps=23.48  $ 10x the pgate diode, 200 uA
XMdiode pgate pgate top_d VDD sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 uA leg
* 1 kOhm a side, 10 kOhm in the diode leg
XRtop_p1 VDD top_p VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_p2 VDD top_p VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_n1 VDD top_n VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_n2 VDD top_n VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_d1 VDD top_d1 VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_d2 top_d1 top_d2 VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_d3 top_d2 top_d3 VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_d4 top_d3 top_d4 VSS sky130_fd_pr__res_high_po w=1 l=5.2
XRtop_d5 top_d4 top_d VSS sky130_fd_pr__res_high_po w=1 l=5.2

* half-wave cells
* Each drain node idles between its steering device and its two-diode dump, both at
* about 0.3 uA. Two diodes hold the node near 1 V, so the pair keeps its headroom
* while the steering device pulls the node down by its own VGS swing.
XMsteer_p sum_p steer drain_p VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ common gate, 240 uA peak
XMsteer_n sum_n steer drain_n VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ common gate, 240 uA peak
XMdump_p drain_p drain_p dump VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ sinks up to the full DC source current
XMdump_n drain_n drain_n dump VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ sinks up to the full DC source current
XMdump dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=2.32 ps=22.9  $ shared by both dumps

* summing and output mirrors
* The cells keep separate sum diodes. With one shared diode the idle steering device
* conducted backwards from its high drain node and cancelled a third of the signal.
XMsum_p sum_p sum_p VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=2.32 ps=22.9  $ 240 uA at low VSG
XMsum_n sum_n sum_n VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=2.32 ps=22.9  $ 240 uA at low VSG
XMout_p IOUT sum_p VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=24.06  $ 3:2 sets 0.5 mA/V from input to IOUT
XMout_n IOUT sum_n VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=3.48 ps=24.06  $ 3:2 sets 0.5 mA/V from input to IOUT

* edge servo
* The steered and dumped currents are equal whatever the signal once the DC sources
* match the mean pair current. Their 1/10 copies are compared on servo, which trims
* pgate until they balance, so the steering devices idle at the edge of conduction
* at every corner. Keep servo near the dump node voltage so the NMOS copy tracks.
XMsense_p servo sum_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1/10 of sum_p
XMsense_n servo sum_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1/10 of sum_n
XMsense_dump servo dump VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1/10 of dump
XMtrim pgate servo VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 0 to 10 uA into the 20 uA leg, runs near the dump node voltage
XCservo servo VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF, loop well below the carrier

* local bias
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA from kabenv_bias
XMnominal pgate IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ 17.5 uA, the servo adds the rest
XMreplica_sink replica_top IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5 uA
XMreplica_load replica_top replica_top VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA
XMreplica_feed steer replica_top VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA into the steer stack
* steer bias, a copy of one cell at its idle point
XMreplica_steer steer steer replica_drain VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ copy of a steering device
XMreplica_dump_top replica_drain replica_drain replica_dump VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ copy of a top dump diode
XMreplica_dump replica_dump replica_dump VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=21.74  $ half of the shared dump diode

* power-down switches
XMoff_bias IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_servo servo ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_dump dump ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_steer steer ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_pgate pgate ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_replica replica_top ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_sum_p sum_p ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size
XMoff_sum_n sum_n ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum size

* wire estimate
Cw_drain_p drain_p VSS 5f
Cw_drain_n drain_n VSS 5f
Cw_source_p source_p VSS 3f
Cw_source_n source_n VSS 3f
Cw_sum_p sum_p VSS 8f
Cw_sum_n sum_n VSS 8f
Cw_dump dump VSS 5f
Cw_steer steer VSS 5f
Cw_pgate pgate VSS 5f
Cw_servo servo VSS 3f

.ends kabenv_rect
