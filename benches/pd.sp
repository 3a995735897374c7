* pd: supply current with PD high, EN high and EN low
.include cells/kabenv.spice

.param enable=1
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cout out 0 2p
Cref ref 0 2p
Vs sp sn dc 0
Rsp sp inp 50
Rsn sn inn 50

* PD rises at 0.5 us
Ven enx 0 {enable * vdd}
Ren enx en 200
Vpd pdx 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
Rpd pdx pd 200

.control
set num_threads=1
save i(vdd)
tran 2n 4u 0 5n
meas tran idd_en_high avg i(vdd) from=3u to=4u
echo "idd_en_high = $&idd_en_high"
reset

alterparam enable=0
reset
tran 2n 4u 0 5n
meas tran idd_en_low avg i(vdd) from=3u to=4u
echo "idd_en_low = $&idd_en_low"
.endc
.end
