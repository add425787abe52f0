Design notes
============

Each entry is a failure met while designing Himix, with its cause and the fix. Figures name the
run that made them and say whether they come from the schematic (xschem netlists and the
hand-written SPICE levels) or from the extracted core (the drawn core's Magic extraction with its
fingers merged, inside schematic levels elsewhere). Entries written before the core was drawn
come from the schematic.

Clock buffer and cell
---------------------

Every cell hung on one clock net
   The first cut tied all 19 cells to the four clock nets with a lumped 150 fF each, so neither
   the wire between the cells nor a slip in the tree could show. The clock buffer, the four clock
   trees and the 19 cells now form their own SPICE level (``spice/cells.spice``), which the top
   level and ``cell_edges`` both use. Each tree runs along a row of 16 slots at an estimated
   pitch of 40 um, and every branch ends at the centre of the span it serves (halves, quarters,
   pairs, slots), so the path from the root is 300 um of met3 to every slot and cells j and
   14 - j hang at the same depth. The four binary cells share the last slot through two more
   short levels. The cells' outputs ahead of the switch drivers then switch within 0.23 to
   0.26 ps of each other (``q_span_ps``, ``cell_edges`` at tt, ss_cold and ff_hot, schematic).

q rose later than it fell
   The selector's pass gates passed a high level more slowly than a low one, which gave 26 ps
   between rise and fall and 16 ps between ``q`` and ``q_b``. Widening the p side of the latch
   output buffers and of the selector to 3 um brought rise against fall to 1 to 8 ps.

Latch A closed only 54 ps before the decoder's outputs moved
   ``clk_dig`` ran within 19 to 37 ps of ``clk``, while latch A closes on ``clk_latch`` about
   two gate delays later. At ff, -40 C, 1.98 V the decoder's ``dfxtp_1`` outputs changed only
   54 ps after ``clk_latch``. ``clk_dig`` is now taken from ``t2`` through three inverters (2/6,
   4/12, 12/36), with a dummy of the first on ``y``, so it follows ``clk`` by 56 to 106 ps. The
   margin below is the decoder output's change at the cell minus the later of ``clk_latch``
   rising and ``clk_latch_b`` falling at that cell, worst of the 19 cells and of both data edges
   (``latch_hold_ps``, ``cell_edges``, schematic, with 19 kit flops as the output register).

   =========================  ======  ========  =======  =======
   Figure                     tt      ss_cold   ff_hot   ff_cold
   =========================  ======  ========  =======  =======
   latch A hold margin, ps    201     307       155      136
   ``clk_dig`` after clk_in   522     645       447      410
   ``clk_dig`` after ``clk``  80      106       66       56
   ``clk_latch`` after clk    149     205       123      113
   =========================  ======  ========  =======  =======

   Setup stays clear. A decoder output that settles 2.2 ns after ``clk_dig`` at ss_cold is in
   place 194 ps before the next rising edge of ``clk`` and 400 ps before latch A closes.

clk and clk_b skew swung with the corner
   The first cut met the 5 ps budget at tt only (6.6 ps at ss_cold, 5.3 ps at ff_hot), and on
   the clock trees it read 5.8, 6.0 and 7.6 ps at tt, ss_cold and ff_hot. We split the skew into
   a delay offset between the two paths and a rise against fall asymmetry shared by both
   outputs, which is half the difference of ``clk_b`` falling after ``clk`` rises and ``clk_b``
   rising after ``clk`` falls. The shared part was most of it and changed sign between ss_cold
   (-2.9 ps) and the other corners (+4 to +8 ps). Because the outputs have opposite polarity, the
   two paths together always hold an odd number of inverting stages, so one stage's asymmetry
   is left over whatever gates the paths use. A path of the same gates on both sides therefore
   cannot remove it. Three attempts were made (``clock_buffer`` on its trees and 19 cells,
   scratch bench at tt, ss_cold, ff_hot and the crossed corners, schematic):

   1. A stronger output pair (2/6 to 6/18) made ss_cold worse (8.7 ps), because the pair's own
      p/n ratio moves with the corner.
   2. The sensitivity of both parts to each size at every corner was measured and fitted. The
      stage before the drivers (``MT2``, ``MB2``) is now weak, 3/9.85, so that its asymmetry
      cancels that of the stages around it over corners, and the cross-coupled pair on ``t2`` and
      ``y`` is stronger than that stage (5/13.6), so the two nodes flip together. The output pair
      is gone, and ``MT1`` and the pass gate were trimmed. This gave 0.7 to 3.7 ps over the five
      corners, with every mismatch sample at tt toggling and the skew's sigma at 0.5 ps.
   3. Doubling the selector devices for mismatch (below) slowed the clock edges and put ss_cold
      back at 9.9 ps. Final drivers of 30/85.5 in place of 20/57 restored it.

   Now the skew is 1.64, 2.48 and 1.58 ps and the duty cycle 50.00, 50.90 and 49.68 % at tt,
   ss_cold and ff_hot (``cell_edges``, schematic), and 3.19 ps at ff_cold. The price is a longer
   path (``clk`` about 440 ps after clk_in at tt) and slow edges inside the buffer (180 to 190 ps
   from 20 to 80 % at ``t2`` at tt), which make the clock more sensitive to supply noise than a
   chain of fast stages would be.

A cross-coupled pair on the first split pushed the duty cycle to 53.9 %
   It fought the always-on pass gate at ss_cold. It was removed.

Edge times spread by more than the random budget
   In a fixed-seed mismatch run at tt the 15 unary cells' edges at the switch nodes spread with a
   sigma of 2.1 to 2.8 ps. At ``q``, ahead of the drivers, the spread was 1.31 to 1.46 ps, so the
   drivers carry the larger part. The selector's pass gates, the latch output buffers that feed
   them and the output inverters are now twice as wide (2/6, 2/6 and 4/10), which took the
   sigma at ``q`` to 0.66 to 0.76 ps (``q_sigma_ps``, five samples). At the switch nodes it is
   still 1.56 to 2.27 ps in the same run against 1.5 ps (``unary_sigma_ps``, ``cell_edges``,
   schematic), and
   stays on the pending list until the drivers' own mismatch shrinks. The first stage of every
   driver (2/1 um at L 0.15) is the smallest device on the path. The wider output inverter also
   brought the ``q`` edge at ss_cold from 80 to 51 ps (``cell_glitch``), which leaves room for a
   driver input 1.5 times larger.

Random edge at ss_cold
   With stage 1 of the drivers doubled, ``unary_sigma_ps`` read 2.05, 2.20 and 1.75 ps in the
   three samples of ``cell_edges`` at ss_cold against 1.5 ps, with 1.28, 1.39 and 1.26 ps at
   ``q`` (``build/signoff/cells2/base_ss_cold``, extracted core). To find the devices behind it
   we ran copies of that deck in which every cell device outside one group used a copy of the
   kit's model with its mismatch term multiplied by zero. The draws stay in step, so every row
   below comes from the same three samples (worst edge, rms over the samples):

   ==================================  ========  ===============
   Cell devices with mismatch          q, ps     switch node, ps
   ==================================  ========  ===============
   none (the drivers alone)            0.07      1.27
   selector nfets, 2 um                0.90      1.53
   selector pfets, 6 um                0.48      1.46
   output inverters, 4/10              0.58      1.49
   latch output buffers, 2/6           0.29      1.30
   latches, keepers and mode gates     0.08      1.28
   all                                 1.27      1.86
   ==================================  ========  ===============

   The selector is the largest part. Its devices switch as the clock crosses their threshold,
   so the edge moves by the threshold's mismatch over the clock's slope (91 ps from 20 to 80 %
   at the cells at ss_cold), and the kit gives the 2 um nfet about 11 mV of threshold sigma
   against 6 mV for the 6 um pfet. The output inverter weighs more at the switch node than at
   ``q``, because a late ``q`` is also a slow one and the driver's delay follows its slope. The
   drivers alone read 1.39, 1.49 and 1.05 ps, so no resizing of the cell can bring the second
   sample under 1.5 ps at ss_cold.

   A wider selector loads the clock trees that all cells share, which slows the clock edge that
   scales its own threshold mismatch. Three resizings were run (``cell_edges`` and
   ``cell_glitch``, schematic cells on the extracted core):

   1. Selector nfets 4 um, latch output buffers 3/9, the latch B input gate and the mode pass
      gates twice the minimum (``build/signoff/cells2/a2_*``). The nfets now pulled ``mp`` down
      faster than the pfets pulled it up, so ``q`` rose 26 ps ahead of its fall at ss_cold
      (``tcq_rise_fall_mixing_ps``, 4 ps before), and the glitch at ss_cold in mixing mode with
      toggling data grew to 0.51 V ps.
   2. Selector 3/9, which keeps the p/n ratio, with the same buffers and only the latch B input
      gate doubled (copies of the ``cell_edges`` and ``cell_glitch`` decks with the sizes
      edited, ``build/scratch/mm/k1_*``). The clock edge at the cells slowed to 107 ps, the
      ``clk`` to ``clk_b`` skew at ss_cold rose from 2.5 to 3.4 ps (6.0 ps in one sample of a
      six-sample run), and the glitch at ss_cold rose to 0.178 V ps in baseband with constant
      data and 0.338 V ps in mixing mode with toggling data. A 2.5/7.5 selector still gave
      0.320 V ps in the second case.
   3. Selector unchanged, latch output buffers 3/9 and the latch B input gate twice the minimum.
      The buffers steepen ``mp`` from 111 to 90 ps at ss_cold, which takes some mismatch off the
      selector and the output inverter without loading the clock. This cell is kept.

   =================================  ================  ================  ==============  ================
   Figure                             Before            1                 2               3 (kept)
   =================================  ================  ================  ==============  ================
   ``unary_sigma_ps``, ss_cold        2.05, 2.20, 1.75  1.88, 2.00, 1.56  1.87, 1.96,     1.99, 2.13, 1.65
                                                                          1.53
   ``q_sigma_ps``, ss_cold            1.28, 1.39, 1.26  0.92, 1.00, 0.89  1.02, 1.04,     1.17, 1.27, 1.09
                                                                          0.96
   ``unary_sigma_ps``, tt             1.01, 1.11, 0.80  0.90, 1.03, 0.70  not run         0.99, 1.10, 0.76
   ``latch_hold_ps``, tt              201.3             190.8             not run         199.6
   ``latch_hold_ps``, ss_cold         307.0             294.0             287.4           304.8
   ``latch_hold_ps``, ff_hot          155.2             146.1             not run         153.5
   unary edges, tt, ps                796.6 to 797.4    790.0 to 790.7    not run         787.2 to 788.0
   unary edges, ss_cold, ps           1065.6 to 1066.9  1057.5 to 1058.5  1063.2 to       1049.5 to
                                                                          1064.4          1050.6
   unary edges, ff_hot, ps            655.4 to 656.1    650.6 to 651.3    not run         649.0 to 649.6
   ``clk`` to ``clk_b``, ss_cold, ps  2.48              1.86              3.44            2.43
   cells level power, tt, mW          6.79              7.41              not run         7.04
   =================================  ================  ================  ==============  ================

   Unary edges are ``cellK_rise_ps`` and ``cellK_fall_ps`` of cells 0 to 14 in the run without
   mismatch. Their spread is unchanged: 0.72, 0.97 and 0.61 ps at tt, ss_cold and ff_hot before,
   0.73, 1.01 and 0.61 ps with the kept cell. The first column's tt samples are from
   ``build/signoff/s1`` and the rest from ``build/signoff/cells2/base_ss_cold``, ``base_edges``
   and ``base_glitch``. Those of the kept cell are from ``build/signoff/cells2/a3_edges``,
   ``a3_ff_hot`` and ``a3_glitch``. At tt in mixing mode the whole circuit takes 76.50 mW with
   the kept cell against 76.32 mW with the previous one, and its mixing SFDR reads 54.16 against
   54.14 dBc (``top_mixing``, schematic cells on the extracted core,
   ``build/signoff/cells2/a3_mixing``, and a copy of its deck with the previous cell,
   ``build/scratch/mm/base_mixing_tt``).

   The 3/9 buffers need the stronger latch B input gate. With the selector at 3/9 and a minimum
   input gate, one cell of the fourth sample at ss_cold switched late and put ``q_sigma_ps`` at
   3.1 ps. The doubled gate brought the same sample to 1.05 ps. Latch B takes its data through
   the mode pass gate as well, so its storage node settles more slowly than that of latch A.
   Doubling the mode pass gates too raised the glitch in mixing mode with toggling data to
   0.43 V ps at ss_cold, so they stay at the minimum. ``unary_sigma`` at ss_cold stays above
   1.5 ps (worst sample 2.13 ps with the kept cell, 1.96 ps at best over the three attempts),
   and closing it needs the drivers' own part (1.05 to 1.49 ps) to shrink as well.

Edge span at the switch nodes
   ``cell_edges`` prints for every cell the delay from the clk_in edge to the crossing of
   ``swp`` and ``swn`` (``cellK_rise_ps`` and ``cellK_fall_ps``, the mean over the rising and the
   falling clock edge), and the span over the 19 cells of each of the four edges. The span is
   5.35, 6.97 and 3.86 ps at tt, ss_cold and ff_hot against 2 ps, while the cells themselves
   switch within 0.26 ps. The binary drivers switch later than ``switch_driver_w16`` (w1 by
   5.1 ps at tt), which is the drivers' own delay span. The row stays on the pending list until
   the drivers are matched, and so does the fault aimed at it.

cell_edges ran close to its two minutes
   The bench holds the cells level, the core with its 510 resistors, 19 kit flops and the
   transformer for 14 ns. With the kit's models at reltol 1e-4 it took 102 to 143 s of wall time
   on the shared machine. KLU took a quarter off and moved no edge by as much as 0.001 ps. Without
   the 10 ps cap on the step the run took four times as long. A run now takes 43 to 92 s
   (``cell_edges`` at tt, ss_cold and ff_hot with three mismatch samples each, eight cores
   shared with other jobs). The last edge arrives near 13.6 ns at ss_cold, so the clock starts at
   t = 0 to keep it inside the 14 ns run.

A glitch measure read past the end of the run
   At ss_cold the window ran out of the transient, and the failed measure kept an old value
   (about 1270). The window is now 0.9 ns inside a 7.1 ns run.

Glitch at q on the deselecting edge
   ``make glitch`` runs one cell on its clock buffer, loaded by a w16 switch driver and its
   resistors, with data toggling every period against constant data, in both modes. The area of
   ``q``'s excursion on the deselecting edge (V ps, ``cell_glitch``, schematic) is below. The
   first pair of columns is the cell with 2/6 latch output buffers before stage 1 of the drivers
   was doubled, the second the same cell on the doubled stage 1
   (``build/signoff/cells2/base_glitch``), and the last the kept cell with 3/9 buffers
   (``build/signoff/cells2/a3_glitch``):

   ==========================  =======  ========  =======  ========  =======  ========
   Case                        ff_hot   ss_cold   ff_hot   ss_cold   ff_hot   ss_cold
   ==========================  =======  ========  =======  ========  =======  ========
   baseband, data toggling     0.126    0.163     0.122    0.160     0.102    0.146
   baseband, data constant     0.118    0.163     0.113    0.156     0.094    0.135
   mixing, data toggling       0.238    0.309     0.232    0.298     0.204    0.300
   mixing, data constant       0.000    0.000     0.000    0.001     0.000    0.001
   ==========================  =======  ========  =======  ========  =======  ========

   In mixing mode with toggling data ``q`` moves on that edge, and only its overshoot past the
   settled value is counted. The data-dependent part in baseband is under 0.1 V ps, about 0.1 %
   of one output edge, because latch A only opens after the selector has left it. The first cut
   read up to 0.570 V ps (mixing, toggling, ff_hot).

Switch drivers and core
-----------------------

Each switch driver is two equal inverter chains, ``q`` to ``swp`` and ``q_b`` to ``swn``. Stage 1
is the same in all five weights. Stage 2 is built from 16 slices of one unit each, and stage 3 and
the switch from one slice a unit. In a weight below 16 the slices of the missing units drive gate
loads that stand in for the missing stage 3 (devices with drain, source and bulk on their rail),
so stage 1 and every slice see the same load in every weight. Sizes a unit, in um at L 0.15, every
device one finger with ``mult``:

==================  ==============  ========  ========================  =============
Stage               pfet            nfet      Devices in weight N       Net driven
==================  ==============  ========  ========================  =============
1                   4               2         2                         ``stage1_p``
2                   1.3             0.7       N                         ``stage2_p``
2, missing units    1.3             0.7       16 - N                    ``dummy_p``
gate loads          6.5             3.25      16 - N, on ``dummy_p``    (none)
3                   6.5             3.25      N                         ``gate_p``
switch              4 x 6.5         3.01      N                         ``swp``
==================  ==============  ========  ========================  =============

The ``q_b`` chain is the same with ``stage1_n``, ``stage2_n``, ``dummy_n``, ``gate_n`` and
``swn``. The switch pfet sits between ``vrefp`` and the switch node with its n-well on ``vrefp``,
the nfet between the switch node and ``vss``. The w16 driver has no missing units and so no
``dummy_p`` and ``dummy_n``.

Stage 1 was 4/2 um, twice the first cut's, to keep a fanout of 5 into the 16 slices. It added
about 5 fF to ``q``, which slowed the cell's clock-to-q by about 5 ps at tt, the same in every
cell (``cell_glitch``, 133 ps against 128 ps with the first cut's drivers, schematic). It is now
two such devices (below), with a fanout of 2.5; ``cell_glitch`` on the doubled stage 1 is in
the glitch table under Clock buffer and cell.

Random skew of the unary cells on the drawn core
   With the transistors merged as ``mult`` and ``m``, so that the kit scales the mismatch of each
   finger, the three fixed-seed mismatch samples of ``unary_sigma`` at tt read 1.59, 1.53 and
   1.08 ps against 1.5 ps (``cell_edges``, extracted core, clean-clone run of ``make test``). At
   ``q`` the same samples read 0.64 to 0.66 ps, so the drivers added about 1.2 ps in quadrature.
   Their only single device on the path is stage 1, which also has the slowest edge, into 16
   slices. Doubling stage 1 in all five weights (two 4/2 um devices, so every weight still sees
   the same load) took the samples to 1.01, 1.11 and 0.80 ps, with ``q`` unchanged at 0.66 to
   0.69 ps, and at ss_cold from 2.8 to 3.1 ps (schematic core) to 2.05, 2.20 and 1.75 ps
   (``cell_edges --corner tt,ss_cold``, ``build/signoff/s1``, extracted core). At ss_cold ``q``
   reads 1.26 to 1.39 ps, so there the cells' own devices now carry the larger part. The layout
   draws stage 1 as two fingers in the same row; the core still passes DRC and LVS at the same
   area.

The ``driver`` bench runs all five weights at once, each on its own units into the output pins,
with the other 14 unary cells held at midscale, the transformer load and 300 fF a pin. Every
``q`` and ``q_b`` comes from a copy of the cell's output stage through 20 fF of wire, and toggles
every half period as in mixing mode. It measures in the third and fourth periods, and its power
counts the 15 unary drivers and the four binary ones with every cell toggling each half period,
so it is an upper bound for a real tone. The figures below are on the schematic, from the driver
bench at each corner (``build/signoff/drivers`` for the locked corners and
``build/signoff/drivers_crossed`` for all six, the same sizes and netlists):

===============================  =====  =======  ======  ===========  ==========  =======
Figure                           tt     ss_cold  ff_hot  ss_cold_low  ff_hot_low  ff_cold
===============================  =====  =======  ======  ===========  ==========  =======
pfet, ohm a unit                 290    453      229     459          229         303
nfet, ohm a unit                 305    302      299     302          347         221
pfet, % of its units             2.33   3.36     2.04    4.54         1.53        2.87
nfet, % of its units             2.45   2.24     2.67    2.99         2.32        2.09
P against N, %                   4.8    40.2     26.6    41.2         41.1        31.4
gate edge, worst, ps             48.2   62.9     43.9    62.9         55.4        38.8
delay span over weights, ps      0.05   0.04     0.10    0.03         0.13        0.15
rise against fall, worst, ps     2.3    9.0      4.4     9.0          11.8        14.8
q to swp, rise / fall, ps        257    363      208     361          260         203
                                 / 260  / 372    / 203   / 370        / 272       / 188
power of the 19 drivers, mW      42.2   33.1     54.2    32.8         37.1        49.0
switching current on Vref+, mA   4.4    4.1      4.4     3.7          4.3         4.1
===============================  =====  =======  ======  ===========  ==========  =======

P against N is the difference of the two switches on one side over their mean. At tt the drivers
take 55.4 fF a unit from ``vdda`` (a unit is one of the 510 resistors, both sides counted), so
the 19 drivers draw 36.6 mW from ``vdda`` in mixing mode, and 5.3 mW from Vref+ for their
switching current. A run takes about 11 s.

Fingers moved a device out of its model bin
   With ``nf`` above 1, ngspice picked the bin from the total width and applied the size terms
   a finger, and aborted with "u0 is not positive". Every device is now one finger with ``mult``.

The pfet switch was too weak at the slow corners
   The pfet only ever sees 1.2 V of Vsg, and at ss and -40 C it gives about 12 kohm um against
   7.6 at tt. With the first cut's 13 um a unit it took 6.8 % of its unit at ss_cold and 9.4 % at
   ss_cold_low (driver bench on the first cut). It is 4 x 6.5 um a unit now, which gives 4.5 % at
   ss_cold_low and leaves about a tenth of the budget for wiring. The switch now takes 297 ohm of each unit at tt (the mean of
   290 and 305), so the unit resistor was shortened from L 18.05 to 17.605 um at 668 ohm/um, and a
   unit with its share of the switch is 12.75 kohm again. ``static`` at ss_cold_low now gives a
   span of the output resistance of 0.049 % (``build/signoff/drivers_static``, schematic), where
   the first cut gave 0.59 % (Himix plan review, section Design review of the first cut).

Weights drifted apart in delay
   In the first cut the smaller weights gave stage 2 the load of 16 units with unloaded dummy
   inverters, whose Miller charge is larger than that of a loaded stage 3, so w1 switched 5.7 ps
   after w16 at tt and 9.3 ps after it at ss_cold_low on the driver bench. Gate-only dummies of
   the same width were lighter instead (w1 2.3 ps early at tt, 4.5 ps at ss_cold), and a mix of
   the two tuned at tt still moved by about 1.5 ps over the corners. Stage 2 is now built from
   one slice a unit, so every real slice drives exactly one stage-3 unit in every weight, and
   the slices of the missing units drive the gate loads. An error in those loads only changes
   the edge of a slice that drives nothing, which stage 1 hardly sees. The span is at most
   0.15 ps at the six corners.

Switch gate edge
   The first cut recorded 77.5 to 81 ps gate edges at tt from a bench that was not committed.
   Its 20 to 80 % edges on the driver bench were 45 to 50 ps at tt and 63 ps at ss_cold_low. With
   twice the pfet, stage 3 is 6.5/3.25 um a unit against 29 um of switch gate, which gives
   63 ps at ss_cold and leaves room for the wiring of the drawn core.

Rise against fall
   The pfet switch turns on only when its gate has fallen below about 1.2 V minus its threshold,
   late in the edge, while the nfet turns on early in the rising edge, so a rising switch node
   trails. The first cut gave 19.6 ps at tt and 33.7 ps at ss_cold_low. The wider pfet and a
   stage-2 slice of 1.3/0.7 um bring it to 2 to 15 ps over the six corners, worst at ff_cold, where
   the rising edge still trails. With a 0.65 um nfet in the slice the falling edge trailed by
   17 ps at ff_hot_low.

   The driver bench's copy of the cell's output stage was still the first cut's 5/2 um, half the
   cell's 10/4, and with stage 1 doubled it gave a slow ``q`` edge and 11.7, 22.5 and 12.6 ps at
   tt, ss_cold and ff_hot (clean-clone run of ``make test``). With the copy as drawn in the cell
   the rising switch node trails by 9.2, 14.3 and 10.6 ps, and by 14.3, 1.3 and 23.5 ps at
   ``ss_cold_low``, ``ff_hot_low`` and ``ff_cold`` (``build/signoff/drvfix`` and
   ``build/signoff/drvfix_x``, schematic drivers); the drivers take 42.6 mW at tt. The larger
   stage 1 moved it up from the table above by about 7 ps at tt: its input edge is a larger load
   for ``q``, and stage 1's threshold sits off the middle of the edge that the bench times from.
   A stronger stage-3 nfet would pull the pfet's gate down sooner; it is not drawn yet, and
   ``ff_cold`` stays on the pending list.

P and N cannot be matched over the corners
   The pfet is driven by Vref+ (1.2 V of Vsg) and the nfet by ``vdda``, and their ratio drifts
   with the corner: on the driver bench the pfet a unit goes from 229 ohm at ff_hot to 459 ohm at
   ss_cold_low, a factor of 2.0, while an nfet with 1.2 V or more on its gate moves by less than
   10 % between those corners, and is strongest at ff_cold. The best centring of a 2.0 to 2.3
   spread is 34 to 41 %. We made three attempts (driver bench, scratch netlists at the six
   corners, ``build/signoff/drivers_attempts``):

   .. list-table::
      :header-rows: 1
      :widths: 40 16 16 14 8

      * - Attempt
        - Worst P/N, %
        - Vref+ current at tt, mA
        - Power at tt, mW
        - Kept
      * - First: nfet of 3.01 um a unit on ``gate_p``, its width centred on the corner spread
        - 41.2 (ss_cold_low)
        - 4.4
        - 42.2
        - yes
      * - Second: nfet gate swung from Vref+ by its own stage 3 (6.5/1.5 um a unit on
          ``vrefp``), nfet of 2 x 2.33 um a unit
        - 36.2 (ff_hot)
        - 7.3
        - 49.3
        - no
      * - Third: nfet split, 1.52 um a unit on ``gate_p`` and 2.4 um on a gate swung from Vref+
        - 38.3 (ss_cold_low)
        - 6.1
        - 45.9
        - no

   The second attempt gains 5 points and still misses the 10 % by a factor of 3.6, at the cost
   of 2.9 mA more Vref+ current, 7 mW and a second stage 3 in every chain.
   Its timing was not retuned (rise against fall 105 ps at ss_cold). The third lies between the
   first two, as the spread predicts. We kept the first. The route that would meet the budget is
   ``pfet_01v8_lvt`` at L 0.35 um with the nfet gate at 1.2 V, whose ratio stays within 4.5 to 5.1
   over the corners, but the specification names ``pfet_01v8`` for the switch. The row
   ``switch_match`` stays on the pending list. The mismatch shows in the output resistance only
   as the difference of two switches of about 2 to 4 % of a unit each, and ``static`` gives a span
   of 0.049 % at ss_cold_low.

The drivers take more power than their budget
   The budget of 30 mW was set for the first cut, whose drivers take 21.7 mW at tt on the driver
   bench (28.5 fF a unit). Power follows the switch gate width, and the on-resistance budget at
   ss_cold_low sets that width. Scaling the whole driver gives about 1.6 mW for each um of pfet a
   unit, so 30 mW would allow about 18 um, which is 6.5 % of a unit at ss_cold_low. Three
   attempts (driver bench, ``build/signoff/drivers_attempts``):

   .. list-table::
      :header-rows: 1
      :widths: 45 15 40

      * - Attempt
        - Power at tt, mW
        - What it costs
      * - Whole driver scaled to the edge of the on-resistance budget (pfet 4 x 6 um a unit)
        - 39.0
        - pfet 4.95 % of its unit at ss_cold_low, no room left for wiring
      * - Stages 2 and 3 trimmed to the edge of the gate edge budget (slices of 0.98/0.53 um,
          stage 3 of 5.2/2.6 um a unit)
        - 38.4
        - gate edge 76 ps at ss_cold, rise against fall 27 ps at ff_cold
      * - pfet gate swung from Vref+ by stage 3
        - 29.1
        - 14.1 mA of switching current on Vref+, and a gate that never reaches 80 % of ``vdda``
          (rise against fall 165 ps at tt)

   None is kept, and the row ``driver_power`` stays on the pending list at 42.2 mW. The whole
   circuit takes 66.2 mW at tt in mixing mode, within the specification's 90 mW (see the next
   entry for the run).

Vref+ carries more switching charge
   The switch nodes take their charge from Vref+, and the pfet's drain is most of it: with a
   negligible nfet the bench still draws 3.3 of the 4.4 mA. The first cut drew 1.9 mA. In mixing
   mode a cell skips its toggle at the rising clock edge when its data changes, so part of this
   charge follows the code and adds to the ripple at 2 f0. The top-level benches start Vref+ at a
   load fraction taken from the first cut, which no longer fits: ``top_mixing`` at tt drifted
   9.4 mV and was refused (``build/signoff/drivers_top``), ``top_baseband`` 2.1 mV
   (``build/signoff/drivers_top_bb``). With the fraction raised from 0.889 to 1.115 in mixing
   mode and from 0.816 to 0.86 in baseband, copies of the two benches give steady records
   (schematic, reltol 1e-3 as in the benches):

   ========================  =========  ========  =======  ========  ==========  =====
   Run                       Drift, mV  SFDR,     SNDR,    Bin 43,   Ripple at   Power,
                                        dBc       dB       dBc       core, mV    mW
   ========================  =========  ========  =======  ========  ==========  =====
   mixing, tt, first cut     0.50       56.1      49.5     -59.8     7.3         45.4
   mixing, tt                -0.29      53.3      47.3     -55.6     9.7         66.2
   mixing, ss_cold           -0.80      54.6      47.5     -57.8     7.7         52.0
   baseband, tt              0.22       56.8      51.5     -68.6     5.8         36.4
   ========================  =========  ========  =======  ========  ==========  =====

   The first row has the first cut's drivers and unit resistor in today's benches
   (``build/signoff/first_top``), the others are in ``build/signoff/drivers_top_lf``,
   ``drivers_top_lf_ss`` and ``drivers_top_bb_lf``. Mixing SFDR at tt falls by 2.8 dB, with the
   worst spur in bin 49 in both, and bin 43 and the ripple grow as the switching charge does. At
   ff_hot the fraction of 1.115 leaves a drift of -2.0 mV (``build/signoff/drivers_top_lf_ff``),
   because one fraction serves every corner. The fractions in the top-level benches are not
   changed here.

Vref+ buffer
------------

A regular PMOS mirror pushed the input pair into triode
   pfet_01v8 at W 4, L 2 needs about 1.28 V of Vsg for 5 uA at tt, so the mirror node fell to
   0.52 V and Vref+ sat at 1.33 V. The mirror is pfet_01v8_lvt in weak inversion now.

Output resistance too high at light load
   With L = 1 the OTA gain gave 0.54 ohm. L = 2 for the pair and the mirror gives 0.31 ohm, and
   the Miller capacitor went from 20 to 16 pF to keep the UGF near 0.9 MHz. At ff_hot the output
   resistance below 6 mA is still 2.0 ohm, because the pass gate needs only 0.16 V of Vsg there
   and the OTA output device is at the edge of saturation. The DC error stays at 0.53 %.

Decap area
   0.42 mm2 a layer gives only about 1.5 nF at the low cap corner. 0.49 mm2 a layer gives
   1.745 nF there.

The decap was drawn in plates Magic cannot make
   The first cut's decap used 350 um plates and the Miller capacitor 90 um ones, while Magic's
   generator draws ``cap_mim_m3_1`` and ``cap_mim_m3_2`` at most 30 um a side. Tiled in the same
   area, with the spacing between units, it would have given about 1.56 nF at the low cap corner.
   Both are now 30 um units: 24 x 24 of each layer for the decap, 1.85 nF at the low cap corner
   (1.78 fF/um2 and 55 nm less a side there), and 9 for the 16.4 pF Miller capacitor. The loop
   figures barely moved, and Zout at 87.5 MHz is 0.77 to 0.98 ohm over the locked corners
   (``vref_loop``, schematic buffer).

The loop benches never saw the core
   ``vref_loop`` loaded the buffer with ideal current sinks and ``vref_startup`` with a 100 ohm
   resistor. Both now also hold the core with its drivers at a static code through kit cells,
   and the transformer on its outputs: ``vref_loop`` adds an open and a closed loop at code 128
   (cells 0 to 7 on, 11.5 mA at tt) and at code 0 (9.6 mA), and ``vref_startup`` ramps the supply
   with the core at code 128. The 0 to 15 mA sweep of ideal sinks stays. On the schematic core
   the margin was 70.5 degrees or more and start-up at most 0.9 us at the locked corners.

A swept DC through two cores took minutes
   With the two cores in ``vref_loop``, its DC sweep of 45 points fell into gmin stepping at
   every point as before, now on the whole circuit, and took 82 s of a two-minute run at tt
   (one thread, as signoff runs it). KLU made it slower and a higher ``itl2`` did not help. The
   DC error and output resistance now come from operating points at 0, 1, 5, 6, 10, 15 and
   22 mA, and the run takes 48 s at tt on the extracted core. The errors are carried from one
   operating point to the next as text, which keeps six digits, so they are kept apart from
   ``vref_in`` and shifted positive, because ``compose`` reads a minus sign between two values as
   a subtraction and first gave the last three loads one value.

Output noise
   ngspice's transient is noiseless, so the SNDR rows leave noise out. The bench ``noise`` runs
   ``.noise`` at the pins with the buffer, the core at code 0 (where Vref+ reaches the pins fully
   differential; at midscale it cancels) and the transformer with its load. The kit's combined
   models give ``res_high_po`` its thermal noise (a unit gives 4kTR to within 1e-6, which the
   bench checks before it prints anything), so nothing is added. Over the baseband record's bins
   (3.125 to 203 MHz) and the mixing band (197 to 403 MHz) the noise is 12 and 14 uV rms, about
   0.98 nV/rtHz at 300 MHz with the 100 ohm load's own noise included, which puts the noise alone
   at 89 to 91 dB below a full-scale tone (``noise`` at the locked corners, schematic).

DC sweeps of the buffer fall into gmin stepping
   A DC sweep of the buffer's load current needs gmin stepping at almost every point, even for
   steps of 0.05 mA, while the OTA and the pass device alone converge at once. With the loop
   closed, Newton does not converge in 1000 iterations even for a 1 uA change. The same happens
   with an ideal amplifier of gain 5 or more driving the real pass device, and looser tolerances,
   ``rshunt``, ``gmin`` and KLU do not help. An input pair of W 2 um in moderate inversion cured
   the buffer alone but not the static bench, and cost loop gain (UGF 0.37 MHz, 1.03 % error at
   ff_hot and 0 mA), so the weak-inversion pair was kept.

Static bench too slow
   The DC sweep over the 256 codes through the real buffer took 21.5 minutes a sample at tt. The
   bench now steps through the codes in a transient, where the capacitors keep Newton well
   conditioned. The staircase is a function of time with no source breakpoints, so with a loose
   ``trtol`` every step stays at 1 us, and each code is held for 6 us. Both passes (test current
   at -0.25 and +0.25 mA) rise from code 0, so the small settling left after each step is the
   same in both and cancels in the resistance. A first version that stepped back down for the
   second pass left 17 ppm of resistance error at the ends of the range. A sample now takes about
   80 s at tt and agrees with the DC sweep on all 256 codes to 1.1e-4 LSB and 1.9 ppm of the pin
   resistance (``static`` at tt, schematic).

Top level
---------

The whole circuit ran twice
   In batch mode ngspice runs a deck's own analysis after its control block, so a ``.tran``
   card beside a control block that runs the transient doubled the run. The top-level benches
   now start their transient from the control block only.

Top-level runs were too slow
   With ``reltol = 1e-4`` and a 5 ps print step, which ngspice also takes as the largest step,
   200 ns of the whole circuit took over 40 minutes. The KLU solver halved the time, a 50 ps
   print step lets the step control choose, and the default ``reltol`` of 1e-3 cut the time by
   two more. Most of the rest is device evaluation for about 2,040 transistors, 40 % of them in
   the decoder's kit cells.

Vref+ drifted through the record
   The first runs drifted 10 to 12 mV over the record. Three causes added up. The operating point
   left several latches between the rails, so the network drew an unknown current at t = 0. The
   running tone loads Vref+ by less than the transformer's DC short does. And once the latches
   were set, the decoder's registers still came out of the operating point in any state, so that
   about 2.5 ns after the start latch A took an arbitrary code, whose load step left ff_hot with
   1.6 to 2.2 mV of drift. The bench now starts with the clock high, sets latch A of every cell
   and the master latch of every decoder register to midscale, measures the network from the
   pins with two operating points, and holds a common-mode current into the pins until the first
   sample reaches the outputs, so that the buffer starts at the record's mean load. The drift is
   now under 0.7 mV at every corner in both modes (``top_baseband`` and ``top_mixing``,
   schematic). The decoder's registers are named after the nets they drive so that the bench can
   reach them.

The figures depended on the solver settings
   At ``reltol`` 1e-3 with no step cap, mixing SFDR read 56.1 dBc at tt, better than the ideal
   record's 55.24, and bin 64 read -62.4 dBc. Runs at tt on the schematic with the first cut's
   drivers (scratch runs outside CI, 16 warm-up periods, no pre-run) against a reference at
   ``reltol`` 1e-4 with a 5 ps step cap gave:

   ====================  =======  =======  =======  =======  =======  ==========
   Setting               SFDR     SNDR     bin 19   bin 43   bin 64   run, s
   ====================  =======  =======  =======  =======  =======  ==========
   mixing, reference     55.07    49.57    -67.64   -60.84   -66.37   803
   1e-3, 20 ps           55.11    49.60    -66.32   -60.88   -65.38   324
   3e-4                  55.06    49.76    -66.31   -60.85   -65.53   481
   1e-3, trtol 1         55.10    49.66    -66.82   -61.41   -66.08   580
   1e-3, 40 ps           55.03    50.12    -70.81   -62.89   -64.84   395
   1e-3, 10 ps           55.09    49.65    -67.74   -62.21   -66.31   602
   2e-3, 10 ps           55.06    49.61    -67.64   -61.43   -66.51   582
   baseband, reference   56.36    51.47    -63.39   -68.78   -73.28   1003
   1e-3, 20 ps           56.73    51.58    -61.96   -68.30   -73.76   398
   5e-4, 20 ps           56.75    51.44    -61.91   -68.51   -73.12   471
   1e-3, 10 ps           56.35    51.46    -63.40   -68.78   -73.25   502
   2e-3, 10 ps           56.35    51.46    -63.40   -68.77   -73.60   583
   ====================  =======  =======  =======  =======  =======  ==========

   The step cap sets the accuracy, not ``reltol``: 20 ps held mixing mode but missed the
   baseband SFDR by 0.37 dB, and 10 ps held both modes within 0.04 dB at either ``reltol``. The
   times are single-thread analysis times with four to eight runs sharing the machine, which
   doubles them: the same 2e-3 and 10 ps run took 293 s with two runs on the machine. Device
   bypass (``bypass=1``) saved 10 % but moved mixing SNDR by 1 dB and Vref+ by 20 mV over the
   record, so it is not used. CI runs at ``reltol`` 2e-3 with a 10 ps step cap.
   ``make convergence`` runs the reference and the CI setting on the current design at tt in
   both modes and fails when SFDR or SNDR differ by more than 0.2 dB or a watched bin by more
   than 2 dB.

   On the drawn core (extracted, stage 1 of the drivers doubled, before the binary drivers were
   drawn apart; build of commit a5f0e38) the reference runs of ``make convergence``
   (``build/signoff/convergence/reference``) against the CI setting's runs on the same build
   (``build/signoff/s1top``), compared by ``scripts/compare_runs.tcl`` at tt, gave:

   ============  ==========  ==========  ==========  ==========  ==========
   Mode          SFDR, dBc   SNDR, dB    bin 19      bin 43      bin 64
   ============  ==========  ==========  ==========  ==========  ==========
   baseband      56.836      51.083      -64.355     -68.809     -81.772
   CI setting    56.831      51.062      -64.146     -68.779     -81.454
   mixing        54.191      48.532      -65.897     -62.230     -63.258
   CI setting    54.137      48.507      -65.858     -62.286     -63.159
   ============  ==========  ==========  ==========  ==========  ==========

   The CI setting lies within 0.054 dB of the reference in SFDR and SNDR and within 0.32 dB in
   the watched bins, inside the 0.2 and 2 dB that the target allows.

The solver setting was lost at each reset
   With ``reltol`` set by the control block's ``option`` command, the runs took as long as the
   reference. ``reset`` (after ``alterparam``) restores the options of the deck's own ``.option``
   cards, which carry signoff's ``reltol`` of 1e-4, although ``option`` still printed 1e-3. A
   200 ns test deck took 2087 Newton iterations either way, and 831 with the option set again
   after the reset. The control block now sets it after every ``reset``.

The warm-up current was set at tt for every corner
   The common-mode current that brings the buffer to the record's mean load came from a load
   fraction measured at tt. With the resized drivers, which put 4.4 mA of switching current on
   Vref+ (8.6 mA once the first drawn core's wiring was added), the mixing record drifted 9.4 mV
   at tt, and on the first cut the slow crossed corner (ss, -40 C, 1.62 V, low passives) had
   drifted 5.6 mV. The bench now finds the current at its own corner, in two levels: one at the
   operating point, which sets the loop's state, and one from the first clock edge until the
   first sample reaches the outputs, while the cells already switch in mixing mode but the
   outputs still hold midscale.

   Both levels come from a pre-run of the whole circuit from the operating point. Over a window
   the load less the operating point's is gm times the pass gate's fall less the decap's
   current, where gm is the network's slope over the gate's slope between two operating points.
   The decap's mean current is C (V(end) - V(start)) / T with each V averaged over one clock
   period. The record window is the fewest whole cycles of the 2 f0 load ripple that last 20 ns,
   and the early window three periods of midscale. Several things went wrong on the way:

   * Without the second level Vref+ dipped 3 mV in the first 10 ns.
   * The operating points behind the gate's slope ignored the ``.ic`` on the latches and
     registers, so the gate they gave belonged to another state, and secant steps on them
     diverged. Every such point is now the start of a 1 ps transient.
   * A correction of several milliamperes stretched the gate's slope, taken over 1 mA, too far;
     secant steps on operating points now follow a correction larger than 0.1 mA.
   * With only the first guess the pre-run's Vref+ fell 46 mV on the first drawn core, where the
     network's load (which follows Vref+) and the decap's nominal 2.09 nF (11 % off at the cap
     corners) were both far out. The load is now referred back to the starting Vref+, and a
     second pre-run with both levels set takes out most of what the first one leaves.
   * A record window of one 2 f0 cycle (5.3 ns in baseband) sat on the record's onset and set
     the level 0.04 mA low, which drifted -1.27 mV at tt in baseband.

   About 0.1 mA of load error puts Vref+ 2 mV off within 40 to 80 ns (the loop's fast path with
   the Miller coupling has a time constant near 37 ns), so the levels must be right to about
   that. The record keeps 24 warm-up periods, because with 8 the record still settled by 0.6 mV
   over its first 70 ns. ``make warmup`` compares the figures with a 1 us warm-up.

Vref+ drifted past 1 mV at ff_hot in mixing mode on the drawn core
   In the clean-clone run of ``make test`` on the first drawn core with matched unary switch
   nodes, ``top_mixing`` at ff_hot drifted -1.14 mV over the record and the measurement refused
   it. The pre-run took the decap at its nominal 2.09 nF, and ff_hot has the kit's low cap
   corner, 11 % less. The decap's value now follows the corner's MIM density, which took that
   run to -0.81 mV. It is now computed by the kit's own formula (the density times each unit's
   sides grown by the corner's ``dw``), 0.4 % closer at the low cap corner. A first version of
   that formula carried a stray factor of 1e-12, which left the decap's current out of the
   pre-run, and the clean-clone run of ``make test`` refused every top-level run at tt (-6.1 mV
   in mixing mode, -1.3 mV in baseband). Moving the record window to start at 12.5 ns, clear of the step in the pins'
   common mode when the early level ends, made it worse (-0.98 mV at ff_hot and -0.54 at tt) and
   was dropped. With stage 1 of the drivers doubled the drift is -0.34, -0.08 and -0.69 mV in
   mixing mode and -0.08, -0.05 and -0.14 mV in baseband at tt, ss_cold and ff_hot
   (``top_mixing`` and ``top_baseband``, ``build/signoff/s1top``, extracted core, before the
   binary drivers' wiring was scaled). Most of what is left at ff_hot is a slow fall of Vref+
   through the record, about 0.7 mV over its 160 ns, with the 2 f0 ripple on top: the four-period
   means at the record's two ends sit an eighth of a ripple cycle apart.

   ``make warmup`` compares these runs with a start of 400 warm-up periods (1 us) and no pre-run,
   which lets the loop settle by itself. Its long half (``build/signoff/warmup/long``, 24 to
   30 minutes a run) against the calibrated runs on the same build (``build/signoff/s1top``),
   compared by ``scripts/compare_runs.tcl`` with 0.3 dB on SFDR and SNDR and 2 dB on the watched
   bins, gave:

   ========================  ========  ========  ========  ========
   Figure                    tt, long  tt        ff_hot,   ff_hot
                                                 long
   ========================  ========  ========  ========  ========
   Baseband SFDR, dBc        56.828    56.831    56.808    56.807
   Baseband SNDR, dB         51.066    51.062    51.175    51.171
   Mixing SFDR, dBc          54.172    54.137    54.339    54.305
   Mixing SNDR, dB           48.493    48.507    48.513    48.471
   Mixing bin 64, dBc        -62.691   -63.159   -64.719   -63.870
   ========================  ========  ========  ========  ========

   The calibrated start lies within 0.042 dB of the long one in SFDR and SNDR and within
   0.85 dB in every watched bin (bin 64 at ff_hot in mixing mode is the largest). The long runs
   drift 0.43 and 0.49 mV in baseband and under 0.03 mV in mixing mode, so in baseband the loop
   had still not quite settled after 1 us.

A top-level run against its 10 minute budget
   An earlier clean-clone run of ``make test`` took 13.5 to 16 minutes a top-level run. The levers
   in use are the core's transistors merged from Magic's 5,134 fingers to 336 instances, the
   calibrated start, which needs 24 warm-up periods in place of a long settle, and the solver
   settings that the convergence run chose (``reltol`` 2e-3 with a 10 ps step cap). In two
   clean-clone runs of ``make test`` on the same design, eight simulations at once on eight
   cores, the six top-level runs took 6.8 to 7.4 minutes (commit b762ce2) and 10.8 to 12.2
   minutes (commit e3e7aef, whose only change is in the driver bench) from the start of a run's
   deck to the end of its log. The same simulations taking 60 % longer points to the machine's
   speed, not the design; the budget is met in one run and missed in the other, so it stays on
   the pending list with both figures.


Core layout
-----------

Stage 1 of every driver shorted to vss
   Tcl divides integers as integers. The table gives the stage 1 widths as ``1`` and ``2``, so
   the pitch of the metal2 bars over those devices came out as zero and their source and drain
   bars were drawn at one height. The pitch is now computed in floating point.

The resistors vanished from the extraction
   With ``gds write`` ahead of ``extract all``, Magic's extraction held none of the 648
   ``res_high_po`` devices. The extraction script now extracts first and writes the GDS last.

Notched metal3 at the binary feeds
   The jogs of the binary cells' feeds ended at the centre of the track they turned from, which
   left a 0.15 um notch (met3.1, 10 in Magic's rules, 20 in the kit's KLayout deck). Both ends now
   run half a width past the corner.

The dummy rows floated
   The dummy units were shorted one by one, but the units of the dummy rows were not joined to
   each other, so those rows and the inner dummies were nets with capacitance only. The weights
   bench then found a singular matrix and fell back to ngspice's transient operating point. Each
   dummy row is now one metal1 line from end to end, tied to the spines and to vss.

The outer channel tracks were lighter
   The first and last tracks of the switch node channel had one neighbour instead of two, so the
   swp node of slice 0 had 269 fF against 301 to 312 fF for the other unary cells. A vss track on
   each side of the channel brings the spread of the unary cells to 20 fF on swp (294 to 314 fF)
   and 17 fF on swn (263 to 280 fF), about 0.7 ps at the switch's 37 ohm (Magic's extraction
   of the drawn core with the first cut's drivers). With the resized drivers the unary cells
   span 345 to 365 fF on swp and 313 to 330 fF on swn, about 0.4 ps at the 18 ohm of a w16
   switch (Magic's extraction, ``make core-netlist``).

The resized drivers had no room for their stage-2 bars
   The script joins the strips of each net by a metal2 bar across the device, which takes about
   0.5 um of width a net. A stage-2 row of a lighter weight carries three nets (its rail,
   ``stage2`` and ``dummy``) on slices of 0.7 um (nfet) and 1.3 um (pfet), so the nfet had room
   for only one. In a device narrower than 1.5 um every strip now drops on metal2 below the
   device to a metal1 bar at the level of its net, the rail nearest and the stage output lowest,
   so that no drop passes a via stack up to a track. The bottom gate bar climbs to the top one
   beside the device, because the drops cross it.

The first stage reached its rails only through the wells
   With the gate loads in rows of their own (see below), the stage rows grew taller than the
   metal4 stack under the switches (the vss strap and its tree), and the pre-driver straps at
   its foot landed among the stage rows. The supply lines at the column edges started at their
   straps, so stage 1 of every chain was fed only through its well taps, and signoff's LVS
   refused it. The lines now start at the lowest row whatever the height of the stack.

Metal2 notches beside the drop vias
   The via stack of a drop bar sat 0.095 um from the next drop of its own net, and its 0.37 um
   pad left a 0.025 um notch against the 0.32 um bar (m2.2, 152 places in the kit's KLayout deck,
   1,216 in Magic's rules). A metal2 strip as tall as the pad now joins them.

Gate loads in rows of their own wasted height
   The gate loads were first drawn as two rows of their own between stage 2 and stage 3. Only
   the four binary drivers have any, so every w16 chain carried an empty band 15.6 um high. The
   gate loads now stand in the stage-3 row in place of the units that a lighter weight lacks,
   with their gate bars split from those of stage 3, so every weight draws 16 fingers there.
   That saved 6.1 um. The rest of the band now lies below stage 1, because the metal4 of the
   vss strap and its tree under the switches needs 54 um. The core is 558.8 x 317.9 um (GDS
   bounding box), against 558.8 x 300.5 um with the first cut's drivers.

Gate loads in LVS
   netgen drops a transistor as a shorted dummy only when all four of its terminals share a net
   (the kit's netgen setup with ``ignore shorted``, run on a four-device test netlist). A gate
   load keeps its gate on ``dummy_p`` or ``dummy_n``, so LVS compares it like any other device,
   and the netlists that signoff hands netgen hold all 16 groups on both sides. With the 15 pfet
   and 15 nfet gate loads of w1 left out of the layout, ``signoff run signoff/core.toml --only
   lvs`` fails with 166 nfet groups in the layout against 168 in the schematic.

Switch nodes far heavier than their cells
   On the first drawn core the cells' edges spread by 142 ps at tt (``edge_span``, ``cell_edges``
   on the extracted core): cells 0 to 14 crossed at 843 to 849 ps after the clk_in edge, w8 at
   859, w4 at 879, w2 at 916 and w1 at 984 ps. ``top_mixing`` took 80.7 mW at tt, with about
   8.6 mA of Vref+ current charging switch nodes against 4.4 mA on the schematic core. The 38
   switch node wires ran side by side in one channel below the arrays, so each unary node
   carried 300 to 365 fF, 140 to 210 fF of it to other switch nodes, and the binary nodes 200 to
   290 fF, while their switches are sized for 8 to 1 units. The ``q`` and ``q_b`` inputs carried
   4.6 to 6.4 fF.

   The arrays now stand side by side, mirrored about the axis, with the binary row next to the
   drivers and each binary driver under its own units, so a binary node is its strap and a short
   drop. A unary node climbs on a spine through its array to its own track above it and comes
   back down on a leg. Tracks and legs alternate between metal3 and metal4, spines cross tracks
   on metal5, and no two switch node wires of one layer run side by side within Magic's 8 um
   halo. The track ends are placed from a capacitance estimate so that the unary nodes come out
   equal. Wires that carry the units' current are 0.8 to 2.5 um wide for their resistance, and
   w8 and w4 get a metal1 matching wire. The channel under the arrays is gone. Magic's
   extraction (``make core-netlist``), both sides alike:

   ==========================================  ==============  ===============
   Figure                                      First drawn     Now
   ==========================================  ==============  ===============
   unary switch node, fF                       300 to 365      202.1 to 205.7
   unary node to all other switch nodes, fF    140 to 210      14 to 18
   unary node to one other node, worst, %      11.5 to 16.0    1.13 to 1.26
   w8, w4, w2, w1 switch node, fF              200 to 290      99.8, 50.3,
                                                               24.5, 13.8 to 14.0
   the same over weight / 16 of a unary node   1.7, 3.4,       0.98, 0.99,
                                               5.0, 9.3        0.96, 1.08 to 1.10
   all 38 switch nodes, pF                     11.9            6.5
   ``q`` and ``q_b``, fF                       4.6 to 6.4      10.20 to 10.27
   ==========================================  ==============  ===============

   The ``q`` inputs now cross the same metal4 in every chain, but more of it, because the vss
   feed has a third level under the stage rows to reach eight feeds along the wider row. The
   edges on the extracted core (``cell_edges``, ``build/signoff/layout4/edges``):

   ====================================  ==============  ================  ==============
   Figure                                tt              ss_cold           ff_hot
   ====================================  ==============  ================  ==============
   cells 0 to 14, ps                     845.3 to 846.1  1144.4 to         692.4 to 693.0
                                                         1146.5
   w8, w4, w2, w1, ps                    847.8, 855.5,   1148.6, 1159.8,   694.4, 700.3,
                                         869.3, 901.7    1180.0, 1228.1    710.8, 735.3
   ``edge_span``, ps                     56.8            84.4              43.5
   ====================================  ==============  ================  ==============

   ``static`` at tt on the extracted core reads an INL of 0.025 LSB, a DNL of 0.0012 LSB and an
   output resistance span of 0.103 % (``build/signoff/layout4/static``), and ``top_mixing`` at
   tt takes 75.6 mW against 80.7 mW, with a mixing SFDR of 54.2 dBc and bin 64 at -63.3 dBc
   (``build/signoff/layout4/mixing``). The unary cells now switch within 1 ps of each other;
   the binary cells still lag (next entry).

The binary drivers' own nets did not scale
   With their switch nodes at their weight's share, the binary cells still lagged the unary
   ones by 2 to 56 ps at tt. The stage-2 output and the switch gate of every chain ran on tracks
   that span the device rows, with bars across the rows. A unary driver shares that wiring
   among 16 slices, a binary one among fewer, so in w1 one stage-2 slice drove five times its
   share. Scaling the capacitors of those two nets to the weight's share in a copy of the
   extracted netlist brought the span at tt from 62.1 to 5.3 ps (``build/signoff/layout4``).

   A lighter weight now draws its units apart. Stage 2, stage 3 and the switch of each unit
   stand side by side in the stage-3 rows, and each stage reaches the next on a short metal2
   link, as a unary slice reaches its own over a sixteenth of the tracks. The stage-2 rows keep
   only the slices of the missing units, and their gate loads move up to the switch rows. Stage 1
   reaches the units on a metal2 branch under a slot in the vss strap. Magic's extraction, the
   ``swp`` chains, in fF, against the weight's share of the unary chain:

   ======  =================  =================  ===============  ===============
   Weight  Net                Tracks (before)    Units apart      Share
   ======  =================  =================  ===============  ===============
   w8      stage 2, gate      20.8, 41.7         18.2, 38.0       18.7, 39.0
   w4      stage 2, gate      15.0, 24.7         10.5, 20.5       9.4, 19.5
   w2      stage 2, gate      12.2, 16.7         5.4, 11.5        4.7, 9.8
   w1      stage 2, gate      10.6, 14.4         2.5, 6.7         2.3, 4.9
   ======  =================  =================  ===============  ===============

   Stage 1 of a lighter weight now carries its branch to the units and is 4 to 9 % over the
   unary chain's 19.8 fF. The switch nodes of w8 and w4 are trimmed back to their share by
   their matching wires (140 and 22 um), and a slot in the vss strap over the switch node and
   gate of w2 and w1 took 0.9 fF off their switch nodes. The units of w2 and w4 still carry
   12 to 18 % more than their share on stage 2, because their stage-3 devices have gate pads at
   both ends (the generator alternates them on every multi-finger device), so the link must
   span both stage-3 rows.

A single finger carries a whole drain strip
   In a row of 16 fingers every drain strip serves two fingers, and a single finger has one of
   its own. In Magic's extraction of one generated 6.5 um pfet, the drain strip of a single
   finger carries 1.87 fF, against 1.1 fF a finger in a row of 16, and a 3.25 um nfet 0.95 fF
   against 0.55 fF. The single-finger devices of w1 (stage 2, stage 3 and the nfet switch) are
   now generated with metal1 over the centre 20 % of their drain strip only, which brings the
   pfet's strip to 1.12 fF, and are wired at the strip centre. That took the w1 gate from 7.9 to
   6.7 fF and its stage 2 from 2.64 to 2.46 fF, and moved w1's later edge from 15.5 to 12.1 ps
   after the earliest unary edge at tt (``cell_edges``, ``build/signoff/layout5/s1`` and ``v1``,
   extracted core). The drain junctions (``ad``, ``as``) of those devices stay twice a unary
   finger's, because the diffusion is the same.

The binary cells trail the unary ones
   The row ``edge_span`` (2 ps) is not met. Experiments on copies of the extracted netlist at tt,
   with the capacitors of one net scaled (``cell_edges``, ``build/signoff/layout5/expA`` to
   ``expJ``, on the first drawing of the units apart), give the edge's sensitivity to each net.
   A fF on stage 2 of w1 moves its edge by 6.8 ps, on stage 1 (of w8) by 1.9 ps, on ``q`` by
   1.6 ps, on the gate by 1.8 ps, on the switch node by 0.75 ps, and on the net of the missing units'
   slices by 0.2 ps. With all four nets of every binary chain scaled to their exact share, w8,
   w4 and w2 switched within 0.4 ps of the unary cells and w1 3.4 ps after them, which we put
   down to the doubled junctions of its single fingers (``expA``).

   Since ``q`` and stage 1 carry the whole chain, they are the strongest trim. The ``q`` input of
   a lighter weight runs on 0.14 um metal2 for 25 um (w8) or 30 um (w4, w2, w1) below the stage
   rows, which takes it from 10.2 to 8.2 to 8.7 fF. The attempts, each on the extracted core
   (``cell_edges``, ``--samples 0``):

   =====================================================  ======  =======  ======  =======================================
   Attempt                                                tt      ss_cold  ff_hot  Run
   =====================================================  ======  =======  ======  =======================================
   tracks across the rows (before)                        56.8    84.4     43.5    ``build/signoff/layout4/edges``
   units apart                                            16.4                     ``build/signoff/layout5/wip_tt``
   slots, narrower links, matching wires trimmed          15.5    23.4     11.8    ``build/signoff/layout5/edges``
   metal1 at the strip centre on the single fingers       12.1                     ``build/signoff/layout5/v1``
   lighter ``q`` on the binary cells                      9.76    15.63    7.29    ``build/signoff/layout5/edges_final``
   =====================================================  ======  =======  ======  =======================================

   In the last, w8, w4, w2 and w1 switch 0.6, 3.6, 5.2 and 9.8 ps after the earliest unary edge
   at tt. The rest is per-unit wiring that a lighter weight cannot share (stage 2 of w4 and w2,
   the gates of w2 and w1, the switch node of w1) and the junctions of w1's single fingers,
   about 3.4 ps of w1's lag. The ``q`` trim has no more room, because the band below the stage
   rows is 31 um high. Closing the rest needs the stage-3 and switch gates of w2 and w1 drawn
   with a shorter link, or stronger stage-2 slices in the binary drivers' schematic.

   The unary cells are unchanged by all this. Their random sigma at the switch nodes is 1.39,
   1.03 and 1.42 ps in the three mismatch samples at tt (``unary_sigma``,
   ``build/signoff/layout5/sigma_final``), and ``static`` at tt reads an INL of 0.025 LSB, a DNL
   of 0.0012 LSB and an output resistance span of 0.103 % (``build/signoff/layout5/static_final``).
   With the cell-delay fault applied to a copy, the span at tt is 175.0 ps against 9.76 ps
   without it, but the row fails on the clean tree too.

The first spine shorted the switch gate
   The spine started 0.5 um below the top of the last pfet row, where the gate track of the
   switch ends, and the extraction merged the two nets (a unary node read 270 fF, 19 fF of it to
   ``vdda`` through the gate's stage 3). The switch node now turns to the centre of its column
   1 um above the top row.

Neighbouring unary nodes couple by 1.1 to 1.3 %
   The target is 1 % of a node's own capacitance for any other node. The extraction gives
   1.13 to 1.26 % for each unary node to its neighbour in group order and at most 0.59 % to any
   other unary node. Routing only cells 0 and 1 gave 0.80 fF with the spines alone, 1.44 fF with
   their tracks and 2.29 fF with their legs. About 0.4 fF of each half comes from the heads of one
   unit row facing those of the next, which the tree's metal2 between the rows does not screen,
   and 0.6 fF from the neighbouring tracks. A metal1 vss line between the rows took the heads'
   share from 0.40 to 0.21 fF but added 10 fF to every node, and a row pitch of 6 um took it to
   0.33 fF; neither is kept. Necking the metal4 tracks where the metal5 spines cross them
   brought the pairs whose spine crosses such a track from 3.2 to 2.9 fF.

Switch node wiring resistance
   The extraction holds no resistance, so ``layout/wiring.md`` computes the series resistance
   from each switch to its units' tops from the drawn sizes. The unary cells read 6.35 to
   11.0 ohm (0.80 to 1.38 % of a cell), w8 10.6, w4 5.4, w2 6.9 and w1 4.7 ohm. Taken as
   weight errors, these give an INL of about 0.17 LSB and a DNL of about 0.15 LSB (a
   calculation from that table, not a simulation), mostly from where each spine and leg lands
   on its strap. Equal unary
   resistance (a narrow metal2 ballast at each driver) together with a series wire for the binary
   cells in proportion to their weight would remove it; neither is drawn yet.


Crossed corners
---------------

``make crossed`` runs each block's shortest bench and the whole circuit once at the three
crossings that the specification's ranges allow and the locked corners leave out: ss, -40 C,
1.62 V with resistors and capacitors low (``ss_cold_low``); ff, 85 C, 1.62 V with them high
(``ff_hot_low``); and ff, -40 C, 1.98 V with them low (``ff_cold``). The rows' limits are those
of the locked corners. The table gives the run on the build of commit a5f0e38 (extracted core
with stage 1 doubled, before the binary drivers were drawn apart, ``build/signoff/crossed``),
except ``cell_edges``, which was run again on the build with the binary drivers drawn apart
(commit c556227, ``build/signoff/crossed_edges``), ``driver``, run again with the bench's copy of
the cell's output stage as drawn (``build/signoff/drvfix_x``), and ``static`` at ``ff_cold``
(below).

=====================================  ===========  ==========  ========  ===============
Figure (bench)                         ss_cold_low  ff_hot_low  ff_cold   Row's limit
=====================================  ===========  ==========  ========  ===============
Loop phase margin, deg (vref_loop)     72.99        72.71       71.81     at least 50
Zout at 87.5 MHz, ohm (vref_loop)      0.98         0.77        0.98      (none)
DC error, % (vref_loop)                0.088        0.486       0.150     at most 1
Start-up, us (vref_startup)            0.38         0.70        0.58      at most 10
Noise SNR, dB (noise)                  91.38        88.58       91.30     at least 60
INL, LSB (static)                      0.0097       0.046       0.026     at most 0.5
DNL, LSB (static)                      0.0006       0.0023      0.0063    at most 0.5
Output resistance span, % (static)     0.039        0.249       0.504     at most 1
Switch on-resistance, % (driver)       4.54         2.32        2.87      at most 5
P against N, % (driver)                41.2         41.1        31.4      at most 10
Switch gate edge, ps (driver)          62.2         54.1        37.9      at most 80
Delay span of weights, ps (driver)     0.029        0.057       0.072     at most 2
Rise against fall, ps (driver)         14.3         1.3         23.5      at most 20
Driver power, mW (driver)              33.1         37.4        49.4      30 at tt
Glitch, mixing, toggling, V ps         0.299        0.200       0.173     (none)
Latch A hold, ps (cell_edges)          307.0        196.7       136.0     at least 100
Edge span, ps (cell_edges)             13.8         8.8         6.5       at most 2
Baseband SFDR, dBc (top_baseband)      57.19        56.73       56.79     at least 48
Baseband SNDR, dB                      50.87        51.01       51.18     (none)
Vref+ drift, mV, baseband              -0.66        0.14        -0.41     refused past 1
Mixing SFDR, dBc (top_mixing)          53.98        54.05       54.41     at least 45
Mixing SNDR, dB (top_mixing)           48.33        48.26       48.61     at least 43.9
Vref+ drift, mV, mixing                -0.21        -0.61       -0.01     refused past 1
=====================================  ===========  ==========  ========  ===============

Every block works at the three crossings, and the whole circuit meets its SFDR and SNDR rows
there with a settled start. What misses:

* P against N on-resistance, as at the locked corners (``switch_match`` is on the pending list).
* Rise against fall at the switch nodes, 23.5 ps at ``ff_cold`` against the 20 ps that the row
  ``driver_rise_fall`` holds at the locked corners (9.2 to 14.3 ps there; the driver rows of the
  table come from the bench with the cell's output stage as drawn, ``build/signoff/drvfix_x``).
  Its cause is that of ``switch_match``: the pfet's gate drive is Vref+ at every corner, while
  the nfet's follows the supply, so 1.98 V speeds the fall at ff. It is listed on the
  pending list with its figure.
* The edge span, as at the locked corners.
* ``static`` at ``ff_cold`` gave no figure: the first sample of the bench was the operating
  point itself, where Vref+ sat 43 mV low at that corner, so the pin resistance at code 0 came
  out negative and the measurement refused it. The bench now holds code 0 for one more hold
  from the operating point and samples from the end of it. At tt the figures did not move
  (INL 0.0250 LSB, span 0.103 %, ``build/signoff/static_fix``, extracted core), and at
  ``ff_cold`` it gives the column above (``build/signoff/static_fix_x2``, the build of commit
  a5f0e38); the other two crossed columns come from the bench before this change. ``static``
  took 24 to 27 minutes at ``ff_cold`` against about 1.5 at tt.
