* enable: settling from power-down with a 100 MHz carrier present
.include cells/kabenv.spice

.param amplitude=0 coupling=1m ground=1g
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out kabenv
Cload out 0 2p

* 100 ohm differential source in two halves; floating, with the series caps shorted, except in
* the AC-coupled run, where its midpoint is grounded and the caps are charged through the input bias
Vsp sp sm dc 0 sin(0 {amplitude / 2} 100e6)
Vsn sm sn dc 0 sin(0 {amplitude / 2} 100e6)
Rmid sm 0 {ground}
Rsp sp sp2 50
Rsn sn sn2 50
Ccp sp2 inp 100p
Ccn sn2 inn 100p
Rcp sp2 inp {coupling}
Rcn sn2 inn {coupling}

* PD falls and EN rises together at 0.2 us, 1 ns edges through 200 ohm
Ven enx 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
Ren enx en 200
Vpd pdx 0 pulse({vdd} 0 0.2u 1n 1n 1 2)
Rpd pdx pd 200

.control
set num_threads=1
save v(out)

* baseline: enabled and settled, no carrier
tran 100p 4.2u
meas tran base_mean avg v(out) from=4.0u to=4.2u
echo "base_mean = $&base_mean"
reset

alterparam amplitude=0.02
reset
tran 100p 4.2u
linearize v(out)
wrdata enable_20.txt v(out)
reset

alterparam amplitude=0.1
reset
tran 100p 4.2u
linearize v(out)
wrdata enable_100.txt v(out)
reset

alterparam amplitude=0.16
reset
tran 100p 4.2u
linearize v(out)
wrdata enable_160.txt v(out)
reset

* AC-coupled source: 100 pF a side, discharged while PD is high
alterparam amplitude=0.1
alterparam coupling=1t
alterparam ground=1m
reset
tran 100p 4.2u
linearize v(out)
wrdata enable_ac.txt v(out)
echo "enable_runs = 5"
.endc
.end
