* Tian probe case: two-pole loop, T(0) = 100, poles at 1.59 MHz and 1.59 GHz, phase margin 84.9 deg
.param vac=1 iac=0
* inverting transconductor: input node a, output node o: i = gm * v(a) pulled out of o (inverting)
G1 o 0 a 0 1m
R1 o 0 100k
C1 o 0 1p
* second pole
G2 o2 0 o 0 -1m
R2 o2 0 1k
C2 o2 0 {cp2}
.param cp2=0.1p
* probe: o2 side is x, amp input a side is y
Vprobe x a dc 0 ac {vac}
Iprobe 0 x dc 0 ac {iac}
Rtie o2 x 1m
.control
set num_threads=1
ac dec 50 1k 100g
wrdata cmfb_voltage.txt i(vprobe) v(x)
alterparam vac=0
alterparam iac=1
reset
ac dec 50 1k 100g
wrdata cmfb_current.txt i(vprobe) v(x)
.endc
.end
