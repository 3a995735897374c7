* standby: supply current with PD low and EN low
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cout out 0 2p
Cref ref 0 2p

* floating 100 ohm source, no carrier
Vs sp sn dc 0
Rsp sp inp 50
Rsn sn inn 50

Ven enx 0 pulse(0 0 0.5u 1n 1n 1 2)
Ren enx en 200
Vpd pdx 0 pulse(0 0 0.5u 1n 1n 1 2)
Rpd pdx pd 200

.control
set num_threads=1
save i(vdd)
tran 2n 4u 0 5n
meas tran idd_standby avg i(vdd) from=3u to=4u
echo "idd_standby = $&idd_standby"
.endc
.end
