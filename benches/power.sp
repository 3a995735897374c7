* power: supply power when settled, no input and 160 mV at 450 MHz
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating differential source
Vs sp sn dc 0 sin(0 0 450e6)
Rsp sp inp 50
Rsn sn inn 50

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save i(vdd) vdd

* 40 ps steps, within 0.02 % of 20 ps at tt

alter @vs[sin] = [ 0 0 450e6 ]
tran 40p 1.5u 0 40p
meas tran idle_idd avg i(vdd) from=1.4u to=1.5u
meas tran idle_vdd avg v(vdd) from=1.4u to=1.5u
echo "idle_idd = $&idle_idd"
echo "idle_vdd = $&idle_vdd"
reset

alter @vs[sin] = [ 0 0.16 450e6 ]
tran 40p 1.5u 0 40p
meas tran full_idd avg i(vdd) from=1.4u to=1.5u
meas tran full_vdd avg v(vdd) from=1.4u to=1.5u
echo "full_idd = $&full_idd"
echo "full_vdd = $&full_vdd"
reset
.endc
.end
