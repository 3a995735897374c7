* onoff: on-off keying at 100 MHz with the carrier fully off in the 0 bits, and a 1 V burst
.include cells/kabenv.spice

.param amplitude=0.02 burst=0
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm floating source. Bits of 2 us, pattern 1 1 0 1 0 0, 10 ns envelope edges; the
* burst run keeps the carrier on for 2 us only. Both envelopes end flat past the run,
* since pwl() in a B source extends its last segment.
Bs sp sn V = {amplitude} * (1 - {burst}) * pwl(time, 0, 1, 4u, 1, 4.01u, 0, 6u, 0, 6.01u, 1, 8u, 1, 8.01u, 0, 20u, 0)
+ * sin(2 * 3.14159265358979 * 100e6 * time)
+ + {burst} * pwl(time, 0, 1, 2u, 1, 2.01u, 0, 20u, 0) * sin(2 * 3.14159265358979 * 100e6 * time)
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

tran 250p 12u
let source = v(sp) - v(sn)
let signal = v(out) - v(ref)
linearize signal source
wrdata onoff_20.txt signal source
reset

alterparam amplitude=0.16
reset
tran 250p 12u
let source = v(sp) - v(sn)
let signal = v(out) - v(ref)
linearize signal source
wrdata onoff_160.txt signal source
reset

alterparam amplitude=1
alterparam burst=1
reset
tran 250p 5u
let source = v(sp) - v(sn)
let signal = v(out) - v(ref)
linearize signal source
wrdata onoff_burst.txt signal source
.endc
.end
