* psrr: supply rejection of OUT minus REF, no input and 100 mV at 100 MHz
.include cells/kabenv.spice

.csparam supply={vdd}
Vdd vdd 0 dc {vdd} ac 1 sin({vdd} 0 1e6)
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating differential source
Vs sp sn dc 0 sin(0 0 100e6)
Rsp sp inp 50
Rsn sn inn 50

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref) v(vdd)

* no input: small-signal transfer from VDD
ac dec 20 50k 20meg
let transfer = mag(v(out) - v(ref)) / mag(v(vdd))
meas ac quiet100k find transfer at=100e3
meas ac quiet300k find transfer at=300e3
meas ac quiet1m find transfer at=1e6
meas ac quiet3m find transfer at=3e6
meas ac quiet10m find transfer at=10e6
echo "quiet100k = $&quiet100k"
echo "quiet300k = $&quiet300k"
echo "quiet1m = $&quiet1m"
echo "quiet3m = $&quiet3m"
echo "quiet10m = $&quiet10m"
destroy all

* Each tone run is fitted from 1 us to its end, a whole number of tone periods. The no-input
* run at 1 MHz checks the fit against the AC result, with a 1 mV tone because the idle
* rectifier already reads 10 mV about 0.4 dB below its small-signal value.
alter @vdd[sin] = [ $&supply 0.001 1e6 ]
tran 1n 2u 0 250p
linearize
let signal = v(out) - v(ref)
wrdata psrr_quiet1m.txt signal v(vdd)
destroy all

alter @vs[sin] = [ 0 0.1 100e6 ]

alter @vdd[sin] = [ $&supply 0.01 0.3e6 ]
tran 1n 4.3333333u 0 250p
linearize
let signal = v(out) - v(ref)
wrdata psrr_carrier300k.txt signal v(vdd)
destroy all

alter @vdd[sin] = [ $&supply 0.01 1e6 ]
tran 1n 2u 0 250p
linearize
let signal = v(out) - v(ref)
wrdata psrr_carrier1m.txt signal v(vdd)
destroy all

alter @vdd[sin] = [ $&supply 0.01 3e6 ]
tran 1n 2u 0 250p
linearize
let signal = v(out) - v(ref)
wrdata psrr_carrier3m.txt signal v(vdd)
destroy all

alter @vdd[sin] = [ $&supply 0.01 10e6 ]
tran 1n 2u 0 250p
linearize
let signal = v(out) - v(ref)
wrdata psrr_carrier10m.txt signal v(vdd)
echo "psrr_runs = 5"
.endc
.end
