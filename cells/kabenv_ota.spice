* kabenv_ota: degenerated NMOS pair with gyrator-C active-inductor loads and CMFB

.subckt kabenv_ota VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B
.include kabenv_ota_devices.spice
.ends kabenv_ota
