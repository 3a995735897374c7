* kabenv_coupling: MIM series caps and res_high_po shunts to VRB, 1.41 MHz high-pass

.subckt kabenv_coupling INP INN OUTP OUTN VRB VSS
XCcp OUTP INP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, over 20 times the rectifier input; bottom plate on the OTA side
XCcn OUTN INN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XRbp OUTP VRB VSS sky130_fd_pr__res_high_po w=0.35 l=104 $ about 100 kOhm, corner 1.41 MHz with the rectifier input added
XRbn OUTN VRB VSS sky130_fd_pr__res_high_po w=0.35 l=104 $ about 100 kOhm

* bottom plates over substrate, not in the MIM model
Cw_botp INP VSS 20f
Cw_botn INN VSS 20f
Cw_outp OUTP VSS 3f
Cw_outn OUTN VSS 3f
.ends kabenv_coupling
