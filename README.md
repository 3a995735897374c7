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

## Results

RESULTS_TABLE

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

CI_TIME

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | one ngspice deck a bench, `measure.tcl` and `post.tcl` for the figures |
| signoff/ | `kabenv.toml`, the locked limits copy, `pending` |
| tests/ | tests of the measurement code, `cases/`, `faults/` |
| doc/ | design review, design notes |
