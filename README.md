# Himix

Himix is an 8-bit, 400 MS/s voltage-mode mixing RF DAC in SKY130 for a multi-band sub-GHz
transmitter. Each of its 19 conversion cells switches its share of a resistor network between
Vref+ and ground, so each output sees a constant 50 ohm whatever the code. A per-cell XNOR of
clock and data turns every sample into a bipolar pulse when the static `mode` pin is high, which
moves the signal lobe into the second Nyquist zone (fs/2 to fs). The channel is segmented 4+4:
15 unary cells of 16 units and binary cells of 8, 4, 2 and 1 units, 2 x 255 `res_high_po` units
of 12.75 kohm in all.

```
 code[7:0] ──► decoder ──unary[14:0], binary[3:0]──► 19 cells ──q, q_b──► core ──► outp, outn
 rst_n ──────► (kit cells)                            ▲     ▲               ▲       (transformer,
                   ▲                        clk, clk_b,│     │ mode          │ vrefp  100 ohm || 300 fF)
                   │ clk_dig                 clk_latch │                     │ (sensed at the core)
 clk_in ──► clock_buffer ──────────────────────────────┘                     │
 vref_in, ibias ──► vref_buffer (5T OTA, PMOS pass, Miller cap, decap) ──────┘
```

## Results

<!-- results: written by scripts/readme_table.tcl from build/signoff/himix/spec/table.md -->
Figures from the signoff run of make test on a clean clone of commit 1a6a3a3. Every measured row simulates the extracted core (resistor arrays and switch drivers as drawn, with Magic's capacitance and no wire resistance) inside schematic levels (xschem cells and SPICE levels with estimated wire loads), except the six driver rows (switch on-resistance, P against N, gate edge, delay span, rise against fall and driver power), which come from the bench `driver` on the drivers' schematics, and the Vref+ DC error, taken at ideal load currents (the phase margin holds ideal loads and the extracted core at two codes). The Status column's "on the schematic" is signoff's word for all of them. Worst is the worst value over the corners and samples that the row names.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband SFDR, full-scale tone at 15/64 fs, DC to fs/2, 64-point coherent record at the DAC pins | at least 48 | 56.631 | dBc | tt | 56.631 | 56.71 | met on the schematic |
| Mixing SFDR from fs/2 to fs, tone at 7/64 fs with its image at 57/64 fs, 64-point coherent record at the DAC pins | at least 45 | 54.465 | dBc | ss_cold | 54.465 | 54.643 | met on the schematic |
| Whole circuit in mixing mode at 400 MS/s: SNDR from fs/2 to fs of the 7/64 fs image (7 effective bits) | at least 43.9 | 48.986 | dB | tt | 48.986 | 48.986 | met on the schematic |
| Whole circuit in mixing mode at 400 MS/s: SNDR from fs/2 to fs of the 7/64 fs image (7 effective bits), every corner | at least 43.9 | 48.787 | dB | ff_hot | 48.787 | 49.065 | met on the schematic |
| INL, untrimmed, endpoint fit over 256 codes, worst of a fixed-seed mismatch run at typical | at most 0.5 | 0.14646 | LSB | tt sample 15 | 0.040971 | 0.14646 | met on the schematic |
| DNL, untrimmed, over 256 codes, worst of a fixed-seed mismatch run at typical | at most 0.5 | 0.10213 | LSB | tt sample 6 | 0.035093 | 0.10213 | met on the schematic |
| Differential output resistance, (max - min) / mean over all 256 codes | at most 1 | 0.29687 | % | ff_hot | 0.02915 | 0.29687 | met on the schematic |
| Vref+ buffer loop phase margin, every load from 0 to 15 mA | at least 50 | 70.45 | deg | ss_cold | 70.45 | 82.91 | met on the schematic |
| Vref+ within 1% of its final value after the supply ramp, time from the supply reaching its corner value | at most 10 | 0.89469 | us | ff_hot | 0.47464 | 0.89469 | met on the schematic |
| Total power in mixing mode, full-scale tone, all supplies | at most 90 | 76.427 | mW | tt | 76.427 | 76.427 | met on the schematic |
| Model SFDR against the transistors, baseband mode, \|difference\| | at most 3 |  | dB |  |  |  | not measured |
| Model SFDR against the transistors, mixing mode, \|difference\| | at most 3 |  | dB |  |  |  | not measured |
| Two-tone IM3 in mixing mode on the model, worst of 100 mismatch seeds | at most -55 |  | dBc |  |  |  | not measured (stretch) |
| Self-checking decoder bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Decoder through the kit's OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| Decoder worst setup and hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decoder worst setup and hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Vref+ DC error against vref_in at loads of 0, 1, 5, 10, 15 and 22 mA (the network, bleed and switching charge at the worst corner) | at most 1 | 0.525 | % | ff_hot | 0.0048 | 0.525 | met on the schematic |
| SNR from the output noise at the pins, .noise estimate at code 0 over the baseband and mixing bands (the transient rows are noiseless) | at least 60 | 89.277 | dB | ff_hot | 89.277 | 91.925 | met on the schematic |
| Switch on-resistance, pfet from Vref+ and nfet to ground, as a share of the units it drives, worst of the five weights | at most 5 | 3.3632 | % | ss_cold | 2.4466 | 3.3632 | met on the schematic |
| Switch P against N on-resistance, difference over their mean, worst of the five weights and both sides | at most 10 | 40.241 | % | ss_cold | 4.8256 | 40.241 | missed on the schematic |
| Switch gate edge, 20 to 80 % of the supply, worst of the five weights | at most 80 | 62.21 | ps | ss_cold | 42.9 | 62.21 | met on the schematic |
| Span of the delay from q or q_b to the switch node across the five weights, worst of the four edges | at most 2 | 0.042 | ps | ff_hot | 0.019 | 0.042 | met on the schematic |
| Hold of latch A: the decoder output's change after latch A has closed, worst of the 19 cells and both data edges | at least 100 | 153.48 | ps | ff_hot | 153.48 | 304.84 | met on the schematic |
| Span of the cells' edge times at the switch nodes, max - min over the 19 cells, worst of rising and falling edges on either clock edge | at most 2 | 14.104 | ps | ss_cold | 7.01 | 14.104 | missed on the schematic |
| Delay to a rising switch node against a falling one, worst of the five weights | at most 20 | 14.292 | ps | ss_cold | 9.231 | 14.292 | met on the schematic |
| Power of the 19 switch drivers in mixing mode, every cell toggling each half period | at most 30 | 42.58 | mW | tt | 42.58 | 42.58 | missed on the schematic |
| Random sigma of the 15 unary cells' edge times at the switch nodes, worst edge, fixed-seed mismatch run | at most 1.5 | 0.92314 | ps | tt sample 3 | 0.86671 | 0.92314 | met on the schematic |
<!-- end of results -->

Rows marked not measured belong to parts that are not built yet (the model, the decoder's bench
and its flow), and stand with every other open item on the pending list. The rows after the
decoder's are the project's own.

The SFDR and SNDR rows come from a transient, in which ngspice's devices make no noise. The
bench `noise` estimates the output noise at the pins by `.noise`, with the Vref+ buffer, the
core at code 0 and the transformer with its load: about 1 nV/rtHz in the mixing band, 89 to
91 dB below a full-scale tone over either band (row `noise_snr`), so noise would cost the SNDR
rows well under 0.1 dB. Clock jitter is not simulated.

## Building and testing

The project needs the sign-off command `signoff`, which is installed on the design machines with
ngspice, xschem, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands on the
pending list (`signoff/pending`), which `make test` prints.

```
make              # netlists, drawn core, decoder synthesis and code records, then both modes at tt
make test         # measurement tests, signoff run on every configuration, pending list
make convergence  # CI solver settings against reltol 1e-4 with a 5 ps step cap, both modes at tt
make warmup       # the start of the top-level runs against a 1 us warm-up, at tt and ff_hot
make crossed      # each block's shortest bench and the whole circuit at the crossed corners
```

The last three take longer than CI allows and are run by hand; their results are in the design
notes.

`.ci/run` on a clean clone with an empty HOME, eight cores and `make test` running eight
simulations at once took 17 min 46 s of wall time and 106.9 minutes of user time in all (commit
1a6a3a3), of which each of the six top-level runs took 11.5 to 12.8 minutes. At e3e7aef it took
17 min 31 s and 102.6 minutes (top-level runs of 10.8 to 12.2 minutes, a `static` sample 24 to
27 s, a `cell_edges` run 51 to 60 s), and at b762ce2, whose simulations differ only in the
driver bench and the decap formula, 11 min 33 s and 63.4 minutes, with top-level runs of 6.8 to
7.4 minutes; the machine's speed varied between the runs. The top-level run's budget is 10
minutes on one core, and it stays on the pending list.

`make core-netlist` draws the core with Magic, extracts it and merges the transistors' fingers
(it is part of `make`), and `make layout-png` redraws `doc/core_layout.png` from the GDS.
`make glitch` runs the cell's glitch bench at ff_hot and ss_cold. `.ci/run` installs the Python
packages of `requirements.txt` and any missing Debian package, then calls `make test`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `code[7:0]` | input | offset binary sample, taken on the rising edge of `clk_in` (see timing below) |
| `rst_n` | input | synchronous reset of the decoder, active low, loads midscale (code 128) |
| `clk_in` | input | 400 MHz sample clock |
| `mode` | input | static, 0 for baseband and 1 for mixing |
| `vref_in` | input | 1.2 V reference |
| `ibias` | input | 10 uA bias current, sunk by the chip |
| `outp`, `outn` | output | 50 ohm per side, 0 to 1.2 V |
| `vdda`, `vddd`, `vss` | supply | analog and digital supplies, 1.62 to 1.98 V, and ground |

`code` and `rst_n` are sampled by the decoder on `clk_dig`, an internal copy of the clock that
rises 0.41 to 0.65 ns after `clk_in` over the locked and crossed corners (bench `cell_edges`,
schematic cells). With the setup and hold of `sky130_fd_sc_hd__dfxtp_1` as the kit's Liberty gives
them (read, not simulated here), both inputs must be stable from 0.16 ns before to 0.82 ns after
the rising edge of `clk_in`. Launching them on the falling edge of `clk_in`, as the testbenches do,
leaves more than 0.4 ns either side. `clk_dig` rises 56 to 106 ps after the cells' `clk`, so the
decoder's outputs change at least 100 ps after latch A has closed (row `latch_hold`).

The output lands two clock periods after the sample is taken: one period in the decoder's input
register and one in its output register, after which latch A takes it and the selector shows it
from the next rising edge of `clk`.

## Drawn core

![Drawn core](doc/core_layout.png)

The core is drawn by `layout/core.tcl` and signed off on its own in `signoff/core.toml`. It
measures 821.5 um by 286.5 um (0.235 mm2, the bounding box of its GDS). The outp array (west)
and the outn array (east) are mirror images about the axis between them, the drivers sit in one
row below both, and the channel of the unary switch nodes lies above them. Each array holds
16 x 16 units in a ring of dummies. The unary cells fill rows 0 to 14, counted down from the
top, and group k takes the inner half of row k and the outer half of row 14 - k, so every unary
cell has its centroid at the centre of those rows. Row 15 faces the drivers and holds the binary
cells of 8, 4, 2 and 1 units and one dummy, each above its own driver. The unit bottoms join
their pin through an H tree along each row and a binary tree across the 16 rows.

The drivers are in the order of their groups, the swp chains under the outp array and the swn
chains under the outn array. The unary chains and w8 are packed from the axis outwards, each
the mirror image of its neighbour so that they share supply lines, and w4, w2 and w1 stand
under their own units. Each chain is a column of device rows, nfet below pfet, from `q` at the
bottom up to the switch: stage 1, the stage-2 slices, stage 3 and the switch. A unary chain
draws its 16 slices in the stage-2 rows and its 16 units of stage 3 and switch in the rows
above, joined by tracks that span the rows. A lighter weight draws its units apart, so that
each of its nets carries its own share of wiring. Stage 2, stage 3 and the switch of its units
stand side by side in the stage-3 rows, stage 2 next to the stage-1 track and the switch
outermost, and each stage reaches the next on a short metal2 link. The stage-2 rows hold only
the slices of the missing units, which drive `dummy_p` (or `dummy_n`), and their gate loads
stand in the switch rows with drain, source and body on their rail. LVS compares the gate loads
like any other transistor. Their gate is on another net, so they are not dropped as shorted
dummies. Vref+ and vss reach the switches through three-level trees and straps over the switch
rows.

Two details of the lighter weights need a word. A single finger has a whole drain strip to
itself, where the fingers of a unary row share theirs, so the single-finger devices of w1 carry
metal1 only at the centre of their drain strip. The `q` input of a lighter weight runs on narrow
metal2 below the stage rows for a trimmed length (`q_drop` in the script), which makes it 1.5 to
2 fF lighter and brings the binary cells' edges closer to the unary ones (see the design notes,
Core layout).

A unary switch node leaves its driver on a spine that climbs through the array, takes the strap
of its inner half where it crosses that row, and goes on to its own track in the channel. A leg
comes down from the outer end of the track to the strap of its outer half. Tracks and legs
alternate between metal3 and metal4 and the spines cross the tracks on metal5, so no two switch
node wires of one layer run side by side within 8 um. The ends of the tracks are placed so that
every unary node has the same estimated capacitance. A binary node is its strap in row 15 and a
short drop to its driver, with a metal1 matching wire below the ring for w8 and w4.
`layout/wiring.md` gives the resistance of the Vref+ and vss feeds and of the switch node wiring.

Capacitance of every chain net in Magic's extraction of the drawn core (`make core-netlist`),
in fF, with the share of the mean unary chain in parentheses (the same for stage 1 and `q`,
weight / 16 for the others). Both sides are given where they differ:

| Cell | Stage 1 | Stage 2 | Gate | Switch node | `q`, `q_b` |
|---|---|---|---|---|---|
| Unary, 15 cells | 20.26 to 20.29 | 37.47 to 37.52 | 77.91 to 78.02 | 201.8 to 205.7 | 10.58 to 10.61 |
| w8 | 21.75, 21.74 (20.28) | 18.23, 18.25 (18.75) | 38.03 (38.99) | 101.84 (101.86) | 9.01, 9.00 |
| w4 | 21.88, 21.89 (20.28) | 10.50, 10.48 (9.37) | 20.45 (19.50) | 50.98 (50.93) | 8.63 |
| w2 | 21.69, 21.70 (20.28) | 5.42, 5.52 (4.69) | 11.53 (9.75) | 26.34 (25.46) | 8.63 |
| w1 | 21.21, 21.27 (20.28) | 2.46 (2.34) | 6.66 (4.87) | 15.29 (12.73) | 8.61 |

Stage 2 of w4 and w2 (12 to 18 % over their share), the gate of w2 (18 %) and the gate and
switch node of w1 (37 and 20 %) are heavier than their share. The largest coupling of a switch
node to another is 1.14 to 1.26 % for a unary node (its neighbour), and 0.93, 0.39, 0.37 and
0.54 % for w8, w4, w2 and w1. The 38 switch nodes carry 6.5 pF in all.

On the extracted core the binary cells still switch after the unary ones (`cell_edges`,
nominal runs of the signoff run of `make test` on a clean clone of commit e3e7aef), so the row
`edge_span` is not met:

| Corner | Unary cells (ps) | Later edge of w8, w4, w2, w1 after the earliest unary edge (ps) | `edge_span` (ps) |
|---|---|---|---|
| tt | 787.2 to 787.9 | -0.4, 2.3, 4.0, 8.9 | 9.33 |
| ss_cold | 1049.5 to 1050.6 | -0.6, 3.5, 6.0, 13.4 | 14.10 |
| ff_hot | 648.9 to 649.5 | -0.2, 1.9, 3.2, 6.8 | 7.01 |

In the same run the unary cells' random sigma at the switch nodes is 0.90, 0.87 and 0.92 ps in
the three mismatch samples at tt (`unary_sigma`), and `static` at tt gives an INL of 0.025 LSB,
a DNL of 0.0013 LSB and an output resistance span of 0.103 %, all on the extracted core.

The netlist that the top level simulates is Magic's capacitance-only extraction with every
transistor's fingers merged into one instance with `m` (`layout/merge_fingers.py`). It holds
846 devices (336 transistors and 510 unit resistors), where Magic's own has 5,782 (5,134
transistors, and 648 resistors with the ring dummies). The switch nodes are labelled in the
layout and come out as `xsliceN_swp` and `xsliceN_swn`.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `clock_buffer`, `cell`, `switch_driver_w16` to `_w1`, `ota`, `vref_buffer` |
| `spice/` | `cells` (clock buffer, clock trees and the 19 cells), `core` (switch drivers and resistor networks) and the top level `himix`, with estimated wire loads outside the core |
| `layout/` | the drawn core: Magic script, extraction, merge of fingers, picture, and the Vref+ and vss wiring table |
| `rtl/` | the decoder in SystemVerilog, synthesised to `sky130_fd_sc_hd` by `scripts/synth_decoder.tcl` |
| `bench/` | ngspice testbenches and the shared output transformer |
| `himix/` | spectral, static and loop measurements (Python), with tests in `tests/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review table and design notes |
