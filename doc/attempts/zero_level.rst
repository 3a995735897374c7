Zero level attempts
===================

REF is a quarter-scale replica of the peak detector, fed by IREP from the rectifier's idle
replica, and the project row holds OUT minus REF with no carrier within 2 mV at every corner. The
cut in the cells reads 12.1, 12.3, 2.7 and 75 mV at tt, ss, ss_cold and ff (flat bench, sign-off
sim at each corner). Each microampere of idle-current mismatch between the main rectifier and
four times its replica gives about 1.9 mV at OUT. The figures below are operating points of
scratch ngspice runs of the chain at each corner, which reproduce the flat bench's figures for the
cut in the cells.

Attempt 1: replica with the main cell's finger widths
-----------------------------------------------------

Every replica device took the main cell's finger width, and the main cell became exactly four
times the replica's fingers (D). With the peak detector unchanged the zero level read 3.9, 2.4,
0.6 and 6.0 mV. Not kept, because it cost droop at ss (-1.34 dB in rect_ac).

Attempt 2: REF sink as one of four OUT sink fingers
---------------------------------------------------

With D, the OUT sink was split into four fingers so that the REF sink is exactly one of them, and
REF's load became four 4.7 um units in series (P1). The zero level read 0.9, 9.7, 0.1 and 9.7 mV,
and a flat run at ff (sign-off sim) read 9.70 mV with a gain of 1.52 V/V and a light-load ripple
of 5.28 %, over its row. P1 alone on the cells' rectifier read 16.9 and 19.7 mV at tt and ss. With
the main steering device kept as one 4 um finger (D2 with P1) it read 9.1, 14.0, 3.2 and 9.6 mV.
Not kept.

Attempt 3: replica servo brought into range
-------------------------------------------

The replica servo is railed low at every corner in the cut (servo node at 34, 15, 6 and 242 mV
at tt, ss, ss_cold and ff), because the fixed 12.5 uA of XMnominal already exceeds its balance
point, so the idle point is set open loop. With XMnominal at W=1.5 the servo regulates at every
corner (0.56 to 0.65 V, trim 2.5 to 4 uA), but the main cell then follows the replica's error and
the zero level read 38, 72, 23 and 77 mV. Tying the replica's gate to VRB itself (a scratch run
at tt, ss, ss_cold and ff) still left the main cell's idle steering 1.2 to 1.8 times four times
the replica's. Not kept.

Cause and next step
-------------------

The replica's local copy of VRB sits 3.6, 12.8 and 6.5 mV below VRB at tt, ss and ss_cold,
because XMpbias_sink runs at a VDS of 0.21 to 0.39 V while the diode it copies sits at 0.78 V,
so the replica pair's current is 4 to 8 % low. The next cut takes the replica's gate from VRB
itself, gives the main and replica cells the same finger widths and drain voltages, and only then
lowers XMnominal so that the servo trims both. Best figure so far in the cells: 75 mV at ff.

Result
------

The cut that followed gave the replica VRB itself and built it at half scale from the main cell's
own devices, with the servo comparing full-size copies of its currents. The row is met: the
sign-off run of .ci/run on a clean clone of commit f452552, with the OTA extracted, read at most
0.015 mV of OUT minus REF with no carrier over the four corners.

