* kabenv_pkd: peak detector with replica-referenced baseline

.subckt kabenv_pkd VDD VSS IIN IREP OUT REF IBIAS ENA ENA_B

* local bias
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 20 uA diode, unit for the sinks below
XMpbias_sink pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 uA into the PMOS mirror
XMpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wide for a low VDSAT at 1.62 V

* current to voltage load
XRload IIN vref VSS sky130_fd_pr__res_high_po w=1 l=4.7 $ 1.9 kOhm, 1.4 kOhm at OUT after the follower

* follower, storage and discharge
XMfollow VDD IIN OUT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion, gate cap keeps the IIN pole above 3 GHz
XCstore1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ 4 x 3.7 pF, large against the 2 pF load
XCstore2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ one of four store units
XCstore3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ one of four store units
XCstore4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ one of four store units
XMsink OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 4.5 uA, 0.27 V/us on 17 pF

* REF, the same follower and store at quarter scale, fed by the idle replica
XRref_load IREP vref VSS sky130_fd_pr__res_high_po w=1 l=18.8
XMref_follow VDD IREP REF VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCref_store REF VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XMref_sink REF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.625 l=1 nf=1 ad=0.4712 as=0.4712 pd=3.83 ps=3.83

* replica stack
* The stack is two gate-source drops above a small base, so the sense
* device gate sits within 0.11 V of VDD at ss and -40 C with 1.62 V.
XMstack_source stack_top pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 3.3 uA, near the follower density
XMsense_rep stack_top stack_top stack_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ one sixth of the sense device
XMfollow_rep stack_mid stack_mid stack_base VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ copy of the follower
XMbase stack_base stack_mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, sets a 0.10 to 0.14 V base
XCtop stack_top VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF hold

* reference sink loop
XMsense_load shunt_gate pbias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 20 uA sense bias
XMsense shunt_gate stack_top vref VSS sky130_fd_pr__nfet_01v8 w=192 l=0.3 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 $ weak inversion for headroom, L for loop gain
XMshunt vref shunt_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sinks up to 270 uA, VGS keeps the sense device saturated
* A bare capacitor on vref rings with the loop near 100 MHz, and the ripple
* it leaves at a 10 MHz carrier lifts OUT. The series resistor damps it so
* that OUT at 10 and 450 MHz agrees within 0.1 dB.
XRdamp vref ref_damp VSS sky130_fd_pr__res_high_po w=2.85 l=0.35 $ 180 Ohm damping
XCvref1 ref_damp VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2 x 2.45 pF
XCvref2 ref_damp VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ second half of the damping cap

* power-down switches
XMoff_bias IBIAS ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_pbias pbias ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_top stack_top ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_shunt shunt_gate ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_vref vref ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch, minimum size
XMoff_out OUT ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears 15 pF in well under 1 us
XMoff_ref REF ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
Cw_iin IIN VSS 5f
Cw_out OUT VSS 30f
Cw_irep IREP VSS 5f
Cw_ref REF VSS 10f
Cw_vref vref VSS 10f
Cw_ref_damp ref_damp VSS 20f
Cw_bias IBIAS VSS 5f
Cw_pbias pbias VSS 5f
Cw_stack_top stack_top VSS 3f
Cw_stack_mid stack_mid VSS 3f
Cw_stack_base stack_base VSS 2f
Cw_shunt_gate shunt_gate VSS 3f

.ends kabenv_pkd
