* loops_pre: the input precharge buffer with 100 pF a side, kicked while PRE is held on

Vdd vdd 0 {vdd}
Ven enx 0 pulse(0 {vdd} 0.1u 1n 1n 1 2)
Ren enx en 200
Vpd pdx 0 pulse({vdd} 0 0.1u 1n 1n 1 2)
Rpd pdx pd 200
xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
xpre vdd 0 inp inn vcmi ib_pre rgood ena ena_b pre kabenv_pre

* bias receivers
XLota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLrect ib_rect ib_rect 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLpkd ib_pkd ib_pkd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The OTA's 20 kOhm input resistors return to a fixed 0.94 V here, so the INP side
* starts near its target and the kick lands well inside PRE at every corner.
Vbias_in bias_in 0 0.94
XRbp inp bias_in 0 sky130_fd_pr__res_high_po w=0.35 l=20
XRbn inn bias_in 0 sky130_fd_pr__res_high_po w=0.35 l=20
Cw_inp inp 0 30f
Cw_inn inn 0 30f

* INP through 100 pF from a grounded 50 ohm half source that steps down 10 mV. INN is held
* near VSS through 50 ohm, out of the window, so PRE runs to its timeout. The buffer's own
* start-up takes up to half of PRE at ss, so a first run without the kick finds the timeout
* and the kick then lands 130 ns before it.
.param kick_at=5u
Vkick kick 0 pwl(0 0 {kick_at} 0 {kick_at + 1n} -0.01 10u -0.01)
Rsp kick kick_r 50
Ccp kick_r inp 100p
Rsn inn 0 50

.control
set num_threads=1
save v(inp) v(pre)
tran 0.2n 1.2u 0 0.2n
meas tran pre_end when v(pre)=0.5 fall=1
let kick_time = pre_end - 130e-9
set kick_time = $&kick_time
let low_end = kick_time + 70e-9
let high_start = kick_time + 10e-9
let final_start = kick_time + 90e-9
let final_end = kick_time + 110e-9
set low_end = $&low_end
set high_start = $&high_start
set final_start = $&final_start
set final_end = $&final_end
set pre_end = $&pre_end
alterparam kick_at = $kick_time
reset

tran 0.2n 1.2u 0 0.2n
meas tran low min v(inp) from=$kick_time to=$low_end
meas tran high max v(inp) from=$high_start to=$final_end
meas tran final avg v(inp) from=$final_start to=$final_end
let overshoot_pre_pct = 100 * (high - final) / (final - low)
let kick_mv = 1000 * (final - low)
let pre_end_us = $pre_end * 1e6
let kick_us = $kick_time * 1e6
echo "overshoot_pre_pct = $&overshoot_pre_pct"
echo "kick_mv = $&kick_mv"
echo "pre_end_us = $&pre_end_us"
echo "kick_us = $&kick_us"
echo "loops_kicked = 1"
.endc
.end
