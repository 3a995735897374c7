kabenv datasheet
================

kabenv turns a differential RF carrier into a DC voltage on OUT that follows the carrier's
envelope. OUT is a baseline plus a conversion gain times the input peak. The macro is meant for
on-off-keyed wake-up and signal-strength readings while the radio sleeps, with a comparator or an
ADC sampling input on OUT.

Every figure on this page is from the schematic (no layout is extracted yet) and comes from the
sign-off run named under each table. Rows still open are listed in ``signoff/pending``.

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
     - RF input, differential, biased to VCMI through 20 kOhm a side. Drive from a floating or
       transformer-coupled source; a ground-referenced source with coupling capacitors does not
       meet the enable time yet (see below)
   * - EN
     - input
     - 1.8 V CMOS, high enables the signal chain
   * - PD
     - input
     - 1.8 V CMOS, high powers everything down and overrides EN
   * - OUT
     - output
     - Envelope referred to VSS. Load at most 2 pF and at least 10 MOhm to VSS. Pulled to VSS
       unless active

.. list-table::
   :header-rows: 1

   * - PD
     - EN
     - Mode
   * - 1
     - x
     - power-down, every bias off and OUT at VSS
   * - 0
     - 0
     - standby: reference and replica bias voltages running, chain off, OUT at VSS
   * - 0
     - 1
     - active

The usual wake-up takes PD low and EN high together.

Operation
---------

The OTA converts the input into a differential current with triode-degenerated NMOS devices and
mirrors it through gyrator-C active-inductor loads into a 2 x 5.2 kOhm load. The gyrator lifts the
response near the output pole, so the OTA stays flat to 450 MHz at tt. A 1 pF MIM and a 100 kOhm
res_high_po per side remove the OTA's offset with a 1.41 MHz high-pass corner. The rectifier is a
degenerated pair whose quiescent current is cancelled by servo-trimmed PMOS sources, and two
half-wave cells steer the positive parts of the two signal currents into one output mirror. The
peak detector turns that current into a voltage on a res_high_po, and an NMOS follower charges a
15 pF store that a constant current discharges.

Typical performance
-------------------

RESULTS_TABLE

.. image:: transfer.png

.. image:: carrier.png

Limitations of this release
---------------------------

- The 450 MHz response holds only at tt. At ss (1.62 V, 125 C) and ss_cold (1.62 V, -40 C) the
  OTA's active-inductor lift moves and the conversion gain at 450 MHz falls below 1 V/V.
- The rectifier's input-referred offset is about 2.0 mV sigma, so the spread of the baseline at
  small inputs is larger than the specification's 5 mV at 3 sigma.
- With a ground-referenced source and 100 pF coupling capacitors, the inputs take several
  microseconds to re-bias after power-down.
- There is no baseline reference pin yet, so a user must calibrate the baseline.
