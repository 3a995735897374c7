Rectifier offset attempts
=========================

The specification's row 3 holds the rectifier offset, referred to its input, within 5 mV at
3 sigma, untrimmed, from a DC mismatch bench at tt (the rectos bench, 40 samples). With a mean near
zero that needs a sigma under about 1.6 mV. Each attempt below is one cut of kabenv_rect; the
figures come from the runs named.

Attempt 1: unregulated half-wave cells
--------------------------------------

A 200 uA a side pair with poly degeneration, servo-trimmed PMOS sources cancelling the quiescent
current, a common-gate steering device into a PMOS sum diode and a two-diode dump. Six mismatch
samples in a scratch run gave a sigma of 1.7 mV, but the cut had a 22 mV dead zone and lost 3.7 dB
at 450 MHz, so it could not stay.

Attempt 2: drain node held by a local loop
------------------------------------------

A PMOS gain stage on each drain node drives the steering gate, and a selector device starts the
dump only when steering current is nearly gone. The chain met its gain and flatness at tt, but the
rectos bench (sign-off sim at tt, 40 samples) gave -12.95 to +11.57 mV at 3 sigma (sigma about
4.1 mV). The selector threshold and the servo copies at unequal VDS were the suspects.

Attempt 3: larger pair and sources
----------------------------------

Per-sample attribution of the device currents at zero input showed the pair's threshold spread
as the largest term, then the DC sources, then the steering thresholds and the short mirrors. The
pair became W=44 L=0.3 and the sources W=100 L=0.35 over 1.6 kOhm. The rectos bench (sign-off
sim at tt, 40 samples) gave -6.73 to +6.15 mV at 3 sigma (sigma about 2.0 mV). The pair's input
capacitance is then 57 fF a side, and with the 50 fF allowance of the plan the pair alone was
estimated at 1.1 to 1.4 mV of sigma, so the row is close to out of reach with this front end
unless the input capacitance allowance grows.

Attempt 4: input capacitance allowance raised to 100 fF
-------------------------------------------------------

With up to 100 fF a side allowed, the pair became W=60 L=0.4 (89 fF at 450 MHz), the DC sources
W=200 L=0.35 over 2.4 kOhm, and the dumps W=3 L=0.5 so the selector stays saturated. A scratch
run over 40 seeds gave a sigma of 1.67 mV. Freezing each group's mismatch in turn showed the pair
at about 1.0 mV and the servo's dump copies at 0.7 mV: the servo settles at every point of the DC
sweep, so a ratio error between its two copies tilts the arms differently. In the chain (2 pF
coupling caps, 50 kOhm to VRB, sign-off sim at tt) the rectos bench gave -6.35 to +5.58 mV at
3 sigma, while flatness fell to -4.5 dB and conformance to 1.18 dB, so the cut was not kept.
The next step is a servo on a small replica cell outside the signal path, so that its errors only
move the common mode.

Attempt 5: servo moved to a quarter-scale idle replica (first cut)
-----------------------------------------------------------------

The servo and its sense copies left the signal path. A quarter-scale replica of the whole cell,
with both inputs at a local copy of VRB, now carries the servo, and its trim of pgate also feeds
the main DC sources, so a servo error shifts both halves alike. The replica's output also gives
IREP for the REF pin. The nominal rectos run (`signoff sim signoff/kabenv.toml rectos --corner tt
--samples 0 --out build/rect/rectos_tt`) gave an offset of 0 mV but a 32 mV dead zone, because the
replica's sense ratio (0.42 um against 2.5 um, 0.17) is not the main cell's 0.15 and the main cell no
longer trims its own idle point. The 40-sample run (`signoff sim signoff/kabenv.toml rectos --corner tt`
on a clean clone of commit 8366913) gave -6.54 to +3.74 mV, a sigma of 1.86 mV, and dead zones
from 3 to 39 mV. The replica's sense ratio has to be retuned for a small overlap before the
mismatch figure means much, because a wide dead zone bends the V's arms inside the fit window.

Attempt 6: the replica servo, checked by a kick
-----------------------------------------------

The loops_rect bench kicks pgate with the servo node frozen and then free. The servo's DC loop
gain came out between 3e-15 and 2.6e-4 at the four corners, because the servo node is railed low
(34, 15, 6 and 242 mV at tt, ss, ss_cold and ff) with the trim device off. XMnominal's 12.5 uA
already exceeds the balance point, so the cut sets its idle point open loop and the dead zone
follows the corner. Lowering the sense ratio from 0.17 to 0.15 pushes the servo further onto its
rail. With XMnominal at W=1.5 the servo regulates at every corner, but the main cell then follows
the replica's VRB error (Zero level attempts, attempt 3), so that cut was not kept and no rectos
run was made of it. Best figure: -6.54 to +3.74 mV over 40 samples, from attempt 5.

Attempt 7: half-scale replica on VRB, servo from full-size copies
-----------------------------------------------------------------

The replica became half scale from the main cell's own devices and takes VRB itself, and the servo
compares full-size cascoded copies of its dump and steering currents, so it regulates at every
corner (loops_rect overshoot at most 2.8 %). The trim now follows the replica, not the corner, but
the main pair's threshold spread is still untrimmed: the sign-off run of .ci/run on a clean clone
of commit f452552, with the OTA extracted, read -7.26 to +5.89 mV over 40 samples. Best figure so
far: -5.67 to +5.64 mV, in the sign-off run of commit f5e8af4.

