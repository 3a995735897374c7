* bw: carrier bandwidth against 10 MHz, 100 mV, runs bracketing 900 MHz
.include cells/kabenv.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p
Vs sp sn dc 0 sin(0 0 10e6)
Rsp sp inp 50
Rsn sn inn 50
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref)

* 450 MHz as in flat, then about 55 steps a carrier period. A frequency runs only while the
* one below is within 3 dB of 10 MHz, because the figure is read at the first fall. The test
* uses 0.7079, just under -3 dB, so the post-processing never lacks a run it reads.
alter @vs[sin] = [ 0 0.1 10e6 ]
tran 100p 1.2u
let signal = v(out) - v(ref)
meas tran f10_mean avg signal from=1.1u to=1.2u
echo "f10_mean = $&f10_mean"
set f10 = $&f10_mean
reset

alter @vs[sin] = [ 0 0.1 450e6 ]
tran 20p 1.2u 0 20p
let signal = v(out) - v(ref)
meas tran f450_mean avg signal from=1.1u to=1.2u
echo "f450_mean = $&f450_mean"
if f450_mean / $f10 > 0.7079
  reset
  alter @vs[sin] = [ 0 0.1 700e6 ]
  tran 25p 1.2u 0 25p
  let signal = v(out) - v(ref)
  meas tran f700_mean avg signal from=1.1u to=1.2u
  echo "f700_mean = $&f700_mean"
  if f700_mean / $f10 > 0.7079
    reset
    alter @vs[sin] = [ 0 0.1 900e6 ]
    tran 20p 1.2u 0 20p
    let signal = v(out) - v(ref)
    meas tran f900_mean avg signal from=1.1u to=1.2u
    echo "f900_mean = $&f900_mean"
    if f900_mean / $f10 > 0.7079
      reset
      alter @vs[sin] = [ 0 0.1 1200e6 ]
      tran 15p 1.2u 0 15p
      let signal = v(out) - v(ref)
      meas tran f1200_mean avg signal from=1.1u to=1.2u
      echo "f1200_mean = $&f1200_mean"
    end
  end
end
.endc
.end
