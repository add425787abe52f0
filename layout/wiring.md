# Vref+ and vss feeds of the switch drivers

Written by layout/core.tcl from the drawn widths and lengths, with the kit's typical sheet
resistance (metal5 29 mohm, metal4 47 mohm per square). Extraction gives capacitance only.
Each feed is a three-level tree from the pin at its root to eight points of a strap over the
switches (Vref+ on metal5 over the pfets, vss on metal4 over the nfets); the pin is the
sense point of the Vref+ buffer.

| Part | Vref+ (ohm) | vss (ohm) |
|---|---|---|
| Pin to either half of the tree, shared by half the drivers | 0.254 | 0.412 |
| Half to one quarter, shared by a quarter of the drivers | 0.212 | 0.343 |
| Quarter to one strap feed, shared by an eighth of the drivers | 0.159 | 0.257 |
| Shared by all drivers, the drop per ampere of an even load | 0.201 | 0.326 |
| Worst difference between two drivers, feed to strap end (budget 0.1) | 0.036 | 0.079 |

# Switch node wiring

Series resistance of the wiring from each switch to the tops of its units (the driver's own
track, spine, channel track, leg and straps, each strap as the mean distance from its feed to
its units; vias not counted), and its share of the cell's resistance at 12.75 kohm a unit. A
share common to every cell is a gain error of the network; a difference between cells is a
weight error.

| Cell | Wiring (ohm) | Share (%) |
|---|---|---|
| Unary, 15 cells | 6.35 to 11.00 | 0.797 to 1.380 |
| w8 | 11.18 | 0.701 |
| w4 | 6.31 | 0.198 |
| w2 | 8.14 | 0.128 |
| w1 | 5.99 | 0.047 |
