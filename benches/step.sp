* step: 20 dB on-off steps of a 100 MHz carrier, 100 to 10 mV and 160 to 16 mV
.include cells/kabenv.spice

.param ahigh=0.1
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating differential source, 10 ns envelope edges
* pwl() in a B source extends its last segment, so the envelope ends on a flat stretch past the run.
Bs sp sn V = {ahigh} * pwl(time, 0, 1, 1u, 1, 1.01u, 0.1, 3.5u, 0.1, 3.51u, 1, 10u, 1) * sin(2 * 3.14159265358979 * 100e6 * time)
Rsp sp inp 50
Rsn sn inn 50
Rfloat sn 0 1g

* enabled from the operating point
Ven enx 0 {vdd}
Ren enx en 200
Vpd pdx 0 0
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref) v(sp) v(sn)

* 100 ps steps as in conform

tran 100p 4.5u
let source = v(sp) - v(sn)
meas tran src100_high pp source from=0.9u to=1.0u
meas tran src100_low pp source from=3.4u to=3.5u
meas tran src100_final pp source from=4.4u to=4.5u
echo "src100_high = $&src100_high"
echo "src100_low = $&src100_low"
echo "src100_final = $&src100_final"
let signal = v(out) - v(ref)
linearize signal
wrdata step_100.txt signal
reset

alterparam ahigh=0.16
reset
tran 100p 4.5u
let source = v(sp) - v(sn)
meas tran src160_high pp source from=0.9u to=1.0u
meas tran src160_low pp source from=3.4u to=3.5u
meas tran src160_final pp source from=4.4u to=4.5u
echo "src160_high = $&src160_high"
echo "src160_low = $&src160_low"
echo "src160_final = $&src160_final"
let signal = v(out) - v(ref)
linearize signal
wrdata step_160.txt signal
.endc
.end
