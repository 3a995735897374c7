* ota_ac: OTA differential response from 1 MHz to 3 GHz with its bias and next-stage load
* The OTA is its extracted netlist, whose devices are renumbered, so the margins of its
* devices are read by the headroom bench instead.

Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xota vdd 0 inp inn otap otan cms cms ib_ota vcmi vcmo ena ena_b kabenv_ota
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Cload out 0 2p
Cref ref 0 2p

* wires as in the top level
Cw_inp inp 0 15f
Cw_inn inn 0 15f
Cw_otap otap 0 8f
Cw_otan otan 0 8f
Cw_recp recp 0 4f
Cw_recn recn 0 4f
Cw_irect irect 0 6f
Cw_irep irep 0 6f

* 100 ohm source in two halves, 1 V open-circuit differential
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Csp sp sp_ac 1
Csn sn sn_ac 1
Rsp sp_ac inp 50
Rsn sn_ac inn 50
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
op

let cm_error = 1000 * ((v(otap) + v(otan)) / 2 - v(vcmo))
echo "cm_error_mv = $&cm_error"

save otap otan
ac dec 50 1meg 3g
let gain = db(v(otap) - v(otan))
meas ac gain10 find gain at=10meg
meas ac gain450 find gain at=450meg
meas ac gain_max max gain from=1meg to=3g
let flat = gain450 - gain10
let peaking = gain_max - gain10
if peaking < 0
  let peaking = 0
end
echo "gain_db = $&gain10"
echo "flat_db = $&flat"
echo "peaking_db = $&peaking"

* first point above 10 MHz that is 3 dB under the 10 MHz gain, interpolated
let f = real(frequency)
let limit = gain10 - 3
let n = length(gain)
let i = 1
let f3 = 0
while i < n
  if f[i] > 10e6
    if gain[i] < limit
      let f3 = f[i - 1] + (f[i] - f[i - 1]) * (gain[i - 1] - limit) / (gain[i - 1] - gain[i])
      break
    end
  end
  let i = i + 1
end
if f3 > 0
  let f3_mhz = f3 / 1e6
  echo "f3db_mhz = $&f3_mhz"
end
.endc
.end
