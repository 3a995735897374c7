* loops_rect: kicks into the rectifier's drain-hold loops and its replica servo

Vdd vdd 0 {vdd}
Xbias vdd 0 en pd ib_ota ib_rect ib_pkd ib_pre vcmi vcmo vrb ena ena_b rgood kabenv_bias
Xcoup otap otan recp recn vrb 0 kabenv_coupling
Xrect vdd 0 recp recn irect irep ib_rect ena ena_b vrb kabenv_rect
Xpkd vdd 0 irect irep out ref ib_pkd ena ena_b kabenv_pkd
Cout out 0 2p
Cref ref 0 2p

* diode loads on the bias outputs this bench leaves unused
Xload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA-like source at rest, 50 ohm a side
Vsp sp 0 0.9
Vsn sn 0 0.9
Rsp sp otap 50
Rsn sn otan 50

Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

* drain-hold kicks, each on for 10 ns and off for 10 ns
Idrain_p 0 xrect.drain_p pulse(0 0.25u 3n 10p 10p 10n 1)
Idrain_n 0 xrect.drain_n pulse(0 0.25u 23n 10p 10p 10n 1)
Irep_drain_p 0 xrect.rep_drain_p pulse(0 62.5n 43n 10p 10p 10n 1)
Irep_drain_n 0 xrect.rep_drain_n pulse(0 62.5n 63n 10p 10p 10n 1)

* servo kick into pgate, on for 10 us and off for 10 us
* Cfreeze is negligible until the second servo run raises it to 1 uF, which
* holds the servo node still and so gives the pgate step with the loop open.
Ipgate 0 xrect.pgate pulse(0 0.25u 1u 1n 1n 10u 1)
Cfreeze xrect.servo 0 1e-18

.control
set num_threads=1

* drain-hold loops
* Each loop is read at its selector output (hold), which carries the settled
* correction. The amplifier output (gate) is not used, because the fast
* steering path makes it settle to a small share of its first swing, so its
* overshoot says little about the margin.
save v(xrect.drain_p) v(xrect.hold_p) v(xrect.drain_n) v(xrect.hold_n) v(xrect.rep_drain_p) v(xrect.rep_hold_p) v(xrect.rep_drain_n) v(xrect.rep_hold_n)
alter cfreeze 1u
tran 1p 83n 0 2p
alter cfreeze 1e-18
set names = ( drain_p drain_n rep_drain_p rep_drain_n )
set nodes = ( xrect.hold_p xrect.hold_n xrect.rep_hold_p xrect.rep_hold_n )
set kicked = ( xrect.drain_p xrect.drain_n xrect.rep_drain_p xrect.rep_drain_n )
set starts = ( 3e-9 23e-9 43e-9 63e-9 )
set kicks = ( 0.25 0.25 0.0625 0.0625 )
let width = 10e-9
let k = 0
foreach name $names
  let k = k + 1
  set node = $nodes[$&k]
  let kick_ua = $kicks[$&k]
  let overshoot = 0
  let valid = 1

  * on edge, then off edge
  foreach edge 0 1
    let t0 = $starts[$&k] + $edge * width
    let t1 = t0 + width
    let tb = t0 - 0.2 * width
    let tm = t0 - 0.1 * width
    let tl = t1 - 0.2 * width
    let tf = t1 - 0.1 * width
    meas tran m_early avg v($node) from=$&tb to=$&tm
    meas tran m_base avg v($node) from=$&tm to=$&t0
    meas tran m_late avg v($node) from=$&tl to=$&tf
    meas tran m_final avg v($node) from=$&tf to=$&t1
    let step = m_final - m_base
    if $edge = 0
      let step_mv = 1000 * abs(step)
    end
    if abs(step) < 1e-5
      echo "loop $name: settled step of $&step V is below the numerical floor"
      let valid = 0
    else
      if abs(m_final - m_late) > 0.02 * abs(step)
        echo "loop $name: not settled within $&width s after the kick"
        let valid = 0
      end
      if abs(m_base - m_early) > 0.02 * abs(step)
        echo "loop $name: drifting before the kick"
        let valid = 0
      end
      let x = (v($node) - m_base) / step
      meas tran m_peak max x from=$&t0 to=$&t1
      let edge_overshoot = 100 * (m_peak - 1)
      echo "loop $name, kick edge $edge: $&edge_overshoot % overshoot"
      if edge_overshoot > overshoot
        let overshoot = edge_overshoot
      end
    end
  end

  if valid = 1
    echo "overshoot_{$name}_pct = $&overshoot"
    echo "kick_{$name}_ua = $&kick_ua"
    echo "step_{$name}_mv = $&step_mv"
  else
    echo "loop $name: no overshoot figure"
  end
end

* swing back at the kicked node after its first peak, as a share of that peak
* Every kick adds current, so the kicked node first rises. The ratio follows the
* damping of the loop's fastest pole pair, which the overshoot at a node with a
* fast side path can overstate or hide.
let k = 0
foreach name $names
  let k = k + 1
  set node = $kicked[$&k]
  let t0 = $starts[$&k]
  let t1 = t0 + width
  let tb = t0 - 0.1 * width
  let tf = t1 - 0.1 * width
  meas tran m_base avg v($node) from=$&tb to=$&t0
  meas tran m_final avg v($node) from=$&tf to=$&t1
  meas tran m_top max v($node) from=$&t0 to=$&t1
  let first_peak = m_top - m_final
  let excursion = abs(m_final - m_base)
  if m_top - m_base > excursion
    let excursion = m_top - m_base
  end
  if excursion < 1e-5
    echo "loop $name: the kicked node moves less than the numerical floor, no swing figure"
  else
    let swing = 0
    if first_peak > 0.01 * excursion
      let x = (v($node) - m_final) / first_peak
      meas tran m_crest when x=0.9 rise=1 td=$&t0
      meas tran m_trough min x from=$&m_crest to=$&t1
      let swing = -100 * m_trough
      if swing < 0
        let swing = 0
      end
    end
    echo "ring_{$name}_pct = $&swing"
  end
end

* replica servo, held open at the servo node and then closed
alter cfreeze 1u
save v(xrect.servo) v(xrect.pgate)
tran 1n 21u 0 20n
let t0 = 1e-6
let width = 10e-6
let t1 = t0 + width
let tb = t0 - 0.05 * width
let tf = t1 - 0.1 * width
meas tran m_pgate_base avg v(xrect.pgate) from=$&tb to=$&t0
meas tran m_pgate_final avg v(xrect.pgate) from=$&tf to=$&t1
let open_step = m_pgate_final - m_pgate_base
set open_step = "$&open_step"

alter cfreeze 1e-18
tran 1n 21u 0 20n
let t0 = 1e-6
let width = 10e-6
let t1 = t0 + width
let tb = t0 - 0.05 * width
let tl = t1 - 0.2 * width
let tf = t1 - 0.1 * width
meas tran m_base avg v(xrect.servo) from=$&tb to=$&t0
meas tran m_late avg v(xrect.servo) from=$&tl to=$&tf
meas tran m_final avg v(xrect.servo) from=$&tf to=$&t1
meas tran m_pgate_base avg v(xrect.pgate) from=$&tb to=$&t0
meas tran m_pgate_final avg v(xrect.pgate) from=$&tf to=$&t1
let step = m_final - m_base
let closed_step = m_pgate_final - m_pgate_base
let servo_v = m_base

let gain = $open_step / closed_step - 1
let kick_ua = 0.25
let step_mv = 1000 * abs(step)
echo "gain_servo = $&gain"
echo "servo_v = $&servo_v"
echo "kick_servo_ua = $&kick_ua"
echo "step_servo_mv = $&step_mv"
if gain < 1
  echo "loop servo: DC loop gain $&gain is below 1, so the loop does not regulate and has no overshoot figure"
else
  let valid = 1
  if abs(m_final - m_late) > 0.02 * abs(step)
    echo "loop servo: not settled within $&width s after the kick"
    let valid = 0
  end
  if abs(step) < 1e-5
    echo "loop servo: settled step of $&step V is below the numerical floor"
    let valid = 0
  else
    let x = (v(xrect.servo) - m_base) / step
    meas tran m_peak max x from=$&t0 to=$&t1
    let overshoot = 100 * (m_peak - 1)
  end
  if valid = 1
    echo "overshoot_servo_pct = $&overshoot"
  else
    echo "loop servo: no overshoot figure"
  end
end
echo "loops_kicked = 1"
.endc
.end
