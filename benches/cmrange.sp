* cmrange: input common-mode range with a DC-coupled source, 100 mV at 100 MHz
.include cells/kabenv.spice

.csparam supply={vdd}
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm source in two halves about a common-mode level. Rtie is 1 TOhm for the floating
* reference run and 1 ohm once the level is applied, where the 20 kOhm input bias resistors
* to VCMI then fight it.
Vcm cmx 0 0
Rtie cmx cm 1e12
Vsp sp cm dc 0 sin(0 0.05 100e6)
Vsn sn cm dc 0 sin(0 -0.05 100e6)
Rsp sp inp 50
Rsn sn inn 50

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref) v(xdut.vcmi) v(inp) v(inn) v(sp) v(sn)

* floating reference, and the level nearest VCMI to start the scan from
tran 100p 0.6u
let signal = v(out) - v(ref)
meas tran float_mean avg signal from=0.5u to=0.6u
meas tran vcmi avg v(xdut.vcmi) from=0.5u to=0.6u
let source = v(sp) - v(sn)
meas tran source_pp pp source from=0.5u to=0.6u
echo "float_mean = $&float_mean"
echo "source_pp = $&source_pp"
echo "vcmi = $&vcmi"
let start = 50 * floor(vcmi * 20 + 0.5)
let top = 50 * floor(supply * 20 + 1e-6)
echo "start_level = $&start"
echo "top_level = $&top"
set reference = $&float_mean
set start = $&start
set top = $&top
destroy all

* Levels in 50 mV steps, upward from the start and then downward from one below it, each
* direction stopping at the first level outside 1 dB of the reference or at a rail. Figures
* are named by the level in mV. The loop state is kept in shell variables,
* since destroy all clears the vectors, and each run prints its end time because a failed
* measure after an aborted run reads 0.
alter rtie = 1
foreach step 50 -50
  if $step > 0
    set level = $start
  else
    let next = $start - 50
    set level = $&next
  end
  set inside = 1
  while $inside > 0
    let volts = $level / 1000
    alter @vcm[dc] = $&volts
    tran 100p 0.6u
    let signal = v(out) - v(ref)
    let common = (v(inp) + v(inn)) / 2
    let finish = time[length(time) - 1]
    meas tran level_mean avg signal from=0.5u to=0.6u
    meas tran level_cm avg common from=0.5u to=0.6u
    echo "out_$level = $&level_mean"
    echo "cm_$level = $&level_cm"
    echo "end_$level = $&finish"
    let ratio = level_mean / $reference
    if ratio < 0.891251 | ratio > 1.122018
      set inside = 0
    end
    let next = $level + $step
    set level = $&next
    if $level < 0 | $level > $top
      set inside = 0
    end
    destroy all
  end
end
.endc
.end
