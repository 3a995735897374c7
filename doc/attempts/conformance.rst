Conformance attempts
====================

The specification's row 2 holds the largest deviation of OUT minus REF from a dB-dB line fit,
20 to 160 mV at 100 MHz, within 1 dB at every corner (conformance) and in each of 10 fixed-seed
mismatch samples at tt (conformance_mismatch), untrimmed. The 20 mV point is the one that falls
short: a dead zone or a soft knee at the bottom of the rectifier's transfer bends the fit. Each
attempt below is one cut of kabenv_rect; the figures come from the runs named, and a cut with
no conform run says so.

Attempt 1: quarter-scale idle replica, idle point set open loop
---------------------------------------------------------------

The servo sat on a quarter-scale replica of the cell, and was railed, so the idle point followed
the corner (Rectifier offset attempts, attempts 5 and 6). The sign-off run of commit f5e8af4 read
conformance 0.53, 0.41, 3.17 and 0.73 dB at tt, ss, ss_cold and ff, and 2.20 dB in mismatch
sample 10, with three of the ten samples over 1 dB. Not kept.

Attempt 2: longer dumps for the floor at ff
-------------------------------------------

A minimum-length dump never carried less than about 12 uA at ff and took most of a small signal
(Dead zone at ff from the dump floor, in the design notes). Dumps of L=0.2 lowered that floor to
about 3 uA and the flat bench's gain at ff rose from 1.50 to 1.91 V/V (sign-off sim). No conform
run was made of this cut alone; its dumps are in the cut of attempt 3.

Attempt 3: half-scale replica on VRB, servo from full-size copies
-----------------------------------------------------------------

The replica became half scale, built from the main cell's own devices, and takes VRB itself on both
inputs. The servo compares full-size cascoded copies of the replica's dump and steering currents,
and starts from VDD at enable (Replica's local VRB copy, Servo sense devices and Servo start at
enable, in the design notes). The servo now regulates at every corner, OUT minus REF with no
carrier is within 0.02 mV, and the sign-off run of .ci/run on a clean clone of commit f452552, with
the OTA extracted, read conformance 0.63, 0.70, 1.22 and 0.78 dB at tt, ss, ss_cold and ff, and
1.16 dB in mismatch sample 9, with samples 9 and 10 over 1 dB. This is the cut in the cells.

Cause and next step
-------------------

At ss_cold the 20 mV point loses gain to the late steering that also sets the droop there
(Rectifier droop attempts). Under mismatch, the replica trims the average idle point, but the
pair's own threshold spread still moves each main cell's idle point, so one half starts late and
the other early. The next cut trims each main cell's dump to its own steering current, with the
sense copies outside the signal path as in the replica, so that each half keeps a small overlap.
Best figures, both of attempt 3's cut: 1.21 dB at ss_cold, in the sign-off run of the working copy
of commit 197f355 with the OTA extracted, and 1.16 dB over the mismatch samples, in the sign-off
run of commit f452552.
