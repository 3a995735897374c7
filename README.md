# kabenv

kabenv is a wideband RF envelope detector hard macro in SKY130 for a wireless microcontroller. It
tracks the envelope of differential carriers up to 450 MHz from 1.62 to 1.98 V and from -40 to
125 C, for on-off-keyed wake-up and signal-strength readings while the radio sleeps. The chain is
open loop, after the reference paper (A Novel Wide-Band Envelope Detector, sections II and III):
a degenerated OTA with gyrator-C active-inductor loads, a MIM and res_high_po high-pass, a
current-mode full-wave rectifier and a peak detector, all biased by a beta-multiplier reference
that also decodes the EN and PD pins.

```
            +------------------------- kabenv_bias -------------------------+
            |  beta multiplier, start-up, EN/PD decode, bias currents,       |
            |  replica bias voltages VCMI, VCMO, VRB, reference good RGOOD   |
            +---+---------------+-----------------+----------------+--------+
                |               |                 |                |
 INP --+    +---v----+     +----v-----+     +-----v----+     +-----v----+
       +--->| ota    |====>| coupling |====>| rect     |---->| pkd      |---> OUT
 INN --+    | gm, AL |     | C-R HPF  |     | 2 x half |     | follower |
 (100 ohm)  | CMFB   |     | 1.41 MHz |     | wave     |     | C, disch |---> REF
   |        +--------+     +----------+     | replica  |---->| replica  |
   +--- pre: precharge of INP, INN to VCMI  +----------+     +----------+
```

Every block is a hand-written SPICE subcircuit in `cells/`, and `cells/kabenv.spice` wires them
with estimated wire loads. Nothing is drawn yet, so every figure below is from the schematic.

| Cell | Ports | What it does |
|---|---|---|
| kabenv_bias | VDD VSS EN PD IB_OTA IB_RECT IB_PKD IB_PRE VCMI VCMO VRB ENA ENA_B RGOOD | 20 uA constant-gm reference with start-up, EN/PD decode, 20 uA to each block, replica voltages VCMI and VRB, VCMO at half the supply, reference-good flag |
| kabenv_pre | VDD VSS INP INN VCMI IBIAS RGOOD ENA ENA_B PRE | precharge of INP and INN to VCMI after enable, through its own output devices, from RGOOD until both inputs are near VCMI or a timeout |
| kabenv_ota | VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B | degenerated pair, gyrator-C active-inductor loads with an isolated-well follower and a diode-referenced Rw, cascode mirrors into 2 x 4.2 kOhm, CMFB with tracking sinks; CMS and CMI are joined at the top level |
| kabenv_coupling | INP INN OUTP OUTN VRB VSS | 1 pF MIM and 100 kOhm res_high_po a side, 1.41 MHz; VSS is the resistor body |
| kabenv_rect | VDD VSS INP INN IOUT IREP IBIAS ENA ENA_B | degenerated pair with DC sources trimmed by a servo on a quarter-scale replica cell, two regulated half-wave cells, output mirror sourcing IOUT; the replica's idle output is IREP |
| kabenv_pkd | VDD VSS IIN IREP OUT REF IBIAS ENA ENA_B | 1.9 kOhm load on a replica-held node, NMOS follower onto 15 pF, constant discharge, and a quarter-scale copy fed by IREP that gives REF; OUT and REF pulled to VSS when off |

## Results

Figures are from the schematic. flat and conform come from `signoff run signoff/kabenv.toml` on a
clean clone of commit 8366913, stopped once those two benches had run at every corner and sample;
the other figures come from `signoff sim` of the remaining benches on the same clone, and where a
bench had not finished, from the block benches' own runs named in doc/design_notes.rst. "tt" is
1.80 V and 27 C. Rows marked open are in `signoff/pending`, with their reasons.

| Row | Limit | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| function: gain, 100 mV at 450 MHz | at least 1 V/V | 2.14 | 2.07 | 0.89 | 1.93 | open at ss_cold |
| function_mismatch: 10 samples at tt | at least 1 V/V | 1.83 to 2.39 | | | | met |
| flat_ratio: 450 against 10 MHz | within 3 dB | -1.36 | -1.36 | -7.54 | -1.12 | open at ss_cold |
| flat_ripple: 10 and 450 MHz, 2 pF | at most 5 % | 3.31 | 2.75 | 2.41 | 4.32 | met |
| ripple_light_load: no load (project) | at most 5 % | 3.76 | 3.18 | 2.71 | 4.97 | met |
| ripple_mismatch: 10 samples (project) | at most 5 % | 3.1 to 5.83 | | | | open |
| zero_level: OUT - REF, no carrier (project) | at most 2 mV | 12.1 | 12.3 | 2.66 | 75.3 | open |
| conformance: 20 to 160 mV | at most 1 dB | 0.61 | 0.52 | 2.92 | 0.68 | open at ss_cold |
| conformance_mismatch: 10 samples | at most 1 dB | 0.02 to 1.35 | | | | open |
| rect_offset: 40 samples at tt | within 5 mV | -6.54 to +3.74 | | | | open |
| active_power | at most 7 mW | 4.46 | | | | met |
| hp_corner | 1 to 2 MHz | 1.41 | 1.08 | 1.18 | 1.85 | met |
| cmfb_margin | at least 45 deg | 51.3 | 67.1 | 70.6 | 42.2 | open at ff |
| ota_quiet | at most 1 mV | 0.0005 | 0.0009 | 0.0010 | 0.0002 | met |
| ota_peaking (project) | at most 2 dB | 0.23 | 0.26 | 0.20 | 0.29 | met |
| ota_flat (project) | -1 to +0.5 dB | -0.89 | -0.84 | -0.46 | -1.33 | open at ff |
| ota_headroom (project) | at least 0 mV | 215 | 89 | 46 | 288 | met |
| rect_droop (project) | at least -1.3 dB | -0.40 | -0.50 | -5.15 | not run | open at ss_cold |
| enable_settle, enable_ac_coupled, pd_current, standby_current | | no figure | | | | open: transients from power-down do not converge |
| startup | at most 1 us | 0.068 | no figure | | no figure | open at ss and ff |
| onoff_eye, overload_recovery (project) | | not in the configuration | | | | open |
| model_agreement | at most 5 % | not built | | | | open |

The ota rows come from the ota_ac bench and rect_droop from rect_ac, each run with `signoff sim`
at one corner at a time while the blocks were designed.

## Running it

Two commands set up and run everything on a fresh machine, from the repository root:

```
make        # the whole chain at the typical corner: flat, conform and power benches
make test   # the project's own tests (what .ci/run calls)
```

`make signoff` runs the full sign-off, and `.ci/run` is what CI runs (it installs the Debian
packages it needs first). The project needs the `signoff` command, which is installed on the
project's machines with ngspice and the sky130A PDK under `$PDK_ROOT`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list in `signoff/pending`, which CI prints. CI's wall time is recorded below.

With 10 mismatch samples of the flat and conform benches, those two benches alone took 33 minutes of
`.ci/run` on a clean clone of commit 8366913 on an 8-core machine. The whole run was not timed.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | one ngspice deck a bench, `measure.tcl` and `post.tcl` for the figures |
| signoff/ | `kabenv.toml`, the locked limits copy, `pending` |
| tests/ | tests of the measurement code, `cases/`, `faults/` |
| doc/ | datasheet with its plots, design review, design notes, attempts |
| scripts/ | the datasheet plot generator (`tclsh scripts/plots.tcl`, needs gnuplot) |
