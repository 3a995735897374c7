* modes: every order of EN and PD with a 100 mV carrier at 100 MHz present
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* floating 100 ohm source, carrier on throughout
Vs sp sn dc 0 sin(0 0.1 100e6)
Rsp sp inp 50
Rsn sn inn 50
Rfloat sn 0 1g

* PD falls at 0.2 us into standby, EN rises at 1.2, falls at 4.2 and rises again at 5.2. PD
* rises at 8.2 with EN high and falls at 9.2, so the last wake-up has EN ahead of PD.
Ven enx 0 pwl(0 0 1.2u 0 1.201u {vdd} 4.2u {vdd} 4.201u 0 5.2u 0 5.201u {vdd} 20u {vdd})
Ren enx en 200
Vpd pdx 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 8.2u 0 8.201u {vdd} 9.2u {vdd} 9.201u 0 20u 0)
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref) v(sp) v(sn) i(vdd)
tran 250p 12.2u

meas tran idd_standby1 avg i(vdd) from=0.9u to=1.2u
meas tran idd_standby2 avg i(vdd) from=4.9u to=5.2u
meas tran idd_pd avg i(vdd) from=8.9u to=9.2u
meas tran level_standby1 avg v(out) from=1.1u to=1.2u
meas tran level_standby2 avg v(out) from=5.1u to=5.2u
meas tran level_pd avg v(out) from=9.1u to=9.2u
echo "out_standby1 = $&level_standby1"
echo "out_standby2 = $&level_standby2"
echo "out_pd = $&level_pd"
let standby_ua = 1e6 * max(abs(idd_standby1), abs(idd_standby2))
let pd_ua = 1e6 * abs(idd_pd)
echo "standby_ua = $&standby_ua"
echo "pd_ua = $&pd_ua"

let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
linearize signal source
wrdata modes.txt signal source
.endc
.end
