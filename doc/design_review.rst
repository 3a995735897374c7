Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation only. This table
keeps each finding with the test or run that now covers it. "Covered" means that the named bench
ran in the sign-off run that the results table (kabenv results) names and printed its figure, and
"met" that its row held there. Open rows are in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R1
     - serious
     - A PMOS follower in the gyrator stacks two PMOS VSG above the input node. At ss_cold and
       1.62 V that node lands near 0 V.
     - NMOS follower, with a poly level shift onto its gate so the CS device keeps its VSD. No
       tail source under the input pair.
     - headroom bench (row ota_headroom) at all four corners, covered and met. flat and conform at
       ss_cold, covered. The crossings are in Corner crossings.
   * - R2
     - serious
     - Bias taps made as current times res_high_po move 2:1 over the corners.
     - VCMI and VRB are diode replicas of the input fingers over replica degeneration. VCMO is half
       the supply from a matched poly divider. The peak detector baseline comes from a replica
       stack, not a current times a resistor.
     - Every chain bench at all four corners, covered. The crossings ran once (Corner crossings).
   * - R3
     - serious
     - A symmetric netlist with silent devices never rings, and the CMFB loop closed inside the
       cell cannot be opened.
     - The OTA brings out CMS and CMI. cmfb opens the loop there with a Tian probe; quiet kicks
       the inputs with a differential and a common-mode pulse and reads each output.
     - cmfb and quiet at every corner, covered. The CMFB polarity fault is a planted case that
       fails cmfb_margin.
   * - R4
     - serious
     - A switching device held at 0.1 V overdrive gives a dead zone, and a small mirror carrying
       the quiescent current gives tens of millivolts of offset.
     - Quiescent current cancelled by degenerated PMOS sources, servo-trimmed so the steering
       devices idle at the edge of conduction, drain node held by a local loop.
     - rectos with 40 mismatch samples, printing the dead-zone width, covered (offset still
       over its limit, listed). conform at every corner, covered.
   * - R5
     - serious
     - A 100 kOhm output load gives 17 to 29 % ripple at 10 MHz, and a subthreshold follower's
       rise is tied to its fall.
     - OUT load at most 2 pF and at least 10 MOhm. Constant-current discharge of a 15 pF store.
     - flat (ripple at 10 and 450 MHz), step (rise, fall) with 2 pF at every corner, covered.
   * - R6
     - moderate
     - The offset row had no corners key.
     - corners = ["tt"] in the locked limits.
     - The row's run list in the sign-off report, covered.
   * - R7
     - moderate
     - Step and enable were only checked at the easy amplitude.
     - step runs 100 to 10 mV and 160 to 16 mV; enable runs 20, 100 and 160 mV. Each prints the
       worst.
     - step and enable, covered.
   * - R8
     - moderate
     - CI time of about 34 minutes before layout.
     - Runs start from the DC operating point with about 1 us windows; bw brackets 900 MHz with
       short runs.
     - CI wall time in the README, covered.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - C1
     - serious
     - With a 3 pF store and a constant discharge, a load of nearly 0 pF instead of 2 pF raises
       the 10 MHz ripple from 4 % to about 6.7 %.
     - The store is 15 pF, well above the allowed load range, with the discharge current scaled
       to it.
     - flat runs 10 MHz again with no load (row ripple_light_load), covered.
   * - C2
     - serious
     - An AC-coupled source with 100 pF a side must charge to VCMI through the 20 kOhm input bias
       after enable, about 2 us of time constant, which the floating bench source never shows.
     - A buffered precharge of INP and INN after enable (kabenv_pre), and a stated largest
       coupling capacitor of 100 pF.
     - enable runs 20, 100 and 160 mV through 100 pF a side from discharged capacitors (row
       enable_ac_coupled), covered and met at every corner.
   * - C3
     - serious
     - Signal figures subtract a baseline from a separate run, which a user cannot obtain, and no
       row limits its spread.
     - REF, a replica of the peak detector fed by a replica of the rectifier's idle output
       current. Every chain bench now reads OUT minus REF, and no bench runs a baseline.
     - flat prints OUT minus REF with no carrier (row zero_level) at every corner, and its gain
       and ripple under 10 mismatch samples (rows function_mismatch and ripple_mismatch).

Revision 2
----------

.. list-table::
   :header-rows: 1
   :widths: 5 10 35 25 25

   * - #
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R9
     - moderate
     - Rw with its gate on VSS has its least resistance there, highest at ss_cold, so a tuning loop can only raise it.
     - Rw's gate comes from a PMOS diode on the same shift node instead of a loop, so its conductance tracks the CS device's gm at every corner.
     - ota_ac at every corner prints flat_db and peaking_db (rows ota_flat, ota_peaking), and at the three crossings of Corner crossings. No VTW loop exists, so the loops benches have none to kick.
   * - R10
     - serious
     - A precharge started by ENA runs before the reference and VCMI exist, so 100 pF a side is not precharged.
     - kabenv_pre starts on RGOOD from the reference and ends when both buffers' pairs are near balance, with a timeout.
     - enable with 100 pF a side from discharged capacitors at 20, 100 and 160 mV (row enable_ac_coupled).
   * - R11
     - serious
     - No plain MOS switch passes VCMI at 1.62 V and -40 C.
     - The precharge buffer drives INP and INN through its own PMOS and NMOS output devices, off outside PRE.
     - enable_ac_coupled at ss_cold, met. loops_pre kicks the buffer with 100 pF a side at every corner (row pre_overshoot). The crossings do not include it.
   * - R12
     - serious
     - A constant-gm discharge spreads 2.3 times over the corners, so fall and ripple cannot both hold.
     - A loop forces the bias diode's VGS across a res_high_po string, and the sinks copy VGS/R, so the discharge no longer follows the constant-gm reference.
     - flat (ripple with and without load) and step at every corner, and the discharge loop's kick in loops_pkd (row loop_discharge).
   * - R13
     - serious
     - Rectifier offset makes alternate peaks differ, so ripple fails in most mismatch samples.
     - The ripple budget holds a term for it.
     - flat under 10 fixed-seed samples at tt (row ripple_mismatch).
   * - R14
     - moderate
     - A starved-inverter delay spreads 2.3 times, wider than the precharge window.
     - PRE ends by sensing the inputs, with a timeout.
     - enable_ac_coupled at every corner.
   * - R15
     - moderate
     - With EN high during a supply ramp a timed PRE ends before the buffer works.
     - PRE waits for RGOOD.
     - startup's supply-ramp case with EN high and 100 pF a side, discharged (figure pre_ramp_us).
   * - R16
     - serious
     - The step bench's pwl() envelope ramped past its last point to about 9 V.
     - Every pwl() envelope ends flat past the run, and step checks its source's envelope at each level.
     - step at every corner. onoff turns the carrier fully off in the 0 bits at 20 and 160 mV and after a 1 V burst, and checks the source in every bit from its tables, on at its amplitude or fully off (rows onoff_eye, overload_recovery). modes wakes the macro in every EN and PD order and checks the 100 mV carrier in each wake-up window (rows mode_settle, mode_spread, mode_out_off).
   * - R17
     - moderate
     - A common-mode input tone reads as signal at about two thirds of a differential one.
     - The OTA rejects common mode with a tail source under each side of the pair and VCMI raised by the tail's VDSAT. The rectifier keeps a cell on each side.
     - cm at every corner (stretch row cm_rejection).
   * - R18
     - moderate
     - Standby draws 0.48 mA against the 150 uA budget.
     - Only the reference and what enable needs stay on in standby.
     - standby at tt and ff (row standby_current).
   * - R19
     - serious
     - The active inductor's Q is not held by Rw, and the divider ties the follower's DC level to the loop's AC ratio.
     - MIMs across the level-shift divider set the AC ratio apart from the DC level, Rw tracks gm4 through a diode-referenced gate, and the follower sits in an isolated p-well.
     - ota_ac at every corner: peaking_db, flat_db and gain_db (rows ota_peaking and ota_flat).
   * - R20
     - serious
     - At 1.98 V and 125 C the rectifier idles in class A; gain falls to 0.11 V/V.
     - Open: the dump floor follows the supply-referenced drain node.
     - flat and conform at 1.98 V (rows function_hot_high, ripple_hot_high, conformance_high_supply).
   * - R21
     - serious
     - Precharge aimed 159 mV below VCMI; wake-up through 100 pF missed 2 us, hidden by an unsettled final.
     - Copy matches the VCMI replica; pull ratio offsets the push's.
     - enable, final from a settled reference, every corner (enable_ac_coupled).
