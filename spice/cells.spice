* Himix cells level: clock buffer, clock trees and the 19 conversion cells

* Wire estimate for met3: 47 mohm/sq, 12.4 aF/um2 to substrate, 41 aF/um fringe on each edge
* and about 50 aF/um to the spine beside it, split at both ends.
.subckt wire a b vss length=10 width=1
rwire a b {0.047 * length / width}
ca a vss {0.5e-15 * length * (0.0124 * width + 0.132)}
cb b vss {0.5e-15 * length * (0.0124 * width + 0.132)}
.ends wire

* One clock tree along the cell row. The row holds 16 slots at a pitch of about 40 um: the 15
* unary cells and, in the last slot, the four binary cells. Every branch ends at the centre of
* the span it serves, so the path from the root is 300 um to every slot, and cells j and 14 - j
* are at the same depth. Taps 15 to 18 split the last slot for the binary cells.
.subckt clock_tree root tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 vss width=1

* halves
xhalf0 root half0 vss wire length=160 width={2 * width}
xhalf1 root half1 vss wire length=160 width={2 * width}

* quarters
xquarter0 half0 quarter0 vss wire length=80 width={2 * width}
xquarter1 half0 quarter1 vss wire length=80 width={2 * width}
xquarter2 half1 quarter2 vss wire length=80 width={2 * width}
xquarter3 half1 quarter3 vss wire length=80 width={2 * width}

* pairs of slots
xpair0 quarter0 pair0 vss wire length=40 width={width}
xpair1 quarter0 pair1 vss wire length=40 width={width}
xpair2 quarter1 pair2 vss wire length=40 width={width}
xpair3 quarter1 pair3 vss wire length=40 width={width}
xpair4 quarter2 pair4 vss wire length=40 width={width}
xpair5 quarter2 pair5 vss wire length=40 width={width}
xpair6 quarter3 pair6 vss wire length=40 width={width}
xpair7 quarter3 pair7 vss wire length=40 width={width}

* slots
xslot0 pair0 tap0 vss wire length=20 width={width}
xslot1 pair0 tap1 vss wire length=20 width={width}
xslot2 pair1 tap2 vss wire length=20 width={width}
xslot3 pair1 tap3 vss wire length=20 width={width}
xslot4 pair2 tap4 vss wire length=20 width={width}
xslot5 pair2 tap5 vss wire length=20 width={width}
xslot6 pair3 tap6 vss wire length=20 width={width}
xslot7 pair3 tap7 vss wire length=20 width={width}
xslot8 pair4 tap8 vss wire length=20 width={width}
xslot9 pair4 tap9 vss wire length=20 width={width}
xslot10 pair5 tap10 vss wire length=20 width={width}
xslot11 pair5 tap11 vss wire length=20 width={width}
xslot12 pair6 tap12 vss wire length=20 width={width}
xslot13 pair6 tap13 vss wire length=20 width={width}
xslot14 pair7 tap14 vss wire length=20 width={width}
xslot15 pair7 binary vss wire length=20 width={width}

* binary slot
xbinary0 binary binary0 vss wire length=10 width={width}
xbinary1 binary binary1 vss wire length=10 width={width}
xtap15 binary0 tap15 vss wire length=5 width={width}
xtap16 binary0 tap16 vss wire length=5 width={width}
xtap17 binary1 tap17 vss wire length=5 width={width}
xtap18 binary1 tap18 vss wire length=5 width={width}
.ends clock_tree

.subckt cells clk_in mode d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18
+ clk_dig vddd vss

xbuffer clk_in clk clk_b clk_latch clk_latch_b clk_dig vddd vss clock_buffer

* The buffer sits behind the centre of the row, 30 um from the roots of the trees.
xtrunk_clk clk clk_root vss wire length=30 width=4
xtrunk_clk_b clk_b clk_b_root vss wire length=30 width=4
xtrunk_latch clk_latch latch_root vss wire length=30 width=2
xtrunk_latch_b clk_latch_b latch_b_root vss wire length=30 width=2

* Selector clocks on wide spines, latch clocks on narrow ones
xtree_clk clk_root clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13
+ clk14 clk15 clk16 clk17 clk18 vss clock_tree width=1.5
xtree_clk_b clk_b_root clk_b0 clk_b1 clk_b2 clk_b3 clk_b4 clk_b5 clk_b6 clk_b7 clk_b8 clk_b9
+ clk_b10 clk_b11 clk_b12 clk_b13 clk_b14 clk_b15 clk_b16 clk_b17 clk_b18 vss clock_tree width=1.5
xtree_latch latch_root latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7 latch8 latch9
+ latch10 latch11 latch12 latch13 latch14 latch15 latch16 latch17 latch18 vss clock_tree width=1
xtree_latch_b latch_b_root latch_b0 latch_b1 latch_b2 latch_b3 latch_b4 latch_b5 latch_b6
+ latch_b7 latch_b8 latch_b9 latch_b10 latch_b11 latch_b12 latch_b13 latch_b14 latch_b15
+ latch_b16 latch_b17 latch_b18 vss clock_tree width=1

* unary cells
xcell0 d0 mode clk0 clk_b0 latch0 latch_b0 q0 qb0 vddd vss cell
xcell1 d1 mode clk1 clk_b1 latch1 latch_b1 q1 qb1 vddd vss cell
xcell2 d2 mode clk2 clk_b2 latch2 latch_b2 q2 qb2 vddd vss cell
xcell3 d3 mode clk3 clk_b3 latch3 latch_b3 q3 qb3 vddd vss cell
xcell4 d4 mode clk4 clk_b4 latch4 latch_b4 q4 qb4 vddd vss cell
xcell5 d5 mode clk5 clk_b5 latch5 latch_b5 q5 qb5 vddd vss cell
xcell6 d6 mode clk6 clk_b6 latch6 latch_b6 q6 qb6 vddd vss cell
xcell7 d7 mode clk7 clk_b7 latch7 latch_b7 q7 qb7 vddd vss cell
xcell8 d8 mode clk8 clk_b8 latch8 latch_b8 q8 qb8 vddd vss cell
xcell9 d9 mode clk9 clk_b9 latch9 latch_b9 q9 qb9 vddd vss cell
xcell10 d10 mode clk10 clk_b10 latch10 latch_b10 q10 qb10 vddd vss cell
xcell11 d11 mode clk11 clk_b11 latch11 latch_b11 q11 qb11 vddd vss cell
xcell12 d12 mode clk12 clk_b12 latch12 latch_b12 q12 qb12 vddd vss cell
xcell13 d13 mode clk13 clk_b13 latch13 latch_b13 q13 qb13 vddd vss cell
xcell14 d14 mode clk14 clk_b14 latch14 latch_b14 q14 qb14 vddd vss cell

* binary cells, 8 to 1
xcell15 d15 mode clk15 clk_b15 latch15 latch_b15 q15 qb15 vddd vss cell
xcell16 d16 mode clk16 clk_b16 latch16 latch_b16 q16 qb16 vddd vss cell
xcell17 d17 mode clk17 clk_b17 latch17 latch_b17 q17 qb17 vddd vss cell
xcell18 d18 mode clk18 clk_b18 latch18 latch_b18 q18 qb18 vddd vss cell
.ends cells
