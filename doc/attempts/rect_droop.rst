Rectifier droop attempts
========================

The rect_ac bench drives the coupling network, rectifier and peak detector with 250 mV peak at 10
and 450 MHz, and the project row holds the 450 MHz output within 1.3 dB of the 10 MHz one at every
corner. The cut in the cells reads -0.21, -0.79, -7.87 and +0.23 dB at tt, ss, ss_cold and ff
(sign-off run of .ci/run on a clean clone of commit f452552; rect_ac holds no OTA). The cut before
attempt 5 read -0.40, -0.50, -5.15 and -0.03 dB (sign-off sim of rect_ac at each corner). The
figures below come from scratch ngspice runs of the rect_ac deck with the kit's corner header,
unless a sign-off run is named.

Where the loss sits
-------------------

At ss_cold the input pair's current swing is the same at 10 and 450 MHz, and neither the sum
mirrors nor the pole at IIN lose signal. The loss is a large-signal slew of the held drain node.
In each off half the dump turns on late, because its gate (hold) climbs about 0.65 V on 25 uA.
Meanwhile the drain rises and the hold amplifier drives the steering gate down to 0.06 to 0.3 V,
so in the next on half the gate must climb about 1 V and steering starts late. The dump is still
on then, pulls the drain to 0.07 V and puts the pair in triode. Steering peaks at 71 uA at
450 MHz against 104 uA at 10 MHz.

Attempt 1: idle with steering and dump both on
----------------------------------------------

Two sizings (X10 and S6) keep the steering device and the dump conducting at idle. ss_cold then
reads -1.23 dB (X10) and -1.14 dB (S6), and S6 reads -0.22 and -0.93 dB at tt and ss. At ff both
idle with 32 to 68 uA of steering, and the 10 MHz output falls from 208 mV to 81 mV (X10) and
55 mV (S6), so the row would pass on a weaker rectifier. Not kept.

Attempt 2: drain node raised
----------------------------

The drain node sits at VDD less the hold amplifier's VSG, so it moves about 0.36 V between
ss_cold (0.31 V) and ff (0.65 to 0.74 V). A hold amplifier of W=32 raised it and brought ss_cold
to -1.19 dB, but at ff the node rose above the dump's threshold, steering and dump overlapped,
and gain and zero level fell there. Doubling the amplifier's current instead lowered the node to
0.22 V at ss_cold, and the droop collapsed to -25.6 dB. Not kept.

Attempt 3: cross-coupled feed-forward into the dump
---------------------------------------------------

A copy of each side's steering current drove the other side's dump, which fixed the ss_cold
transient (+0.38 dB). At 1:1 the copies form a positive-feedback loop with a gain near one, and
the idle steering ran away to 70 uA at tt (280 mV of OUT minus REF). At 1:2 it still amplified the
replica mismatch, and with a 0.3 V resistor and MIM level shift on the dump gate, added to stop
the dump floor at ff, ss_cold fell back to -4.3 to -8.1 dB. Returning the dump to the pair's
source node instead gave -4.5 dB. Not kept.

Attempt 4: replica-matched finger widths
----------------------------------------

Every replica device took the main cell's finger width, with the main cell built as four times
the replica's fingers, and the peak detector's REF sink became one of four OUT sink fingers.
rect_ac read -0.90, -1.34, -4.95 and -0.06 dB (sign-off sim at each corner). Not kept, because
ss got worse and ss_cold did not move.

Attempt 5: longer dumps for the floor at ff
-------------------------------------------

The hold node cannot fall below the drain node, so at ff a minimum-length dump never carried less
than about 12 uA and took most of a small signal (Dead zone at ff from the dump floor, in the
design notes). At L=0.3 the dumps lowered that floor, but rect_ac read -1.17 dB at ss and -9.5 dB
at ss_cold. At L=0.2 it read -0.25, -0.84, -7.53 and +0.19 dB at tt, ss, ss_cold and ff (sign-off
sim of rect_ac at each corner), and L=0.2 is kept for the gain it gives back at ff. The larger
dump gate loads the hold node, whose late slew is the cause at ss_cold, so this attempt moved
ss_cold the wrong way.

Next
----

The drain node needs a level set by a replica loop, so that it stays within 0.3 to 0.45 V at
every corner. That window suits the pair's headroom at ss_cold and the dump's threshold at ff.
The feed-forward at 1:2 with the dump-gate level shift can then be tried again. Best figure so far:
-5.15 dB at ss_cold, from the cut before attempt 5.
