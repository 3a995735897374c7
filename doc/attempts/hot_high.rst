Rectifier idle at 1.98 V and 125 C attempts
===========================================

The specification's main function holds from 1.62 to 1.98 V and from -40 to 125 C. The project
rows function_hot_high and ripple_hot_high run the flat bench at 1.98 V and 125 C with typical,
slow and fast devices, and conformance_high_supply runs the conform bench with typical devices at
1.98 V and 27 C. With the rectifier in the cells, signoff sim of flat and conform on commit
d524263 with these rows read a conversion gain of 0.134, 0.169 and 0.109 V/V at tt, ss and ff,
no-load ripple of 6.73 % at ff, and 1.75 dB of conformance at tt and 1.98 V.

Cause
-----

Each held drain node sits at VDD less the PMOS hold amplifier's VSG, so it moves with the supply:
0.31 V at 1.62 V and -40 C, 0.55 V at tt, 0.71 V at tt and 1.98 V, 0.74 V at 1.98 V and 125 C
(operating points of the rectifier bench's circuit, scratch ngspice runs with the kit's corner
header). A dump's gate (hold) cannot fall below its drain node, so at the top of that range each
dump finger carries at least 21 uA (tt, 1.98 V) and 44 to 63 uA (1.98 V, 125 C). The replica servo
balances the replica's steering current against its dump current, so the idle steering current
follows that floor: 41 to 57 uA a finger at 1.98 V and 125 C, against 2.4 uA at tt. Both halves
of the full-wave cell then conduct at idle, OUT idles at 0.66 to 0.76 V and a small carrier only
modulates a class-A current.

Each attempt below replaces the hold amplifiers in the main cell and the replica alike. Figures
are from signoff sim of each bench at the rows' corners with the OTA extracted, unless a scratch
run is named.

Attempt 1: low-threshold NMOS hold amplifier, long PMOS loads
-------------------------------------------------------------

The amplifier became an nfet_01v8_lvt common-source stage, W=28 L=0.15, with its drain at the
steering gate and a 60 uA PMOS load (W=24 L=2) from the selector loads' bias. The drain node then
sits at the amplifier's VGS, 0.43 to 0.61 V over the supply and temperature range, and the idle
steering current stays at 1.2 to 3.7 uA a finger (scratch operating points). flat read 3.17,
1.86, 1.06 and 2.56 V/V at tt, ss, ss_cold and ff, with ratios of +2.23, -1.32, -5.83 and
+2.03 dB, and 2.14, 2.26 and 1.63 V/V at tt, ss and ff at 1.98 V and 125 C. rect_ac read +1.11,
-0.69, -4.32 and +2.19 dB, and conform read 0.69, 0.73, 0.30 and 2.43 dB, with 1.04 dB at tt and
1.98 V. The drain-hold loops overshot by 24 % after a kick at ff (loops_rect), against 20 %. Not
kept: the loop rows and conformance at ff.

Attempt 2: a weaker amplifier
-----------------------------

The same stage at W=9.5 (63 squares) gave less loop gain. loops_rect read 10 % at ff. flat read
2.46, 1.16, 0.98 and 1.94 V/V with ratios of +0.50, -3.85, -6.22 and -0.36 dB, rect_ac -0.64,
-3.17, -4.85 and -0.02 dB, and conform 0.53, 1.03, 0.54 and 1.61 dB. Not kept: flatness and
droop at ss, and conformance at ss and ff. The fixed load pulls the steering gate up at only
60 uA, where the PMOS amplifier it replaced pulled harder the further the drain node fell.

Attempt 3: inverter hold amplifier
----------------------------------

The PMOS amplifier was kept and its fixed NMOS sink replaced by a low-threshold NMOS on the drain
node (W=19 L=0.15), so that the NMOS sets the level and the PMOS keeps its strong pull-up. The
drain node sat at 0.46 to 0.64 V, but the amplifier's current is set by nothing: 2 uA with slow
devices at 1.62 V and -40 C against 279 uA with fast devices at 1.98 V and 125 C (scratch operating
points). Not taken to the benches.

Attempt 4: attempt 1 with short loads and a capacitor on each hold node
-----------------------------------------------------------------------

The loads became W=24 L=0.5 from a diode of their own, which keeps them in saturation with the
steering gate near 1.3 V at 1.62 V, and a 15 fF MIM on each hold node made that node the slow
pole of the dump's loop. loops_rect read 10.3 % at ff. flat read 3.19, 1.88, 0.83 and 2.73 V/V
with ratios of +2.33, -1.25, -7.98 and +2.63 dB, and 2.13, 2.20 and 1.64 V/V at tt, ss and ff at
1.98 V and 125 C, with no-load ripple at most 2.40 %. rect_ac read +1.94, -0.79, -6.48 and
+3.07 dB. conform read 0.75, 0.71, 0.59 and 2.73 dB, and 1.11 dB at tt and 1.98 V. Not kept:
conformance at ff, which the cells meet at 0.78 dB. There 20 mV in gave 16.6 mV out against
30.5 mV with the cells.

Attempt 5: dumps of the amplifier's own type
--------------------------------------------

In attempt 4 a regular dump sits far below its threshold at the drain node's level, and its hold
node idles 0.05 (ss) to 0.21 V (ff) above the drain node, where the selector is off and the
dump's loop has high gain. The guess was that this loop takes a small signal before the steering
device does. Every dump (main, replica and the servo's copy) became an nfet_01v8_lvt of L=0.15,
W=5 or 8, so that its floor is a fixed share of the amplifier's current. Hold then idled 19 to
105 mV above the drain node with W=4 and 10 to 62 mV with W=8 (scratch operating points).
loops_rect read at most 5.7 % (W=5) and 1.2 % (W=8). rect_ac read -1.94 and -2.59 dB at ss,
-5.38 and -6.27 dB at ss_cold and -0.47 and -0.63 dB at ff. conform read 1.74 and 1.33 dB at ff
with W=5 and 8, and 0.64 and 0.86 dB at tt, with 20 mV in giving 21.2 and 22.8 mV out at ff. So
the guess explains only part of the loss at ff. Not kept: droop at ss and conformance at ff.

Where this leaves the rows
--------------------------

Attempts 1 and 4 meet function_hot_high and ripple_hot_high at every corner, lift the function
row at ss_cold from 0.68 to 1.06 V/V (attempt 1) and 0.83 V/V (attempt 4), and meet conformance at
ss_cold, but each fails a row that the cells meet. The cells are unchanged, and the three rows
stay open with the figures of commit d524263.

Next
----

The drain level has to stay below the dump's threshold at 1.98 V and 125 C, and the ff corner
must keep the small-signal end that the cells have there. A level from a low-threshold amplifier
meets the first and not the second. With 60 mV peak at 100 MHz from a 100 ohm source into the
coupling network at ff, the steering device swung from 1.8 to 9.0 uA in attempt 4 against 3.0 to
13.7 uA in the cells, while hold swung by 0.25 V against 0.08 V (scratch runs of the coupling
network, rectifier and peak detector). In the cells at ff hold stays at 0.66 to 0.74 V with the
drain node at 0.65 to 0.66 V, so the dump acts more nearly as a fixed sink and a small signal goes
to the steering device; in attempt 4 the dump's own loop takes part of it. A slow loop that sets
the drain level from a replica dump, held at a set share of the idle current with its gate at the
drain level, would track the dump's own threshold at every corner. The amplifier's pull-up also
needs to grow with the drain node's fall, as the PMOS stage's did, for the droop at ss.
