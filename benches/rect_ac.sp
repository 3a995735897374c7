* rect_ac: coupling, rectifier and peak detector at 10 and 450 MHz, 250 mV peak differential

Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Cout out 0 2p
Cref ref 0 2p

* diode loads on the bias outputs this bench leaves unused
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA-like source, 50 ohm a side about 0.9 V
Vsp sp 0 dc 0.9 sin(0.9 0.125 10e6)
Vsn sn 0 dc 0.9 sin(0.9 -0.125 10e6)
Rsp sp otap 50
Rsn sn otan 50

Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref)

tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran out10 avg signal from=1.4u to=1.5u
set out10_value = $&out10
reset

alter @vsp[sin] = [ 0.9 0.125 450e6 ]
alter @vsn[sin] = [ 0.9 -0.125 450e6 ]
tran 20p 1u 0 20p
let signal = v(out) - v(ref)
meas tran out450 avg signal from=0.9u to=1u

let out10_mv = 1000 * $out10_value
let out450_mv = 1000 * out450
let droop_db = 20 * log10(out450 / $out10_value)
echo "out10_mv = $&out10_mv"
echo "out450_mv = $&out450_mv"
echo "droop_db = $&droop_db"
.endc
.end
