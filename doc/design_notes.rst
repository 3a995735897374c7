Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Figures come from scratch ngspice runs at the corner named, unless a bench is named.

OTA
---

Gyrator device at the edge of triode
   The NMOS follower of the active inductor sits with its source near 0.8 V, so body effect lifts
   its threshold to about 0.82 V at tt. Its VGS then matched the |VTH| of the PMOS CS device M4, and
   M4 had 8 mV of VDS - VDSAT left. We now lift the follower gate above node B with a poly divider
   (two 50 kOhm res_high_po from VDD to B, follower gate on the middle), which gives M4 about half
   of its VSD back. The triode PMOS Rw sits between the divider and the follower gate and carries
   no DC current.

Divider latch at ss_cold
   The first level shift used the triode PMOS Rw as the lower divider leg. At ss_cold a low node B
   pushed Rw into saturation, the divider stopped dividing, the follower held M4 nearly off and B
   stayed low: a second, stable operating point with the outputs at 28 mV. A linear poly leg for
   the shift removed the latch (outputs at 0.67 V in the same run).

Degeneration gate stack
   Two diode-connected nfet_01v8 W=1 L=0.5 at 10 uA sit at 1.7 V, not 1.3 V, and do not fit under
   a 1.62 V supply. The triode degeneration now takes its gate from VCMI, which the bias block
   already makes as a replica, so the OTA needs no stack of its own.

VCMI replica current
   A replica input device of W=0.64 um (the OTA input finger scaled by current) gave 339 uA per
   side instead of 250 uA, because narrow devices shift threshold. W=0.9 um gives 266 uA at tt.

CMFB tail and crossover
   A mirrored tail under the CMFB pair needs about 0.2 V, which the pair leaves it only at tt
   (-49 mV of margin at tt, -118 mV at ss_cold), so the tail is a 12.5 kOhm res_high_po. With the
   PMOS diode at L=0.5 the CA node put a pole near 270 MHz and the loop had 21 degrees of margin;
   a short-channel diode moved it out and the cmfb bench read 46 degrees at tt. With the CMFB trim
   later cut to 1:1 the sign-off run of commit 77208a6 read 81 degrees at tt and 67 at ff.

Output sinks that did not track
   Fixed sinks mirrored from the 20 uA reference could not follow the mirror output, which moves
   with the VCMI replica and the gyrator's DC mirror loss (0.76 at ss_cold). The CMFB railed and
   left the output common mode 140 mV high at tt. The bulk sinks now copy 80 % of the mirror
   output from cascoded 1/10 replicas of M6 on both halves, so the CMFB trims the rest. Without
   the cascode the replicas ran 44 % high from channel-length modulation and pulled the outputs
   to 0.21 V.

VCMO from a PMOS replica
   VCMO made as VDD minus a PMOS VSG sat at 0.58 V at ss_cold and crushed the NMOS sinks. The
   output needs equal room above and below, so VCMO is now half the supply from a matched poly
   divider, switched off in power-down.

Headroom and Q tied by one divider
   The follower gate's level shift came from a resistive divider, so the ratio that set M4's VSD
   also set the loop's AC ratio k, and the divider's 25 kOhm source resistance sat in series with
   Rw. At ss the load device left saturation for every ratio we tried, and with an isolated-well
   follower ss_cold peaked 16 to 20 dB. MIM capacitors now sit across both legs of the divider
   (100 fF top, 200 fF bottom), so the resistors (33 and 67 kOhm) set only the DC level and the
   capacitor ratio sets the AC ratio. A grounded MIM at the follower gate without the divider caps
   put a pole near 250 MHz, so that route was dropped.

Gyrator loop damped by a short load device
   At L=0.15 the CS device has a gm/gds near 6.5, so the loop's DC gain was about 3 and pinned Q
   near 1 whatever Rw was. The load and mirror copies are now L=0.25.

Rw with its gate on VSS
   A triode PMOS with its gate on VSS measured 49 kOhm at ss_cold against 12 to 16 kOhm at the
   other corners, because its source sits only about 0.3 V above the PMOS threshold there. Its
   gate now comes from a PMOS diode at 5 uA hanging from the same shift node, in a shared well
   with its body on its source, so Rw's conductance is twice the diode's gm and tracks gm4. Rw
   reads 5.8, 6.6, 7.3 and 9.2 kOhm at ff, tt, ss and ss_cold (ota_ac bench). The diode at L=0.15
   did not track the triode device (17 to 39 kOhm), and with its body on VDD its sink left
   saturation at ss_cold.

Follower width against the CS device's headroom
   A narrow follower raised its VGS, so VSG4 - VGS5 was 62 mV at ss against 280 mV at ss_cold, and
   with the divider's gain of 3 the load device left saturation at ss. The follower is 8 um in an
   isolated p-well with its body on its source, and k is 0.33.

CMFB copy ratio
   With the CMFB output copied 1:8 the common-mode loop had 38 degrees of margin at tt, and a 1 pF
   MIM on CMC made it worse (24 degrees). At 1:6 it has 51 degrees at tt but 42 at ff, and the
   output common mode sits 50 to 58 mV from VCMO at ss, ss_cold and ff, because the loop gain is
   low. Both are open.

Rw at zero VDS
   Rw carries no DC current, so the sign of its VDS was numerical noise, and the model moves the
   channel charge from one end to the other with that sign. At ss_cold a 1 % change of Rw's width
   moved the 450 MHz gain by 1 dB, and sweeps went up and down with no pattern. A sink of a few
   hundred nA from each follower gate now holds Rw's VDS at 1 to 2 mV, and every sweep is smooth.

Flatness at both ends of the corners
   With the well junctions as capacitors the ota_ac bench read -1.05, -1.78, -0.70 and -1.46 dB
   at tt, ss, ss_cold and ff. The gyrator's resonance sat near 450 MHz at ss and ss_cold but near
   800 MHz at ff, so tuning the gyrator alone could not flatten both ends. A 200 fF MIM across the
   two degenerated sources lifts the differential gain against the output pole and carries no
   common mode. With Cgate at 32 fF, Cdrain at 30 fF and Rw at W=15.6 the bench reads +0.23,
   -0.22, +0.23 and -0.72 dB, and +0.19 dB at ff with 1.62 V and 125 C (sign-off sim).

CMFB copy ratio at ff
   A 1:5 copy alone gave 50 degrees at ff and moved the output common mode 78 mV high at ss. At
   1:4 with an 8.4 kOhm tail the cmfb bench reads 62, 76, 76 and 56 degrees at tt, ss, ss_cold and
   ff. The output common mode still sits 50 to 67 mV from VCMO at ss, ss_cold and ff. That error
   follows VDD (+45 to +68 mV at 1.62 V, -48 mV at 1.98 V) because the poly tail's current tracks
   VCMO, so longer tracking sinks raised the loop gain without helping it.

Cascode at ff, 1.62 V and 125 C
   The output cascode had -27 mV of margin at that crossing. A wider XMcasc_bias (1.1 um) gives it
   52 mV, at the cost of 0.14 dB of OTA gain at ss_cold.

Power-down state that does not converge
   With the isolated-well follower, every whole-macro transient that starts in power-down or
   standby (pd, standby, enable, startup at ss and ff) stopped within a few picoseconds with
   "timestep too small". A 1 TOhm shunt on every node did not help, and clamping the floating
   nodes was not the cure either. Removing parts of the cell one at a time in a standby-only deck
   pointed at the p-well to deep n-well junctions, which were the kit's pw2dn diode at 40 um2 and
   26 um. That model scales its series resistance with area, and even alone in a small deck it
   drew about 2.2 uA at 0.8 V reverse bias. The junctions are now plain 12 fF capacitors (the
   kit's cj and cjsw at that bias) until extraction replaces them, and pd, standby, startup,
   enable and onoff all run (sign-off sim at each corner).

Common-mode tones read as signal
   With no tail under the pair, a common-mode tone at the inputs came out at about two thirds of
   an equal differential one. The pair now sits on two tail sources (XMtail_p and XMtail_n) with
   the triode degeneration between the sources, and VCMI is lifted by a tail VDSAT in the bias
   block (XMcmi_lift). The tail gate first took its bias straight from a mirror, and the tails'
   gate-drain capacitance coupled the source swing onto it, which cost about 4.5 dB of rejection at
   100 MHz. A 20 kOhm resistor and 2 x 1 pF to VSS now hold the tail gate, and the cm bench reads
   22.5 dB at ss_cold and 26.8 to 28.7 dB at the other corners.

MIM units over the generator's size
   The kit's MIM generator draws at most 30 um a side, so the tail-gate capacitor of 44.8 um was
   split into two repeated units of 22.4 um.

Bias
----

Power-down leakage
   The ENA driver PMOS at L=0.15 leaked 0.96 uA at ff and 125 C. L=0.35 brought the cell to
   about 6 nA.

Reference dip at enable
   A strong transmission gate dumped 0.2 pF of output-mirror gates onto the reference gate at
   enable and pulled the reference to 15 % of its current at ss_cold. A long NMOS pass now fills
   the output gate, limiting the dip to 74 %, at the cost of 90 ns of turn-on.

Precharge
---------

Precharge target below VCMI
   kabenv_pre's buffers aim at vcmi_local, a two-unit copy of the bias cell's VCMI replica, since
   VCMI itself is pulled down through the inputs' 20 kOhm resistors while the coupling caps are
   empty. The copy's lower devices were 2 um wide against the replica's 0.7 um, so the copy
   dropped less, and with 100 pF a side the inputs left PRE 159 mV below VCMI at tt (enable
   bench). The rest settled through the 20 kOhm resistors, about 2 us of time constant, and at tt
   the output had not settled within 1 dB by the end of the 4.2 us run. The copy's lower devices
   now match the replica's.

Precharge buffer offset
   With the copy mended the inputs still left PRE 15 to 74 mV low. The push mirrors a diode at
   VSG 1.34 V with its own VSD near 0.75 V, and the pull a diode at VGS 0.91 V with its own VDS
   near 1.05 V, so at tt the push gave 8.5 times its diode and the pull 11.4 times, and the pair
   settled 34.7 against 24.5 uA: 27 mV of offset at tt and 69 mV at ss (PRE held on, floating
   source). The pull is now 8 times its diode, which leaves -20 to +12.5 mV over the four
   corners, tt at 1.62 V and 1.98 V with 125 C (the same runs, widths of 7.5 and 8.5 um were
   tried too). At the end of PRE the inputs are 0.8 to 35 mV from VCMI (precharge_mv, signoff sim
   of enable at the four corners and at 1.98 V with 125 C on commit eb5b524), above the
   architecture's 10 mV at ss and ss_cold: the window ends PRE once each pair side carries 3/8 of
   its tail, and the copy runs 5 mV below VCMI at tt and 11 mV at ss and ss_cold.

Peak detector
-------------

Stores overcharged by a short EN or PD pulse
   With a 100 mV carrier at 100 MHz, EN low or PD high for only 30 to 100 ns left the output
   outside 1 dB for 1.85 to 1.93 us at tt and 2.2 to 2.4 us at ss after the pulse, against 0.7 us
   after 300 ns (scratch ngspice on commit aec33e8, OTA extracted). At ss the pulse pulls OUT and
   REF to VSS, but the bias, VCMI and the OTA outputs collapse and restart, and the rectifier's
   output node spikes during the restart (seen on IRECT and IREP). Both stores charge to about 0.85
   V, and REF then needs until 2.5 us after the pulse to discharge at its fixed slew to 0.13 V.
   There is no fix yet. Holding both stores at VSS until PRE ends is the first thing to try. The
   datasheet asks for at least 1 us of EN low or PD high, and the case is open in signoff/pending.

Return node of the sense resistor
   The resistor's return node carries the average rectified current, up to 160 uA. A diode there
   compressed the output, so the node is held by a flipped voltage follower whose gate comes from
   a replica stack that still cancels the follower's VGS. At L=0.15 the sense device let the node
   move 24 mV with signal (DIBL), so it is L=0.3. A bare 5 pF on that node rang near 100 MHz and
   cost 0.31 dB at 450 MHz, so it has 180 ohm in series.

REF a few millivolts low
   REF's load was one res_high_po of four times XRload's length. Its head resistance counts once
   where OUT's counts four times over in the scaled sense, so it sat 15 % under four units and left
   REF 2 mV low at tt and 10 mV at ff. Four series units of XRload's own size give the same ratio at
   every corner, and the flat bench read OUT minus REF with no carrier at 0.3 uV at tt.

Discharge from the constant-gm reference
   The sink current came from the 20 uA reference, which spreads 2.3 times from ff to ss_cold, so a
   fall that met at ss_cold left too much ripple at ff. A small loop now forces the bias diode's
   VGS across four series res_high_po units (XRset1 to XRset4), and the sinks copy VGS/R. The
   loop's gain is only about 12, and XCset makes rset its one slow node (loops_pkd, row
   loop_discharge).

Slow recovery after an overload
   After a 1 V burst, OUT minus REF came back within 5 mV of zero only after 2.1 to 3.0 us (onoff
   bench), because the discharge of about 4 uA slews the 15 pF store slowly. Ten copy sources
   behind a 13 kOhm and 3.7 pF filter recovered in 1.24 us at tt, but the step rise grew from 0.13
   to 0.24 us at tt and 0.33 us at ss. Seven copy sources (about 9 uA on OUT) behind 6.5 kOhm and
   3.7 pF keep the 10 MHz sawtooth small and slow the rise less.

REF behind the same filter at quarter scale
   With a quarter-scale REF behind the same filter and pin load as OUT, REF's store no longer set
   its time constant. After IREP overshot at enable, REF charged to 0.5 V at ss and cleared more
   slowly than OUT, and enable took 2.48 us there. REF is now a full copy of OUT, fed by IREP
   through four XRload units in series, so both pins settle alike.

Rectifier
---------

Unregulated drain node
   The first cut let each pair drain swing from 0.75 to 1.49 V between the steering device and a
   two-diode dump. That gave a delay near 200 ps, 3.7 dB of droop at 450 MHz, a 22 mV dead zone and
   no operation at ss_cold, and the chain's gain at 450 MHz fell to 0.93 V/V (flat bench, tt).
   The second cut holds the drain node with a local PMOS gain stage driving the steering gate,
   and a selector that starts the dump only when steering current is nearly gone. The chain's
   gain at 450 MHz rose to 2.9 V/V (flat bench, tt). The third cut traded some of that for offset,
   and the sign-off run of commit 77208a6 read 1.85 V/V.

Shared sum diode
   With one PMOS sum diode for both half-wave cells, the idle cell's steering device conducted
   backwards from its high drain and cancelled a third of the signal. Each cell has its own sum
   diode, and the two are added at the output mirror.

Power-down crowbar in the rectifier
   With ENA low the drain nodes fell to VSS, which turned the regulating PMOS amplifiers fully on
   against the clamps on their outputs, and the chain drew 2.6 mA at tt with PD high (4.2 mA at ff
   and 125 C). PMOS clamps now hold the drain nodes at VDD in power-down, so the amplifiers are off.
   A 1 um clamp lost the fight with the steering loop and latched at 0.29 V, so they are 2 um.

Leakage at ff and 125 C
   The short-channel PMOS output mirrors of the rectifier leaked about 3.7 uA each into the peak
   detector's clamp. A W=80 L=0.35 header now feeds every sum, sense and output mirror PMOS, so
   both sides of each mirror see the same drop. A series switch in IOUT instead cost 0.9 dB of
   flatness and a fifth of the gain at tt through its capacitance. The OTA outputs floated in
   power-down and charged the coupling caps by leakage for microseconds, which the pd bench saw
   as 6 uA after 3 us, so they are clamped to VDD. The pd bench read 3.1 uA at ff and 125 C in the
   sign-off run of commit 77208a6.

Replica cell with a dead zone
   The idle-point servo moved from the signal path to a quarter-scale replica cell, which also
   supplies IREP for REF. The replica's sense device sits at the 0.42 um minimum width, so its
   ratio to the sum diode is 0.17 against 0.15 in the main cells, and the main cells no longer
   trim their own idle point. The rectos bench (tt, no mismatch) shows a 32 mV dead zone. The
   replica's sum diode must be widened to match the 0.15 ratio and retuned for a slight overlap.

Replica servo railed
   A kick into pgate (loops_rect bench) showed that the replica servo does not regulate at any
   corner. Its node sits at 6 to 242 mV with the trim device off, because XMnominal's fixed
   12.5 uA already exceeds the balance point, so the idle point is set open loop. With XMnominal
   at W=1.5 the servo regulates, but the main cell then follows the replica's own error, since the
   replica's local VRB copy sits 3.6 to 12.8 mV below VRB. The cut keeps the open-loop idle point
   until the replica takes VRB itself (Zero level attempts).

Held drain node at ss_cold
   The drain node sits at VDD less the hold amplifier's VSG, so it moves about 0.36 V over the
   corners. At ss_cold it is low (0.31 V), the dump turns on late in each off half, the steering
   gate is driven down to 0.06 V and then starts late, and 450 MHz loses 5.15 dB in rect_ac.
   Raising the node overlaps steering and dump at ff, and a cross-coupled feed-forward dump at 1:1
   ran away to 70 uA of idle steering. The tries and their figures are in Rectifier droop attempts.

Replica's drain-hold loop at ss_cold
   The loops_rect bench kicks each drain node with a small current step and reads the hold node.
   The main cells settle with 16 % overshoot at ss_cold, but the replica reads 36 %, and its kicked
   node swings back by 80 % of its first peak. The loop has three high-impedance nodes (drain,
   gate, hold) and no compensation, and it is damped by the steering device's idle current, which
   is 0.36 uA in the replica at ss_cold against 2.4 uA in a main cell. A 2 ns pulse into vref of
   the peak detector read a 41 % swing past the starting level at ff, while the step kick read at
   the loop's amplifier output reads 12 %. The pulse reading includes charge moving into vref's
   damping capacitor, and the two methods have not been reconciled yet.

Replica's local VRB copy
   With the servo regulating, the main cells followed the replica's own error, because the
   replica's local copy of VRB sat 4 to 13 mV below VRB. The replica now takes VRB itself on both
   inputs, and it is built at half scale from the same devices as the main cell, which is two
   copies of each.

Servo compensation
   With 1 pF alone on the servo node, a kick into pgate overshot by 24 to 35 % (loops_rect). With
   4 pF the loop was damped, but at enable REF stayed off for about 0.5 us. A 1 pF MIM behind a
   series res_high_po, which puts a zero under the crossover, damps it without the delay.

Dead zone at ff from the dump floor
   The flat bench read 1.50 V/V at ff against 2.50 at tt, with ripple_light_load at 5.33 %. A sweep
   of the servo node showed that it already sat within 5 mV of the best idle point at every
   corner, so the set point was not the cause. The hold node cannot fall below the drain node,
   which sits near 0.66 V at ff, so a minimum-length dump never carried less than about 12 uA
   there, and its transconductance took most of a small signal. The dumps are now L=0.2, which
   lowers that floor to about 3 uA, and the flat bench read 1.91 V/V at ff. L=0.3 gave the same
   gain at ff but cost 9.5 dB at 450 MHz at ss_cold. The longer dump still loads the hold node, so
   the 450 MHz loss at ss_cold grew by about 1.4 dB (Rectifier droop attempts).

Servo sense devices
   The servo compared copies of the replica's currents made with 0.42 um and 1 um devices, whose
   ratio to the 5 um replica devices moved a lot with narrow-width effects and with VDS. Full-size
   copies now pull the servo node up (steering) and down (dump), and cascodes on the replica's
   steering gates hold the dump copies' drains within about 20 mV of the replica's drain node. A
   fixed dump target from pbias was tried first. A target below the dump floor at ff railed the
   servo there, and one above it put ss deep on the dump side, where the drain node rang by 33 %.

Servo start at enable
   The servo node started from VSS, so the trim was off, the DC sources were weak and the steering
   devices carried the excess at enable. IREP and IOUT overshot, and the enable bench never settled
   at ss and took 2.78 us at ss_cold. The servo node is now held at VDD in power-down, so the
   sources start strong, the dumps take the excess and the outputs rise to idle from below. The
   enable bench read 1.36 us at ss and 1.25 us at ss_cold.

Class-A idle at 1.98 V and 125 C
   The locked corners pair 1.98 V only with -40 C and 125 C only with 1.62 V, and the corner
   crossings missed 1.98 V with 125 C. There the flat bench read 0.109 to 0.169 V/V, and at tt
   and 1.98 V the conform bench read 1.75 dB (signoff sim on commit d524263). The drain node sits
   at VDD less the hold amplifier's VSG, so it rises to 0.74 V, each dump's floor rises to 44 to
   63 uA, the servo sets the idle steering current to that floor and both halves conduct at idle.
   The rows function_hot_high, ripple_hot_high and conformance_high_supply now run these cases.
   An NMOS hold amplifier on a low-threshold device holds the node at 0.43 to 0.61 V and meets
   the first two rows, but it rang in the dump's loop at ff, pulled the steering gate up too
   weakly at ss, or left a dead zone at ff that failed conformance there, depending on its cut.
   The cells keep the PMOS amplifier and the rows stay open (Rectifier idle at 1.98 V and 125 C
   attempts).

Layout
------

Extracted OTA flat at tt only
   The first drawn OTA lost 3 to 4 dB at 450 MHz at ss and ss_cold on its extraction, against the
   schematic's estimated wire loads of 2 to 10 fF a net. The loss was spread over the drain, gate,
   output and shift nets, and the drain carried 49 fF, of which 14 fF was the load MIM's bottom
   plate. The load MIM now turns its top plate to the drain, the drain MIM was dropped since the
   drain's own wiring gives that capacitance, and the output sinks moved next to the cascodes.
   The other MIMs were cut so that each node's total stays as intended, and the source capacitor
   grew from 180 to 208 fF to restore the lift.

Common-mode rejection with the drawn wire loads
   With the extracted wire loads in the schematic, cm_rejection fell to 15.4 dB at ss_cold. The
   tracking branch of the CMFB is now twice as wide (1/5 replicas), which brought it back to
   21.7 dB, and the common-mode error at ss rose from 71 to 79 mV.

Couplings across Rw
   The wiring couples the active inductor's gate and tuning nodes to the shift node by 2.5 and
   6 fF. Lumped to VSS they overstated the 450 MHz gain by up to 0.5 dB, because across Rw they
   bypass it, so the schematic's wire file kept them as couplings. The chain now simulates the
   extraction itself, which keeps every coupling.

Well junctions missing from the extraction
   Magic's C-only extraction holds no junction of the isolated p-wells under the current mirrors,
   which the schematic's wire file carried as 12 fF from each mirror node to VDD. Left out, they
   moved the OTA's flatness by about 0.2 dB (schematic with its wire loads, tt 0.39 to 0.22 dB,
   ss_cold 0.34 to 0.15 dB, ff -0.50 to -0.59 dB). ``make extraction`` now adds them to Magic's
   netlist with ``scripts/wells.tcl``, and the sign-off simulates that netlist.

CMFB margin on the extraction
   On the extracted OTA the cmfb bench read 39.96 degrees at ff (66 at best elsewhere), against
   56 on the schematic with estimated wire loads. The loop has 17 dB of DC gain, a dominant pole
   near 60 MHz at the outputs and several poles near 1 GHz at cm_diode, CMC and CMS, so at the
   300 MHz crossover each costs 15 to 20 degrees. A 1:3 copy gave 51 degrees but raised the output
   common-mode error, and a 1 pF MIM on CMC had already cost margin. A 200 fF MIM from CMI to CMC
   passes the two diode stages at high frequency and puts a zero near the crossover: 62, 84, 87
   and 54 degrees at tt, ss, ss_cold and ff drawn and extracted (sign-off sim of cmfb), with 80 fF
   giving only 44.6 degrees at ff. cm_rejection rose from 22.4 to 24.4 dB at ss_cold.

Cascode and flatness at the crossings on the extraction
   With the OTA extracted the crossings read -7.2 mV of cascode margin at ss with low passives,
   where the output common mode sits 136 mV above VCMO, and +0.62 dB of flatness at ff, 1.62 V
   and 125 C, against the row's +0.5 dB. XMcasc_bias at 1.3 um (from 1.1) splits that corner's
   headroom between copy and cascode (28.6 and 26.9 mV), at the cost of 0.1 dB of OTA gain at tt
   and 0.25 dB at ss. The source MIM at 9 um (about 165 fF, from 208 fF) lowers the lift at
   450 MHz by 0.2 to 0.4 dB everywhere, which centres the corners and crossings in the window:
   -0.66 dB at ff to +0.20 dB at ff, 1.62 V and 125 C (sign-off sim of ota_ac at the four corners
   and the crossings' configuration at the three crossings).

Headroom read from renamed devices
   The extracted OTA is flat and its devices are numbered, so ``@m.xota.xmtail_p...`` no longer
   exists. The headroom bench now places a sense copy of each device, of the same size, with its
   gate and body on the OTA's nets and its drain and source driven by sources that follow the
   OTA's nets, and reads the copy's VDS and VDSAT. On the schematic it gives the same margins as
   the direct reading did (scratch run at tt).

Benches
-------

AC-coupled enable hidden by a floating source
   The first AC-coupled enable run kept the source floating, so its coupling capacitors only rode
   up with VCMI and the run settled in 0.52 us. A real AC-coupled source is ground referenced, so
   that run now grounds the source midpoint and the capacitors must charge through the 20 kOhm
   input bias. It did not settle within 4 us until the precharge buffer (kabenv_pre) drove the
   inputs to VCMI after enable.

AC-coupled enable read against a raised final
   The AC-coupled enable runs took their final value from their own last 0.2 us, at 4.0 to
   4.2 us, while the coupling caps were still charging and the output was still 6 to 13 % above
   its settled level at tt. Settling read 1.42 us at tt in the sign-off run of commit 4315e75;
   read against the settled level, the same cells had not settled by the end of the run. Each
   AC-coupled run now has a reference run from the active operating point with the same source,
   checked settled within 0.1 dB, and settling is read against it. The bench also prints
   precharge_mv, the input common mode at the end of PRE against VCMI, which read 159 mV at tt
   before the precharge was mended.

Enable runs that trusted their stimulus
   The enable bench read settling from nine runs without looking at what drove them. A reference
   run that started from power-down instead of awake would still have passed its 0.1 dB check
   once settled, and a wrong carrier amplitude would have gone unseen. Every enable table now
   ends with the source, EN and PD. The post-processing checks the carrier within 3 % over the
   last 0.1 us of each run, EN low and PD high over the first 0.1 us of each wake-up run, EN high
   and PD low there in each reference run, and both awake at the end of every run.

CMFB fault crashed the measurement
   With the CMFB polarity swapped, the common-mode loop latches and its gain stays under unity at
   every frequency, so the phase-margin code found no crossover and stopped. A loop that never
   reaches unity gain regulates nothing, so the code now reports 0 degrees with a note, and the
   planted fault fails the cmfb_margin row instead of crashing.

Device parameters in a loop
   ngspice does not expand a loop variable inside ``@m.x.$device...[vds]``, so the headroom bench
   builds the device path in a string variable first.

Gyrator variant that oscillated
   To hold 450 MHz at ss we tried a third of M4's VSD as level shift, a 200 fF speed-up cap across
   the lower divider leg and L=0.25 mirror devices. The OTA alone with 50 fF loads was flat within
   1.3 dB at all four corners in AC, but showed 3.9 dB of peaking at 830 MHz at tt and 6.6 dB at
   ss. In the chain the quiet bench read 1.2 V peak to peak on the OTA outputs at tt and 0.3 to
   1.1 V at the other corners: the gyrator oscillated. The variant was dropped, and the OTA keeps
   its tt tuning, which still loses 24 dB at 450 MHz at ss. A replica-biased gate for Rw, so its
   resistance stops moving 5:1 over the corners, is the next thing to try.

Step stimulus that ramped past the run
   ngspice's pwl() in a B source extends its last segment, and the step deck ended on the 10 ns
   step up, so from 3.51 us the envelope grew by 90 times the high level each microsecond and the
   final level was read from an output driven far past full scale. Every pwl() envelope now ends
   with a flat segment past the run, and the step bench checks the source's envelope before the
   fall, before the rise and at the end, so the run fails if the stimulus is not what it says.

On-off keying bench aborted
   The onoff deck (2 us bits, pattern 1 1 0 1 0 0 at 20 and 160 mV, then a 1 V burst) stopped at
   0.15 us at tt with "timestep too small". The cause was the same pw2dn junction model as in the
   OTA's power-down note, and the deck runs once those junctions became capacitors. Its first
   complete run was then voided by sign-off, because a measure of the carrier over a 0 bit gives
   exactly 0, which the tool reads as a window outside the run. The deck now writes the source
   beside OUT minus REF, and the post-processing checks the source from that table. A step of
   250 ps instead of 100 ps brought the run to about 5.5 minutes a corner.

Stimulus checked in one bit only
   The onoff post-processing checked the carrier on in the first 1 bit and off in one 0 bit, and
   the modes deck never looked at its carrier, so a source keyed wrongly later in a run would
   still have passed. Both now check the source from their tables in every bit or wake-up window,
   away from the edges: twice the amplitude within 3 % peak to peak where it is on, and within
   1 uV of zero where it is off. A sign-off sim of onoff and modes at tt passed the check, with the
   same figures as before.

Precharge kick inside the buffer's start-up
   The loops_pre deck kicked INP at a fixed 0.33 us. At ss the buffer was still slewing INP from
   its start level, and the run read 22 % overshoot for a "10 mV" kick that measured 31 mV. A
   first run now finds the end of PRE, and the kick lands 130 ns before it at every corner. The
   overshoot is then 2.5 % at ss with a 9.5 mV kick (sign-off sim of loops_pre at each corner).

Sign-off run past the CI time limit
   The whole CI took 6160 s here on commit 28b8768 and went past its 7200 s limit on the
   project's CI. Every carrier run had its step fixed by its maximum step, so bw alone ran
   372,000 steps a corner. Three changes brought the time down. ngspice now solves with KLU
   (about 10 % faster, with the same figures where compared). The 100 MHz benches (conform, step, cm) take 100 ps
   steps instead of 50 ps, and power 40 ps instead of 20 ps. The bw deck runs each frequency
   only while the one below stays within 3 dB, since the figure is read at the first fall, and
   its 700 to 1200 MHz runs take about 55 steps a period. Against the CI run of 28b8768, signoff
   sim of the changed benches read conformance 0.638 dB at tt (was 0.632), 0.694 at ss (0.698)
   and 1.223 at ss_cold (1.224), step fall 0.677 us at tt (0.678), rejection 28.48 dB at tt
   (28.59), power 4.979 mW (4.978) and bandwidth 614.6 MHz at tt (616.8) and 793.0 at ff
   (793.7).

450 MHz output at ss_cold depends on the step
   The flat bench's 450 MHz case stays at 20 ps steps. At tt, 40 ps moved the output by
   0.04 %, but at ss_cold it read 67.2 mV at 40 ps, 67.7 at 30 ps, 68.2 at 20 ps and 70.3 at
   10 ps (signoff sim at 40 ps, the CI run at 20 ps and scratch ngspice at 30 and 10 ps, all on
   the cells of commit 28b8768). At ss_cold the rectifier's held drain node slews late, so the
   detected level follows how finely the carrier's edges are resolved. The function and
   flat_ratio rows fail there at every step we tried.

Model
-----

Rectifier curve under its own arms
   The first parameter fit took the rectifier as gm (sqrt(d^2 + vb^2) - vb), with gm from the arms
   of its DC sweep. The arms bend down (0.92 mA/V near 30 mV, 0.49 mA/V near 390 mV at tt), so
   the curve at the vertex lay under the crossing of lines fitted out to the carrier's level, and
   the fit stopped. The curve now carries a compression, gm e / (1 + e/vc) with e the rounded
   magnitude, and vb is chosen for the least current-weighted relative error up to 1.2 times the
   carrier's level: about 1 % at 200 and 300 mV and 4 % at 20 mV (model bench at tt).

OTA pole pair alone
   A gain, a zero and one pole pair fitted from 10 MHz to 1.5 GHz put the OTA 0.8 dB high at
   450 MHz, since the measured response is flat to 450 MHz and falls like third order past it. A
   real pole beside the pair brings the fit within 0.2 dB to 1 GHz and 0.01 dB at 450 MHz.

Transresistance at the wrong node
   The peak detector's input impedance sits near 2.2 kOhm from 10 to 400 MHz at tt, but the store
   rises only 0.85 of the gate's step, because the follower's body is on VSS. The model's pkd_r is
   therefore taken from the gate step to the store (1.65 kOhm at tt), and the follower's law works
   on store volts.

Block benches read before they settled
   Near its idle point the follower charges the store with the time constant C V / I, about 100 ns
   at tt, and the first peak detector bench was read at 0.35 to 0.4 us. It sat 4.6 % under the
   chain at tt, which is read at 1.4 to 1.5 us. The benches now run as long as the chain and are
   read over the same window.

ngspice outside sign-off
   A chain deck from the model bench, run by hand in a scratch folder, gave 260 mV where the same
   deck under sign-off gave 247 mV. Sign-off starts ngspice with the kit's compatibility mode
   (ngbehavior=hsa, which also applies the kit's scale option), and a bare run has neither. Scratch
   runs now point SPICE_USERINIT_DIR at a start-up file with the same lines.

Rectifier that loses its mean at ss_cold
   At ss_cold and 450 MHz the rectified current's mean is 33 uA over its idle value, half of what
   its DC curve gives at the same 216 mV, and its peak is 60 uA. A lag after the curve keeps the
   mean, so no lag could reach that peak and the fit stopped. The rectifier now has an input pole
   ahead of its curve as well, whose band is set by the mean (220 MHz at ss_cold, far above the
   carrier at tt) and the lag by the peak. Both come from the rectifier and peak detector bench.

Soft limit at the OTA's output
   At ss_cold the OTA's small-signal gain at 450 MHz is 2.95, but 100 mV gives 234 mV, not
   295 mV, and the output stays a sine. A tanh at the OTA's output, fitted to that peak, flattened
   the sine, and since the follower at ss_cold detects nearly the mean, the model came out 7.5 %
   over the chain. The limit is now the input pair's, ahead of the poles, which filter its
   harmonics, and it is fitted to the fundamental.

Slow follower at ss_cold
   The store level that the rectifier and peak detector bench reads at ss_cold (68 mV) is close to
   the gate's mean, so the follower's fitted slope voltage is 127 mV against 32 mV at tt. Its store
   then settles with vt C / I near 400 ns and is not settled by 1.4 us. The slope voltage is
   therefore fitted to the level that the cycle-averaged follower reaches at the window's middle
   less the output filter's delay, rather than to its settled level, which had put the model
   16.6 % under the chain.

Integration figures
-------------------

These entries are figures of doc/figures.rst that a design integrating the macro has to plan
around. The corner figures come from ``make figures`` on commit 025efbc with local changes, and
none of the three has a fix yet.

Supply rejection with a carrier
   With 100 mV at 100 MHz at the input, a 10 mV tone on VDD gives 12.5 dB of rejection at tt,
   13.6 dB at ss, 12.3 dB at ff and 7.8 dB at ss_cold, each the worst of 0.3 to 10 MHz. With no
   input the small-signal figure is 23.5, 22.2, 16.5 and 47.3 dB. The worst tones lie between 0.3
   and 3 MHz, around the coupling network's 1.41 MHz corner, and every case is back to 29 dB or
   more at 10 MHz. The OTA's output common mode moves with VCMO, which is half the supply (0.26 V/V
   of the supply at tt). Below the corner VRB holds the rectifier's inputs, and above it the
   coupling capacitors pass that common mode on. In a scratch AC run at tt the rectifier inputs'
   common mode moved 0.06 V/V of the supply at 100 kHz and 0.18 V/V at 1 MHz, and OUT moved
   0.28 V/V against REF's 0.22 V/V, since REF's replica sees no coupled input. A carrier makes OUT
   more sensitive to that common mode: in a scratch transient at tt with the 1 MHz tone, OUT moved
   4.2 mV and REF 2.1 mV. At ss_cold the rejection is already 8.6 dB at 0.3 MHz, below the corner,
   which suggests that there the conversion gain itself follows the supply, as that corner's open
   gain and flatness rows would lead us to expect. Until that path is closed, VDD should be
   filtered from about 0.3 to 3 MHz.

Input common-mode range with a DC-coupled source
   The input pins are specified for a floating or AC-coupled source. With a DC-coupled one, the
   output stays within 1 dB of the floating-source output only from 1.00 to 1.15 V at tt, 1.05 to
   1.25 V at ss, 0.85 to 1.10 V at ss_cold and 0.95 to 1.05 V at ff, so 1.05 V is the one level
   that holds at every corner. VCMI sits at 1.08, 1.16, 1.04 and 1.03 V there. The OTA's swing
   follows the input common mode: a scratch run at tt read 0.71, 0.59 and 0.51 V peak to peak
   across its outputs at 0.95, 1.1 and 1.2 V. The source also pulls VCMI through the 20 kOhm input
   resistors (1.01 to 1.14 V over that span), and at 0.95 V the pair's sources sit 93 mV above VSS,
   so the tails are in triode. We have not yet split the gain change between the pair, its tails
   and the degeneration, whose gate is VCMI.

Envelope bandwidth
   With 100 mV at 100 MHz and 50 % AM, the recovered depth falls 3 dB at 0.75 MHz at tt, 0.55 MHz
   at ss, 0.68 MHz at ss_cold and 1.21 MHz at ff. At 100 kHz it reads 46 to 49 %. The falling half
   of the envelope is slew limited, because the store discharges at the constant current that holds
   the ripple at a 10 MHz carrier. The step bench's fall of 0.68 us at tt in the sign-off run of
   commit f452552, over at most 0.29 V of 10 to 90 % swing, puts that slew at about 0.4 V/us or
   less, while a 50 % envelope on the 0.25 V output falls at up to 2 pi fm times 0.125 V, which is
   0.4 V/us at 0.5 MHz. The corners follow the fall times of that run (0.86 us at ss, 0.43 us at
   ff). A shallower modulation or a smaller carrier falls more slowly, so it is followed to a
   higher modulation frequency.