* kabenv_pkd: peak detector with replica-referenced baseline

.subckt kabenv_pkd VDD VSS IIN IREP OUT REF IBIAS ENA ENA_B

* local bias
XMbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 20 uA diode, unit for the sinks below
XMpbias_sink pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 uA into the PMOS mirror
XMpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ wide for a low VDSAT at 1.62 V

* discharge current
* The pair steers its tail into a 1:3 PMOS mirror that feeds XRset, so rset
* settles near the bias diode's VGS and the sinks carry VGS/R rather than the
* constant-gm current, which falls 2.3 times from ff to ss_cold. The loop gain
* is only about 12, and XCset makes rset the one slow node.
XMamp_tail amp_tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.1 uA
XMamp_ref dis_gate IBIAS amp_tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low density, so the tail keeps 0.1 V under the bias diode VGS
XMamp_sense VDD rset amp_tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMset_diode dis_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_source1 rset dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_source2 rset dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMset_source3 rset dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units, so the tail can lift rset to 1.5 VGS at ss_cold
XRset1 rset rset_a VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ 4 x 77 kOhm, 2.1 uA from 0.64 V at tt
XRset2 rset_a rset_b VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRset3 rset_b rset_c VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRset4 rset_c VSS VSS sky130_fd_pr__res_high_po w=0.35 l=80
XCset rset VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, the dominant pole
XMcopy_source1 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_source2 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_source3 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_source4 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_source5 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_source6 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcopy_source7 sink_gate dis_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ seven units against three in the loop, 1.2 VGS/R a sink unit
XMsink_diode1 sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink_diode2 sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* current to voltage load
XRload IIN vref VSS sky130_fd_pr__res_high_po w=1 l=4.7 $ 1.9 kOhm, 1.4 kOhm at OUT after the follower

* follower, storage and discharge
XMfollow VDD IIN store VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion, gate cap keeps the IIN pole above 3 GHz
XCstore1 store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ 4 x 3.7 pF, large against the 2 pF load
XCstore2 store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ one of four store units
XCstore3 store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ one of four store units
XCstore4 store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43 $ one of four store units
XMsink_out1 store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, saturated above 50 mV at ss_cold
XMsink_out2 store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink_out3 store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink_out4 store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REF, a full copy of the follower, store and sinks, fed by the idle replica
* At quarter scale the output filter and the pin load no longer scaled with
* the store, so REF slewed at half the rate of OUT and an overshoot of IREP at
* enable took 2.5 us to clear at ss.
* Four units of XRload in series: one resistor of four times the length has the
* same head resistance as one unit, sat 15 % under four units and left REF 2 mV low at tt and 10 mV at ff.
XRref_load1 IREP ref_load_a VSS sky130_fd_pr__res_high_po w=1 l=4.7
XRref_load2 ref_load_a ref_load_b VSS sky130_fd_pr__res_high_po w=1 l=4.7
XRref_load3 ref_load_b ref_load_c VSS sky130_fd_pr__res_high_po w=1 l=4.7
XRref_load4 ref_load_c vref VSS sky130_fd_pr__res_high_po w=1 l=4.7
XMref_follow VDD IREP ref_store VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCref_store1 ref_store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCref_store2 ref_store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCref_store3 ref_store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XCref_store4 ref_store VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XMsink_ref1 ref_store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink_ref2 ref_store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink_ref3 ref_store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsink_ref4 ref_store sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output filters
* The sinks draw about 9 uA at tt, so OUT is back from an overload in 1.6 us
* (1.9 us at ss). The sawtooth this leaves at a 10 MHz carrier is smoothed by
* a pole near 4 MHz with the 2 pF load. A 13 kOhm filter slowed the rise from
* 0.13 to 0.24 us at tt, so the pole is kept this high. REF has the same
* filter, so the zero level does not move.
XRout_filter store OUT VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ 6.5 kOhm
XCout_filter OUT VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43
XRref_filter ref_store REF VSS sky130_fd_pr__res_high_po w=0.35 l=7
XCref_filter REF VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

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
XMoff_dis_gate dis_gate ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_sink_gate sink_gate ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_store store ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clears 15 pF in well under 1 us
XMoff_out OUT ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff_ref_store ref_store ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff_ref REF ENA_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
Cw_iin IIN VSS 5f
Cw_store store VSS 30f
Cw_out OUT VSS 10f
Cw_irep IREP VSS 5f
Cw_ref_store ref_store VSS 30f
Cw_ref REF VSS 10f
Cw_vref vref VSS 10f
Cw_ref_damp ref_damp VSS 20f
Cw_bias IBIAS VSS 5f
Cw_pbias pbias VSS 5f
Cw_stack_top stack_top VSS 3f
Cw_stack_mid stack_mid VSS 3f
Cw_stack_base stack_base VSS 2f
Cw_shunt_gate shunt_gate VSS 3f
Cw_dis_gate dis_gate VSS 5f
Cw_amp_tail amp_tail VSS 2f
Cw_rset rset VSS 10f
Cw_sink_gate sink_gate VSS 10f

.ends kabenv_pkd
