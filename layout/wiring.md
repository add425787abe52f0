# Vref+ and vss feeds of the switch drivers

Written by layout/core.tcl from the drawn widths and lengths, with the kit's typical sheet
resistance (metal5 29 mohm, metal4 47 mohm per square). Extraction gives capacitance only.
Each feed is a two-level tree from the pin at its root to four points of a strap over the
switches (Vref+ on metal5 over the pfets, vss on metal4 over the nfets); the pin is the
sense point of the Vref+ buffer.

| Part | Vref+ (ohm) | vss (ohm) |
|---|---|---|
| Pin to either half of the tree, shared by half the drivers | 0.281 | 0.451 |
| Half to one strap feed, shared by a quarter of the drivers | 0.210 | 0.334 |
| Shared by all drivers, the drop per ampere of an even load | 0.195 | 0.313 |
| Worst difference between two drivers, feed to strap end (budget 0.1) | 0.043 | 0.095 |
