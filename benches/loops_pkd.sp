* loops_pkd: kicks into the peak detector's reference sink loop, its replica stack and its discharge loop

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

* kicks, each on for 1.5 us and off for 1.5 us
* The vref kick adds current, because the shunt runs close to cut-off at
* ss_cold and a kick that took current away could turn it off.
Ivref 0 xpkd.vref pulse(0 0.1u 0.4u 0.1n 0.1n 1.5u 1)
Istack 0 xpkd.stack_base pulse(0 0.1u 3.4u 0.1n 0.1n 1.5u 1)
Idischarge 0 xpkd.rset pulse(0 0.1u 6.4u 0.1n 0.1n 1.5u 1)

.control
set num_threads=1

* The sink loop is read at the shunt gate, its amplifier output, the
* stack at its middle node, the gate of its base device, and the discharge
* loop at the gate of its PMOS mirror.
save v(xpkd.vref) v(xpkd.shunt_gate) v(xpkd.stack_mid) v(xpkd.stack_base) v(xpkd.rset) v(xpkd.dis_gate)
tran 0.1n 9.4u 0 0.2n
set names = ( vref stack discharge )
set nodes = ( xpkd.shunt_gate xpkd.stack_mid xpkd.dis_gate )
set starts = ( 0.4e-6 3.4e-6 6.4e-6 )
set kicks = ( 0.1 0.1 0.1 )
set kicked = ( xpkd.vref xpkd.stack_base xpkd.rset )
let width = 1.5e-6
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

echo "loops_kicked = 1"
.endc
.end
