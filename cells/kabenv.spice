* kabenv: top level, blocks and estimated inter-block wiring

.subckt kabenv VDD VSS INP INN EN PD OUT
Xbias VDD VSS EN PD IB_OTA IB_RECT IB_PKD VCMI VCMO VRB ENA ENA_B kabenv_bias
Xota VDD VSS INP INN OTAP OTAN CMS CMS IB_OTA VCMI VCMO ENA ENA_B kabenv_ota
Xcoup OTAP OTAN RECP RECN VRB VSS kabenv_coupling
Xrect VDD VSS RECP RECN IRECT IB_RECT ENA ENA_B kabenv_rect
Xpkd VDD VSS IRECT OUT IB_PKD ENA ENA_B kabenv_pkd

* inter-block wires
Cw_otap OTAP VSS 8f
Cw_otan OTAN VSS 8f
Cw_recp RECP VSS 4f
Cw_recn RECN VSS 4f
Cw_irect IRECT VSS 6f
Cw_out OUT VSS 10f
Cw_ena ENA VSS 20f
Cw_enab ENA_B VSS 20f
Cw_ibota IB_OTA VSS 10f
Cw_ibrect IB_RECT VSS 10f
Cw_ibpkd IB_PKD VSS 10f
Cw_vcmi VCMI VSS 10f
Cw_vcmo VCMO VSS 10f
Cw_vrb VRB VSS 10f
.ends kabenv
