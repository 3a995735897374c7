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

Figures are from the schematic, from ``signoff run signoff/kabenv.toml`` on commit 77208a6 (the
cells have not changed since). "tt" is 1.80 V and 27 C; the worst corner is the worst of tt, ss,
ss_cold and ff as defined in the locked limits. Rows marked open are in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst corner
     - Status
   * - function_tt: gain, 100 mV at 450 MHz
     - at least 1 V/V
     - 1.85 V/V
     - (tt only)
     - met
   * - function: the same at every corner
     - at least 1 V/V
     - 1.85 V/V
     - 0.11 V/V at ss
     - open
   * - flat_ratio: 450 MHz against 10 MHz
     - within 3 dB
     - -2.31 dB
     - -23.8 dB at ss
     - open
   * - flat_ripple: 10 and 450 MHz, 2 pF
     - at most 5 %
     - 3.33 %
     - 7.31 % at ff
     - open
   * - ripple_light_load: 10 MHz, no load (project row)
     - at most 5 %
     - 3.77 %
     - 8.41 % at ff
     - open
   * - conformance: 20 to 160 mV at 100 MHz
     - at most 1 dB
     - 0.81 dB
     - 0.88 dB at ff
     - met
   * - rect_offset: 3 sigma, 40 samples
     - within 5 mV
     - -6.73 to +6.15 mV
     - (tt only)
     - open
   * - step_rise
     - at most 0.5 us
     - 0.085 us
     - 0.23 us at ss
     - met
   * - step_fall
     - at most 2 us
     - 0.88 us
     - 1.46 us at ss_cold
     - met
   * - step_overshoot
     - at most 10 %
     - 0.03 %
     - 0.10 % at ss
     - met
   * - enable_settle
     - at most 2 us
     - 1.09 us
     - 1.33 us at ss_cold
     - met
   * - enable_ac_coupled: 100 pF a side (project row)
     - at most 2 us
     - over 4 us
     - over 4 us
     - open
   * - pd_current at ff and 125 C
     - at most 5 uA
     -  
     - 3.12 uA
     - met
   * - active_power
     - at most 7 mW
     - 4.40 mW
     - (tt only)
     - met
   * - hp_corner
     - 1 to 2 MHz
     - 1.41 MHz
     - 1.08 MHz at ss
     - met
   * - cmfb_margin
     - at least 45 deg
     - 81 deg
     - 67 deg at ff
     - met
   * - ota_quiet
     - at most 1 mV
     - 0.0004 mV
     - 0.0009 mV at ss_cold
     - met
   * - ota_headroom (project row)
     - at least 0 mV
     - 123 mV
     - -96 mV at ss
     - open
   * - startup
     - at most 1 us
     - 0.068 us
     - 0.13 us at ss_cold
     - met
   * - model_agreement
     - at most 5 %
     - not built
     -  
     - open
   * - conformance_30db (stretch)
     - at most 1 dB
     - 4.04 dB
     - 5.30 dB at ss_cold
     - missed
   * - bandwidth_900 (stretch)
     - at least 900 MHz
     - 459 MHz
     - 16 MHz at ss
     - missed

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
