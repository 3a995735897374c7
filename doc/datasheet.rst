kabenv datasheet
================

kabenv turns a differential RF carrier from 10 to 450 MHz into a voltage on OUT that follows the
carrier's envelope. It is meant for on-off-keyed wake-up and signal-strength readings while the
radio sleeps, with a comparator or an ADC sampling input across OUT and REF. It is specified from
1.62 to 1.98 V and from -40 to 125 C in SKY130. In this release, at 125 C the conversion gain
already falls below 1 V/V at 1.8 V, and at 1.98 V and 125 C the function is lost (see Open rows).

The envelope is read as OUT minus REF. REF is a full copy of the peak detector fed by a replica of
the rectifier's idle current, so with no carrier OUT and REF sit at the same level (near 0.13 V at
tt) and move together over supply, temperature and process. A comparator or a differential ADC
input across the two sees only the envelope, and no baseline has to be measured first. With a
carrier, OUT rises above REF by the conversion gain times the input peak, about 2.5 V/V at tt for
100 mV at 450 MHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 125 C
   * - INP, INN
     - input
     - RF input, differential, biased to VCMI through 20 kOhm a side. A floating or
       transformer-coupled source can be used, or a ground-referenced one through coupling
       capacitors of at most 100 pF a side, which the macro precharges to VCMI after enable
   * - EN
     - input
     - 1.8 V CMOS, high enables the signal chain
   * - PD
     - input
     - 1.8 V CMOS, high powers everything down and overrides EN
   * - OUT
     - output
     - REF plus the envelope. Load at most 2 pF and at least 10 MOhm to VSS. Pulled to VSS
       unless active
   * - REF
     - output
     - OUT's level with no carrier, same load rules as OUT. Pulled to VSS unless active

.. list-table::
   :header-rows: 1

   * - PD
     - EN
     - Mode
   * - 1
     - x
     - power-down, every bias off, OUT and REF at VSS
   * - 0
     - 0
     - standby, reference and replica bias voltages running, chain off, OUT and REF at VSS
   * - 0
     - 1
     - active

The usual wake-up takes PD low and EN high together. The output is within 1 dB of its final value
within 2 us of that edge at every corner, also with 100 pF coupling capacitors a side that start
discharged. This holds after EN has been low, or PD high, for at least 1 us, as in the modes
bench. A pulse of 30 to 100 ns charges both stores during the restart, and the output then takes
1.85 to 1.93 us at tt and 2.2 to 2.4 us at ss, while after 300 ns it takes 0.7 us (scratch ngspice
with 100 mV at 100 MHz, OTA extracted and the other blocks schematic, on commit aec33e8). The
supply current in each mode is in the integration figures below.

Operation
---------

The OTA converts the input into a differential current with triode-degenerated NMOS devices on
two tail sources, which reject common mode, with a MIM across the two sources, and mirrors it
through gyrator-C active-inductor loads into a 2 x 4.2 kOhm load. The gyrator and the source
capacitor lift the response near the output pole, so the OTA stays within +0.5 and -1 dB from
10 to 450 MHz at every corner. A 1 pF MIM and a 100 kOhm res_high_po per side remove the OTA's
offset with a high-pass corner between 1 and 2 MHz. The rectifier is a degenerated pair whose
quiescent current is cancelled by PMOS sources, and two half-wave cells steer the positive parts
of the two signal currents into one output mirror. A half-scale idle replica of the cell, with
both inputs on VRB, gives IREP, and a servo on the replica sets the DC sources of both. The peak
detector turns the output current into a voltage on a res_high_po, and an NMOS follower charges a
15 pF store that a constant current discharges. That current is a VGS over a res_high_po string,
so it spreads less over the corners than the reference current. A 6.5 kOhm and 3.7 pF filter
between the store and the pin smooths the ripple at low carriers. REF is a full copy of the
follower, store, sink and filter, fed by IREP. After enable a buffer drives INP and INN to a
copy of VCMI through its own output devices until its input pair is near balance, or until a
timeout.

Key parameters
--------------

Every figure below is simulated in ngspice with the OTA's extracted layout and the other blocks'
schematics, driven by a 100 ohm differential source whose open-circuit peak is the input
amplitude, with 2 pF on OUT and on REF. Min and max are taken over the four corners: tt (1.80 V,
27 C), ss (1.62 V, 125 C, resistors and capacitors high), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, -40 C, resistors and capacitors low). Typ is tt. The table is
generated from the sign-off run that its first line names, and the README's results table holds
every row of that run with its status. The rows at 1.98 V are under Open rows.

.. include:: key_parameters.rst

Integration figures
-------------------

These figures come from benches of their own at the four corners (``make figures``), with no
limit attached.

.. include:: figures.rst
   :start-line: 3

Three of them are poor, and a design should plan around them until they are improved. Supply
rejection with a carrier is only 8 to 14 dB between 0.3 and 3 MHz, around the coupling network's
corner, because supply ripple reaches the rectifier inputs as common mode through the coupling
capacitors and OUT follows it while REF does not. VDD should be filtered in that band. With a
DC-coupled source the output stays within 1 dB only over 0.1 to 0.25 V of input common mode, and
1.05 V is the one level that holds at every corner, because the OTA's gain follows the input
common mode. A floating or AC-coupled source is therefore the normal use. The envelope bandwidth
at 50 % AM is 0.55 to 1.2 MHz, since the store discharges at a fixed slew, so fast fades of a
large carrier are followed late. The design notes give the measurements behind each.

Curves
------

.. figure:: transfer.png

   OUT minus REF against input amplitude at 100 MHz, conform bench, tt, OTA extracted, from
   signoff sim of the bench at tt on commit eb5b524.

.. figure:: carrier.png

   OUT minus REF against carrier frequency at 100 mV, relative to 10 MHz, bw bench, tt, OTA
   extracted, signoff sim at tt on commit eb5b524.

.. figure:: step.png

   Response to a 160 to 16 mV step and back at 100 MHz with 10 ns envelope edges, step bench, tt,
   OTA extracted, signoff sim at tt on commit eb5b524.

.. figure:: enable.png

   Wake-up with PD falling and EN rising at 0.2 us and 100 mV at 100 MHz present, from a floating
   source and through discharged 100 pF capacitors a side, enable bench, tt, OTA extracted,
   signoff sim at tt on commit eb5b524.

Longer records, such as the transfer from 5 to 200 mV at three carriers and a long on-off-keyed
pattern, come from the real-number model and are in the model records (``make model-records``).

Reading OUT against REF
-----------------------

A comparator threshold or ADC code should be referred to REF, never to VSS. Without device
mismatch, REF tracks OUT's idle level within 2 mV at every corner (zero_level). Device mismatch
moves that zero level by several millivolts: over 20 mismatch samples at tt, OUT minus REF with no
carrier ranged from -7.3 to +17.1 mV, 7.1 mV at one sigma (sign-off sim of flat at tt with 20
samples, OTA extracted and the other blocks schematic, on commit daa5248), so a threshold needs
that margin. Both pins are high impedance behind a 6.5 kOhm filter, so a sampling input must settle
its charge against 2 pF per pin, and a DC load below 10 MOhm pulls the level down. Both pins are at
VSS in standby and power-down, so a comparator across them reads no envelope there.

The detector holds the peak, and the store is discharged by a constant current, so a falling
envelope is followed at a fixed slew (the fall row). After a carrier of 1 V, far past full scale,
OUT is back within 5 mV of REF in under 2 us.

Input coupling
--------------

The input can be floating, transformer-coupled or capacitor-coupled. With coupling capacitors, the
largest allowed is 100 pF a side, the value for which the precharge and enable rows hold. The
precharge buffer is sized for 100 pF, and larger capacitors have not been simulated. With 100 pF a
side from discharged capacitors, the inputs end the precharge 0.8 mV from VCMI at tt and up to 35
mV at ss, and the rest settles through the 20 kOhm bias resistors within the 2 us wake-up (enable
bench with the OTA extracted and the other blocks schematic, signoff sim at the four corners and at
1.98 V with 125 C on commit eb5b524: 0.98 us at tt, 1.35 us at ss, the slowest of the four corners,
and 1.71 us at tt with 1.98 V and 125 C, where the gain is lost, see Open rows).
When DC-coupled, the source's common mode must stay within the input common-mode range of the
integration figures, since the 20 kOhm bias resistors then pull against the source.

Layout
------

.. figure:: kabenv_ota_layout.png

   kabenv_ota as drawn by layout/kabenv_ota.tcl (make layout), 11202 um2, clean in DRC and
   matched in LVS in the sign-off of kabenv_ota.

The OTA, with its active-inductor loads, CMFB and load resistors, is the drawn core. The other
blocks are schematics in this release, so the macro's outline and pin placement are not fixed yet.

Real-number model
-----------------

model/kabenv.sv is a real-number SystemVerilog model with the macro's ports, for system
simulation in Icarus Verilog or any simulator that takes real ports. Its parameters are fitted
per corner by the model bench (``signoff sim signoff/kabenv.toml model --corner tt`` writes
kabenv.params in its run folder), and the model is given them with ``+params=PATH``. At 100 mV and
450 MHz it agrees with the transistor chain within the specification's 5 % at every corner, as the
model_agreement row of the key-parameter table shows. Its records (``make model-records``) use the
parameters of the typical corner. There the model follows the conform bench of the sign-off run
of commit 025efbc within 4 % from 20 to 160 mV at 100 MHz, and reads high below 20 mV (4.8
against 2.7 mV at 5 mV), where the rectifier's bottom is flatter than the fitted curve's.

Open rows
---------

These rows of the specification are not met in this release. Each is open in signoff/pending with
its best figure and reason, and the attempts made are in doc/attempts.

- At 1.98 V and 125 C the rectifier idles in class A, and the conversion gain at 100 mV and
  450 MHz is only 0.11 to 0.17 V/V over typical, slow and fast devices, with the transfer square
  law (function_hot_high, ripple_hot_high). At 1.98 V and 27 C with typical devices the 20 mV point
  already falls 1.75 dB short of the line fit (conformance_high_supply), so the idle current
  rises with the supply well before the function is lost. With typical devices at 1.8 V and
  125 C the conversion gain at 450 MHz is already below 1 V/V (0.91 V/V), and the 20 mV point
  falls 1.36 dB short of the line fit (sign-off sim of flat and conform at tt with temp 125, OTA
  extracted and the other blocks schematic, on commit daa5248).
- At ss_cold (1.62 V, -40 C) the rectifier's held drain node slews late, and the conversion gain
  at 450 MHz falls below 1 V/V (function, flat_ratio, rect_droop). flat_ratio and rect_droop fail
  at 1.62 V and -40 C with typical devices too, from the same cause: 450 MHz against 10 MHz reads
  -3.23 dB, and the rectifier alone droops 2.59 dB, while the gain there is still 1.31 V/V
  (sign-off sim at tt with vdd 1.62 and temp -40, on commit daa5248, of flat with the OTA
  extracted and of rect_ac, whose blocks are all schematic).
- The 20 mV point of the transfer falls short of the line fit by more than 1 dB at ss_cold and in
  two of the ten mismatch samples (conformance, conformance_mismatch).
- The rectifier's input-referred offset is over the specification's 5 mV at 3 sigma, because the
  servo trims the replica and not the main pair (rect_offset).
