* kabenv: top level, blocks and estimated inter-block wiring

.subckt kabenv VDD VSS INP INN EN PD OUT REF
Xbias VDD VSS EN PD IB_OTA IB_RECT IB_PKD IB_PRE VCMI VCMO VRB ENA ENA_B RGOOD kabenv_bias
Xpre VDD VSS INP INN VCMI IB_PRE RGOOD ENA ENA_B PRE kabenv_pre
Xota VDD VSS INP INN OTAP OTAN CMS CMS IB_OTA VCMI VCMO ENA ENA_B kabenv_ota
Xcoup OTAP OTAN RECP RECN VRB VSS kabenv_coupling
Xrect VDD VSS RECP RECN IRECT IREP IB_RECT ENA ENA_B VRB kabenv_rect
Xpkd VDD VSS IRECT IREP OUT REF IB_PKD ENA ENA_B kabenv_pkd

* inter-block wires
Cw_inp INP VSS 15f
Cw_inn INN VSS 15f
Cw_otap OTAP VSS 8f
Cw_otan OTAN VSS 8f
Cw_recp RECP VSS 4f
Cw_recn RECN VSS 4f
Cw_irect IRECT VSS 6f
Cw_irep IREP VSS 6f
Cw_out OUT VSS 10f
Cw_ref REF VSS 10f
Cw_ena ENA VSS 20f
Cw_ena_b ENA_B VSS 20f
Cw_rgood RGOOD VSS 5f
Cw_pre PRE VSS 5f
Cw_ib_ota IB_OTA VSS 10f
Cw_ib_rect IB_RECT VSS 10f
Cw_ib_pkd IB_PKD VSS 10f
Cw_ib_pre IB_PRE VSS 10f
Cw_vcmi VCMI VSS 10f
Cw_vcmo VCMO VSS 10f
Cw_vrb VRB VSS 10f
.ends kabenv
