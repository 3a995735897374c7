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
            |  replica bias voltages VCMI, VCMO, VRB                         |
            +---+---------------+-----------------+----------------+--------+
                |               |                 |                |
 INP --+    +---v----+     +----v-----+     +-----v----+     +-----v----+
       +--->| ota    |====>| coupling |====>| rect     |---->| pkd      |---> OUT
 INN --+    | gm, AL |     | C-R HPF  |     | 2 x half |     | follower |
 (100 ohm)  | CMFB   |     | 1.41 MHz |     | wave     |     | C, disch |
            +--------+     +----------+     +----------+     +----------+
```

Every block is a hand-written SPICE subcircuit in `cells/`, and `cells/kabenv.spice` wires them
with estimated wire loads. Nothing is drawn yet, so every figure below is from the schematic.

| Cell | Ports | What it does |
|---|---|---|
| kabenv_bias | VDD VSS EN PD IB_OTA IB_RECT IB_PKD VCMI VCMO VRB ENA ENA_B | 20 uA constant-gm reference with start-up, EN/PD decode, 20 uA to each block, replica voltages VCMI and VRB, VCMO at half the supply |
| kabenv_ota | VDD VSS INP INN OUTP OUTN CMS CMI IBIAS VCMI VCMO ENA ENA_B | degenerated pair, gyrator-C active-inductor loads, cascode mirrors into 2 x 5.2 kOhm, CMFB with tracking sinks; CMS and CMI are joined at the top level |
| kabenv_coupling | INP INN OUTP OUTN VRB VSS | 1 pF MIM and 100 kOhm res_high_po a side, 1.41 MHz; VSS is the resistor body |
| kabenv_rect | VDD VSS INP INN IOUT IBIAS ENA ENA_B | degenerated pair with servo-trimmed DC sources, two regulated half-wave cells, output mirror sourcing IOUT |
| kabenv_pkd | VDD VSS IIN OUT IBIAS ENA ENA_B | 1.9 kOhm load on a replica-held node, NMOS follower onto 15 pF, 4.5 uA discharge, OUT pulled to VSS when off |

## Results

Figures are from the schematic, from `signoff run signoff/kabenv.toml` on commit 77208a6 (the
cells have not changed since). "tt" is 1.80 V and 27 C; the worst corner is the worst of tt, ss,
ss_cold and ff as defined in the locked limits. Rows marked open are in `signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt: gain, 100 mV at 450 MHz | at least 1 V/V | 1.85 V/V | (tt only) | met |
| function: the same at every corner | at least 1 V/V | 1.85 V/V | 0.11 V/V at ss | open |
| flat_ratio: 450 MHz against 10 MHz | within 3 dB | -2.31 dB | -23.8 dB at ss | open |
| flat_ripple: 10 and 450 MHz, 2 pF | at most 5 % | 3.33 % | 7.31 % at ff | open |
| ripple_light_load: 10 MHz, no load (project row) | at most 5 % | 3.77 % | 8.41 % at ff | open |
| conformance: 20 to 160 mV at 100 MHz | at most 1 dB | 0.81 dB | 0.88 dB at ff | met |
| rect_offset: 3 sigma, 40 samples | within 5 mV | -6.73 to +6.15 mV | (tt only) | open |
| step_rise | at most 0.5 us | 0.085 us | 0.23 us at ss | met |
| step_fall | at most 2 us | 0.88 us | 1.46 us at ss_cold | met |
| step_overshoot | at most 10 % | 0.03 % | 0.10 % at ss | met |
| enable_settle | at most 2 us | 1.09 us | 1.33 us at ss_cold | met |
| enable_ac_coupled: 100 pF a side (project row) | at most 2 us | over 4 us | over 4 us | open |
| pd_current at ff and 125 C | at most 5 uA | | 3.12 uA | met |
| active_power | at most 7 mW | 4.40 mW | (tt only) | met |
| hp_corner | 1 to 2 MHz | 1.41 MHz | 1.08 MHz at ss | met |
| cmfb_margin | at least 45 deg | 81 deg | 67 deg at ff | met |
| ota_quiet | at most 1 mV | 0.0004 mV | 0.0009 mV at ss_cold | met |
| ota_headroom (project row) | at least 0 mV | 123 mV | -96 mV at ss | open |
| startup | at most 1 us | 0.068 us | 0.13 us at ss_cold | met |
| model_agreement | at most 5 % | not built | | open |
| conformance_30db (stretch) | at most 1 dB | 4.04 dB | 5.30 dB at ss_cold | missed |
| bandwidth_900 (stretch) | at least 900 MHz | 459 MHz | 16 MHz at ss | missed |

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

CI's wall time was 706 s for `.ci/run` on a clean clone on an 8-core machine, of which the sign-off's
spec check took 700 s. On a 2-core machine expect about three times that.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | one ngspice deck a bench, `measure.tcl` and `post.tcl` for the figures |
| signoff/ | `kabenv.toml`, the locked limits copy, `pending` |
| tests/ | tests of the measurement code, `cases/`, `faults/` |
| doc/ | datasheet with its plots, design review, design notes, attempts |
| scripts/ | the datasheet plot generator (`tclsh scripts/plots.tcl`, needs gnuplot) |
