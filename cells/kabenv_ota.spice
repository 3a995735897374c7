* kabenv_ota: degenerated NMOS pair with gyrator-C active-inductor loads and CMFB

.subckt kabenv_ota VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B

* local bias from the 20 uA reference
XMnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, 20 uA
XMnboff IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down clamp

* output cascode gate
XMcp VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.8 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ narrow so its VSG exceeds the mirror's by a VDSAT
XMcps VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA sink
XMcpoff VCP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down clamp

* input bias to VCMI
XRbp INP VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, keeps the 100 ohm source unloaded
XRbn INN VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm

* input pair, degenerated to VSS with no tail
XM1p BP INP SP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.04 as=1.56 pd=10.08 ps=12.54 $ 250 uA, 0.1 V overdrive
XM1n BN INN SN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.04 as=1.56 pd=10.08 ps=12.54 $ 250 uA, 0.1 V overdrive
XMdegp SP VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=23.16 ps=29.74 $ triode, about 350 ohm, gate on VCMI
XMdegn SN VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=23.16 ps=29.74 $ triode, about 350 ohm, gate on VCMI

* gyrator-C load, positive half
XM4p BP AP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.12 as=4.16 pd=27.24 ps=33.62 $ CS device and mirror input, 250 uA at 0.2 V overdrive
XM5p VDD GP AP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ follower, wide for a small VGS
XMwp GP VSS SHP VDD sky130_fd_pr__pfet_01v8 w=1 l=1.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode Rw, sets the zero with the follower gate
XRupp VDD SHP VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm level shift, half of VSD4 onto the follower gate
XRshp SHP BP VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm, matched to the top
XCgp BP VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF gyrator C, flat to 450 MHz with Rw
XM5sp AP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA follower sink
XMaoffp AP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down clamp

* gyrator-C load, negative half
XM4n BN AN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.12 as=4.16 pd=27.24 ps=33.62 $ CS device and mirror input, 250 uA at 0.2 V overdrive
XM5n VDD GN AN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ follower, wide for a small VGS
XMwn GN VSS SHN VDD sky130_fd_pr__pfet_01v8 w=1 l=1.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode Rw, sets the zero with the follower gate
XRupn VDD SHN VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm level shift, half of VSD4 onto the follower gate
XRshn SHN BN VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ 50 kOhm, matched to the top
XCgn BN VDD sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF gyrator C
XM5sn AN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA follower sink
XMaoffn AN ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down clamp

* cascode output mirrors
XM6p CP AP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.12 as=4.16 pd=27.24 ps=33.62 $ 1:1 copy of M4
XM7p OUTP VCP CP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.12 as=4.16 pd=27.24 ps=33.62 $ cascode
XM6n CN AN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.12 as=4.16 pd=27.24 ps=33.62 $ 1:1 copy of M4
XM7n OUTN VCP CN VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.12 as=4.16 pd=27.24 ps=33.62 $ cascode

* output sinks: a tracking part and a CMFB part
* The tracking sinks copy 80 % of the mirror output through 1/10 replicas of M6 on both
* halves, so the differential signal cancels in RD and the CMFB only trims the spread.
XMrp RC AP VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 1/10 of M6
XMrn RC AN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 1/10 of M6
XMrc RD VCP RC VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.7 as=1.39 pd=5.38 ps=10.76 $ cascode, holds the replicas at the VSD of M6
XMrd RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica diode, 1/4 of a tracking sink
XMrdoff RD ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down clamp
XMsfp OUTP RD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.48 $ 4x the replica diode, 80 % of the output current
XMsfn OUTN RD VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.58 ps=27.48 $ 4x the replica diode
XMscp OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 from CMC, trims the last 20 %
XMscn OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 from CMC

* Output clamps to VDD in power-down. Left floating, the outputs and the coupling caps charge
* by leakage for microseconds, which shows as supply current long after PD rises.
XMooffp OUTP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp
XMooffn OUTN ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down clamp

* split load R_L, midpoint is the CM sense
XRlp OUTP CMS VSS sky130_fd_pr__res_high_po w=0.69 l=11 $ 5.2 kOhm half load, 2.7 V/V
XRln CMS OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=11 $ 5.2 kOhm half load, 2.7 V/V

* CMFB amplifier
XMca CA CMI CT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ sense side, wide for a low VGS
XMcb VDD VCMO CT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ reference side
* A poly tail, since a mirrored tail needs 0.2 V that the pair leaves it only at tt.
XRct CT CTOFF VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 $ 12.5 kOhm, 20 uA at tt
XMctoff CTOFF ENA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
XMcd CA CA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode, short so the CA pole stays high
XMcm CMC CA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:4, 40 uA keeps the CMC pole above the loop crossover
XMci CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB output diode
XMcioff CMC ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down clamp

* wire estimates
Cw_outp OUTP VSS 10f
Cw_outn OUTN VSS 10f
Cw_ap AP VSS 5f
Cw_an AN VSS 5f
Cw_bp BP VSS 5f
Cw_bn BN VSS 5f
.ends kabenv_ota
