* rectos: rectifier input offset from a DC sweep of the differential input
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Vsense irect iin 0
Xpkd vdd 0 iin irep out ref ib_pkd ena ena_b kabenv_pkd
Cload out 0 2p
Cref ref 0 2p

* the OTA's bias load on the reference, and the inputs about VRB
Xload ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdiff d 0 dc 0
Ep recp vrb d 0 0.5
En recn vrb d 0 -0.5
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
dc vdiff -0.1 0.1 0.001
wrdata rectos.txt i(vsense)
echo "rectos_runs = 1"
.endc
.end
