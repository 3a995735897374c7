* conform: log conformance at 100 MHz, 5 to 160 mV
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating differential source
Vs sp sn dc 0 sin(0 0 100e6)
Rsp sp inp 50
Rsn sn inn 50

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref)

* 100 ps steps, within 0.16 % of 50 ps at tt

alter @vs[sin] = [ 0 0.005 100e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m5_mean avg signal from=1.4u to=1.5u
echo "m5_mean = $&m5_mean"
reset

alter @vs[sin] = [ 0 0.01 100e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m10_mean avg signal from=1.4u to=1.5u
echo "m10_mean = $&m10_mean"
reset

alter @vs[sin] = [ 0 0.02 100e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m20_mean avg signal from=1.4u to=1.5u
echo "m20_mean = $&m20_mean"
reset

alter @vs[sin] = [ 0 0.04 100e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m40_mean avg signal from=1.4u to=1.5u
echo "m40_mean = $&m40_mean"
reset

alter @vs[sin] = [ 0 0.08 100e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m80_mean avg signal from=1.4u to=1.5u
echo "m80_mean = $&m80_mean"
reset

alter @vs[sin] = [ 0 0.16 100e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m160_mean avg signal from=1.4u to=1.5u
echo "m160_mean = $&m160_mean"
reset
.endc
.end
