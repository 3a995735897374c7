kabenv datasheet
================

kabenv turns a differential RF carrier into a DC voltage on OUT that follows the carrier's
envelope. OUT is a baseline plus a conversion gain times the input peak. The macro is meant for
on-off-keyed wake-up and signal-strength readings while the radio sleeps, with a comparator or an
ADC sampling input on OUT.

The envelope is read as OUT minus REF. REF is a replica of OUT with no carrier, so a comparator or
a differential ADC input across the two sees only the envelope. Every figure is simulated with the
OTA's extracted layout and the other blocks' schematics. Rows still open are listed in
``signoff/pending``.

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
     - Envelope plus the idle level. Load at most 2 pF and at least 10 MOhm to VSS. Pulled to VSS
       unless active
   * - REF
     - output
     - OUT's idle level from a replica, same load rules as OUT. Pulled to VSS unless active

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

The OTA converts the input into a differential current with triode-degenerated NMOS devices on
two tail sources, which reject common mode, with a MIM across the two sources, and mirrors it
through gyrator-C active-inductor loads into a 2 x 4.2 kOhm load. The gyrator and the source capacitor lift the response near the output pole,
so the OTA stays within +0.5 and -1 dB from 10 to 450 MHz at every corner. A 1 pF MIM and a
100 kOhm res_high_po per side remove the OTA's offset with a high-pass corner between 1 and 2 MHz.
The rectifier is a degenerated pair whose quiescent current is cancelled by PMOS sources, and two
half-wave cells steer the positive parts of the two signal currents into one output mirror. A
half-scale idle replica of the cell, with both inputs on VRB, gives IREP, and a servo on the
replica sets the DC sources of both. The peak detector turns the output current
into a voltage on a res_high_po, and an NMOS follower charges a 15 pF store that a constant
current discharges. That current is a VGS over a res_high_po string, so it spreads less over the
corners than the reference current. A 6.5 kOhm and 3.7 pF filter between the store and the pin
smooths the ripple at low carriers. REF is a full copy of the follower, store, sink and filter, fed by IREP. After
enable a buffer drives INP and INN to VCMI through its own output devices until both are within
10 mV of it, or until a timeout.

Typical performance
-------------------

The figures over the corners are in the results table (kabenv results), generated from the
sign-off run that it names.

.. image:: transfer.png

.. image:: carrier.png

Both plots are OUT minus REF at tt, with the OTA extracted, from the sign-off run that their
captions name (conform and bw benches).

Limitations of this release
---------------------------

Each is an open row of the results table, with its figure there and its reason in
``signoff/pending``.

- At ss_cold (1.62 V, -40 C) the rectifier's held drain node slews late, and the conversion gain
  at 450 MHz falls below 1 V/V (function, flat_ratio, rect_droop).
- The 20 mV point of the transfer falls short of the line fit by more than 1 dB at ss_cold and in
  two of the ten mismatch samples (conformance, conformance_mismatch).
- The rectifier's input-referred offset is over the specification's 5 mV at 3 sigma, since the
  servo trims the replica and not the main pair (rect_offset).
- The real-number model is not built yet (model_agreement).
