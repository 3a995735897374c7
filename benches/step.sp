* step: 20 dB on-off steps of a 100 MHz carrier, 100 to 10 mV and 160 to 16 mV
.include cells/kabenv.spice

.param ahigh=0.1
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out kabenv
Cload out 0 2p

* 100 ohm floating differential source, 10 ns envelope edges
Bs sp sn V = {ahigh} * pwl(time, 0, 1, 1u, 1, 1.01u, 0.1, 3.5u, 0.1, 3.51u, 1) * sin(2 * 3.14159265358979 * 100e6 * time)
Rsp sp inp 50
Rsn sn inn 50
Rfloat sn 0 1g

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out)

tran 50p 4.5u
linearize v(out)
wrdata step_100.txt v(out)
reset

alterparam ahigh=0.16
reset
tran 50p 4.5u
linearize v(out)
wrdata step_160.txt v(out)
echo "step_runs = 2"
.endc
.end
