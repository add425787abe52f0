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
<!-- end of results -->

## Building and testing

The project needs the sign-off command `signoff`, which is installed on the design machines with
ngspice, xschem, Yosys and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails stands on the
pending list (`signoff/pending`), which `make test` prints.

```
make          # netlists, decoder synthesis and code records, then both modes at tt
make test     # measurement tests, signoff run on every configuration, pending list
```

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
rises 0.27 to 0.43 ns after `clk_in` and within 19 to 37 ps of the cells' `clk` (bench
`cell_glitch` at ss_cold, tt and ff_hot, schematic). Both inputs must therefore be stable from
0.3 ns before to 0.6 ns after the rising edge of `clk_in`. Launching them on the falling edge of
`clk_in`, as the testbenches do, leaves more than 0.6 ns either side. The decoder's outputs change
after latch A has closed, and the row `clk_dig_phase` holds `clk_dig` within -50 to 100 ps of
`clk`.

The output lands two clock periods after the sample is taken: one period in the decoder's input
register and one in its output register, after which latch A takes it and the selector shows it
from the next rising edge of `clk`.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `clock_buffer`, `cell`, `switch_driver_w16` to `_w1`, `ota`, `vref_buffer` |
| `spice/` | `core` (switch drivers and resistor networks) and the top level `himix`, with estimated wire loads |
| `rtl/` | the decoder in SystemVerilog, synthesised to `sky130_fd_sc_hd` by `scripts/synth_decoder.tcl` |
| `bench/` | ngspice testbenches and the shared output transformer |
| `himix/` | spectral, static and loop measurements (Python), with tests in `tests/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review table and design notes |
