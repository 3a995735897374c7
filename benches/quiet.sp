* quiet: OTA outputs after a differential and common-mode kick at the inputs
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating source in two halves; the common-mode kick enters at the midpoint through 10 pF
Vsp sp sm pwl(0 0 100n 0 100.1n 25m 101n 25m 101.1n 0)
Vsn sm sn pwl(0 0 100n 0 100.1n 25m 101n 25m 101.1n 0)
Ckick sm kick 10p
Vkick kick 0 pwl(0 0 100n 0 100.1n 50m 101n 50m 101.1n 0)
Rsp sp inp 50
Rsn sn inn 50
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(xdut.otap) v(xdut.otan)
tran 20p 1.3u 0 20p
let diff = v(xdut.otap) - v(xdut.otan)
meas tran otap_pp pp v(xdut.otap) from=1.1u to=1.3u
meas tran otan_pp pp v(xdut.otan) from=1.1u to=1.3u
meas tran diff_pp pp diff from=1.1u to=1.3u
meas tran kick_pp pp diff from=100n to=300n
echo "otap_pp = $&otap_pp"
echo "otan_pp = $&otan_pp"
echo "diff_pp = $&diff_pp"
echo "kick_pp = $&kick_pp"
.endc
.end
