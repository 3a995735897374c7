* flat: carrier flatness and ripple, 100 mV at 10 and 450 MHz
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating differential source
Vs sp sn dc 0 sin(0 0 10e6)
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

* no carrier: OUT minus REF should sit at zero
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran zero_mean avg signal from=1.4u to=1.5u
echo "zero_mean = $&zero_mean"
reset

alter @vs[sin] = [ 0 0.1 10e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m10_mean avg signal from=1.4u to=1.5u
meas tran m10_pp pp v(out) from=1.4u to=1.5u
echo "m10_mean = $&m10_mean"
echo "m10_pp = $&m10_pp"
reset

alter @vs[sin] = [ 0 0.1 450e6 ]
tran 20p 1.5u 0 20p
let signal = v(out) - v(ref)
meas tran m450_mean avg signal from=1.4u to=1.5u
meas tran m450_pp pp v(out) from=1.4u to=1.5u
echo "m450_mean = $&m450_mean"
echo "m450_pp = $&m450_pp"
reset

* light load: the pin allows any load below 2 pF, so ripple is also taken with none
alter cload = 1e-18
alter @vs[sin] = [ 0 0.1 10e6 ]
tran 100p 1.5u
let signal = v(out) - v(ref)
meas tran m10nl_mean avg signal from=1.4u to=1.5u
meas tran m10nl_pp pp v(out) from=1.4u to=1.5u
echo "m10nl_mean = $&m10nl_mean"
echo "m10nl_pp = $&m10nl_pp"
.endc
.end
