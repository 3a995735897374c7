* kabenv_ota with its drawn wire and well loads, for schematic runs of the chain
* The drawn cell (kabenv_ota.spice) holds the devices alone, since LVS refuses ideal
* elements. The wire loads are those of the extracted layout (layout/kabenv_ota.tcl).

.subckt kabenv_ota VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B
.include kabenv_ota_devices.spice

* Well junctions, which Magic does not extract. The p-well to deep n-well junction of
* 40 um2 and 26 um is about 12 fF at the 0.8 V reverse bias it sees (the kit's cj and cjsw).
* It is a capacitor here because the kit's pw2dn diode model, with its series resistance
* scaled by area, stops every ngspice transient that starts in power-down.
Cwell_p mirror_p VDD 12f
Cwell_n mirror_n VDD 12f
Xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60 $ deep n-well on VDD

* couplings kept as such
* Across Rw and its tuning diode they bypass Rw, so grounding them would overstate the
* loop's Q. They moved the 450 MHz gain by up to 0.5 dB when lumped to VSS.
Cw_drain_shift_p drain_p shift_p 13f
Cw_drain_shift_n drain_n shift_n 13f
Cw_sources source_p source_n 13f
Cw_gate_shift_p gate_p shift_p 2.5f
Cw_gate_shift_n gate_n shift_n 2.5f
Cw_tune_shift_p tune_p shift_p 6f
Cw_tune_shift_n tune_n shift_n 6f
Cw_gate_tune_p gate_p tune_p 1.3f
Cw_gate_tune_n gate_n tune_n 1.1f
Cw_mirror_out_p mirror_p OUTP 1.2f
Cw_mirror_out_n mirror_n OUTN 1.3f

* signal path, other couplings lumped to VSS
Cw_inp INP VSS 18f
Cw_inn INN VSS 18f
Cw_source_p source_p VSS 42f
Cw_source_n source_n VSS 44f
Cw_drain_p drain_p VSS 28f
Cw_drain_n drain_n VSS 28f
Cw_shift_p shift_p VSS 24f
Cw_shift_n shift_n VSS 24f
Cw_gate_p gate_p VSS 13f
Cw_gate_n gate_n VSS 13f
Cw_tune_p tune_p VSS 5f
Cw_tune_n tune_n VSS 6f
Cw_mirror_p mirror_p VSS 43f
Cw_mirror_n mirror_n VSS 43f
Cw_copy_p copy_p VSS 16f
Cw_copy_n copy_n VSS 16f
Cw_outp OUTP VSS 17f
Cw_outn OUTN VSS 17f

* bias and CMFB
Cw_tail_gate tail_gate VSS 159f
Cw_ibias IBIAS VSS 42f
Cw_vcmi VCMI VSS 32f
Cw_vcp VCP VSS 33f
Cw_track_c track_c VSS 11f
Cw_track_d track_d VSS 24f
Cw_cms CMS VSS 22f
Cw_cmc CMC VSS 21f
Cw_cm_diode cm_diode VSS 8f
Cw_cm_tail cm_tail VSS 21f
Cw_cm_switch cm_switch VSS 11f
Cw_cmi CMI VSS 4f
Cw_vcmo VCMO VSS 4f
Cw_ena ENA VSS 28f
Cw_ena_b ENA_B VSS 18f
.ends kabenv_ota
