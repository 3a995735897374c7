* enable: settling from power-down with a 100 MHz carrier present
.include cells/kabenv.spice

* awake = 1 holds EN high and PD low from the start, for the reference runs
.param amplitude=0.02 coupling=1m ground=1g awake=0
Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn en pd out ref kabenv
Cload out 0 2p
Cref ref 0 2p

* 100 ohm differential source in two halves. It floats with the series caps shorted, except in the
* AC-coupled runs, where its midpoint is grounded and the 100 pF caps start discharged.
Vsp sp sm dc 0 sin(0 {amplitude / 2} 100e6)
Vsn sm sn dc 0 sin(0 {amplitude / 2} 100e6)
Rmid sm 0 {ground}
Rsp sp sp2 50
Rsn sn sn2 50
Ccp sp2 inp 100p
Ccn sn2 inn 100p
Rcp sp2 inp {coupling}
Rcn sn2 inn {coupling}

* PD falls and EN rises together at 0.2 us, 1 ns edges through 200 ohm
Ven enx 0 pulse({vdd * awake} {vdd} 0.2u 1n 1n 1 2)
Ren enx en 200
Vpd pdx 0 pulse({vdd * (1 - awake)} 0 0.2u 1n 1n 1 2)
Rpd pdx pd 200

.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn) v(xdut.pre) v(xdut.vcmi) v(sp) v(sn) v(en) v(pd)

* The floating-source tables hold OUT minus REF. The AC-coupled ones add INP, INN and PRE, and
* each reference table holds OUT minus REF and VCMI from the active operating point. Every table
* ends with the source, EN and PD, so the post-processing checks what each run was given.

* floating source
tran 100p 4.2u
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal source en_pin pd_pin
wrdata enable_20.txt signal source en_pin pd_pin
reset

alterparam amplitude=0.1
reset
tran 100p 4.2u
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal source en_pin pd_pin
wrdata enable_100.txt signal source en_pin pd_pin
reset

alterparam amplitude=0.16
reset
tran 100p 4.2u
let signal = v(out) - v(ref)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal source en_pin pd_pin
wrdata enable_160.txt signal source en_pin pd_pin
reset

* ground-referenced source through 100 pF a side
alterparam coupling=1t
alterparam ground=1m
alterparam amplitude=0.02
reset
tran 100p 4.2u
let signal = v(out) - v(ref)
let inp_side = v(inp)
let inn_side = v(inn)
let pre = v(xdut.pre)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal inp_side inn_side pre source en_pin pd_pin
wrdata enable_ac20.txt signal inp_side inn_side pre source en_pin pd_pin
reset

alterparam amplitude=0.1
reset
tran 100p 4.2u
let signal = v(out) - v(ref)
let inp_side = v(inp)
let inn_side = v(inn)
let pre = v(xdut.pre)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal inp_side inn_side pre source en_pin pd_pin
wrdata enable_ac100.txt signal inp_side inn_side pre source en_pin pd_pin
reset

alterparam amplitude=0.16
reset
tran 100p 4.2u
let signal = v(out) - v(ref)
let inp_side = v(inp)
let inn_side = v(inn)
let pre = v(xdut.pre)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal inp_side inn_side pre source en_pin pd_pin
wrdata enable_ac160.txt signal inp_side inn_side pre source en_pin pd_pin
reset

* references: the AC-coupled source from the active operating point, where the caps hold
* VCMI's level from the start
alterparam awake=1
alterparam amplitude=0.02
reset
tran 100p 2u
let signal = v(out) - v(ref)
let vcmi = v(xdut.vcmi)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal vcmi source en_pin pd_pin
wrdata enable_ref20.txt signal vcmi source en_pin pd_pin
reset

alterparam amplitude=0.1
reset
tran 100p 2u
let signal = v(out) - v(ref)
let vcmi = v(xdut.vcmi)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal vcmi source en_pin pd_pin
wrdata enable_ref100.txt signal vcmi source en_pin pd_pin
reset

alterparam amplitude=0.16
reset
tran 100p 2u
let signal = v(out) - v(ref)
let vcmi = v(xdut.vcmi)
let source = v(sp) - v(sn)
let en_pin = v(en)
let pd_pin = v(pd)
linearize signal vcmi source en_pin pd_pin
wrdata enable_ref160.txt signal vcmi source en_pin pd_pin
echo "enable_runs = 9"
.endc
.end
