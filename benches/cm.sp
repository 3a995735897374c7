* cm: a common-mode tone at the inputs against an equal differential tone, 100 mV at 100 MHz
.include cells/kabenv.spice

.param differential=1
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm source in two halves about a grounded midpoint. The differential run drives the
* halves in opposite phase with 50 mV each, the common-mode run in phase with 100 mV.
Vsp sp 0 dc 0 sin(0 {0.1 - 0.05 * differential} 100e6)
Vsn sn 0 dc 0 sin(0 {(0.1 - 0.05 * differential) * (1 - 2 * differential)} 100e6)
Csp sp sp2 100p
Csn sn sn2 100p
Rsp sp2 inp 50
Rsn sn2 inn 50

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref) v(sp) v(sn)

* 100 ps steps as in conform

tran 100p 1.5u
let source = v(sp) - v(sn)
meas tran diff_src pp source from=1.4u to=1.5u
echo "diff_src = $&diff_src"
let signal = v(out) - v(ref)
meas tran diff_mean avg signal from=1.4u to=1.5u
echo "diff_mean = $&diff_mean"
reset

alterparam differential=0
reset
tran 100p 1.5u
let source = (v(sp) + v(sn)) / 2
meas tran cm_src pp source from=1.4u to=1.5u
echo "cm_src = $&cm_src"
let signal = v(out) - v(ref)
meas tran cm_mean avg signal from=1.4u to=1.5u
echo "cm_mean = $&cm_mean"
.endc
.end
