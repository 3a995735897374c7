* envbw: envelope bandwidth, 100 mV at 100 MHz with 50 % AM from 0.1 to 10 MHz
.include cells/kabenv.spice

.param modulation=0.1e6
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating source, carrier and modulation both starting at zero phase
Bs sp sn V = 0.1 * (1 + 0.5 * sin(2 * 3.14159265358979 * {modulation} * time))
+ * sin(2 * 3.14159265358979 * 100e6 * time)
Rsp sp inp 50
Rsn sn inn 50
Rfloat sn 0 1g

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

* Each run settles for 1 us and then holds a whole number of modulation periods, at least
* 0.5 us, up to its end. The tables are sampled every 1 ns, ten samples a carrier period.
.control
set num_threads=1
save v(out) v(ref) v(sp) v(sn)

tran 1n 11u 0 250p
linearize
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
wrdata envbw_100k.txt signal source
destroy all

alterparam modulation=0.3e6
reset
tran 1n 4.3333333u 0 250p
linearize
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
wrdata envbw_300k.txt signal source
destroy all

alterparam modulation=0.5e6
reset
tran 1n 3u 0 250p
linearize
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
wrdata envbw_500k.txt signal source
destroy all

alterparam modulation=1e6
reset
tran 1n 2u 0 250p
linearize
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
wrdata envbw_1m.txt signal source
destroy all

alterparam modulation=3e6
reset
tran 1n 2u 0 250p
linearize
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
wrdata envbw_3m.txt signal source
destroy all

alterparam modulation=10e6
reset
tran 1n 1.5u 0 250p
linearize
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
wrdata envbw_10m.txt signal source
echo "envbw_runs = 6"
.endc
.end
