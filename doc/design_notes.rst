Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures
name the run that made them; all of them come from the schematic (xschem netlists and the
hand-written SPICE levels), none from a layout.

Clock buffer and cell
---------------------

clk_dig used up the decoder's setup margin
   ``clk_dig`` was first taken two inverters after ``clk`` and lagged it by 164 ps. It is now
   driven from the node before the ``clk`` driver, with a matching dummy on the ``clk_b`` side,
   and lags ``clk`` by 19 to 37 ps over the three corners (``cell_glitch`` at tt, ss_cold and
   ff_hot).

q rose later than it fell
   The selector's pass gates passed a high level more slowly than a low one, which gave 26 ps
   between rise and fall and 16 ps between ``q`` and ``q_b``. Widening the p side of the latch
   output buffers and of the selector to 3 um brought rise against fall to 1 to 8 ps.

clk and clk_b skew swung with one p/n ratio
   The two paths' pull-up and pull-down delays differ, and one weak cross-coupled pair could not
   hold them together. A second pair on the outputs and a trimmed p width in the stage before the
   drivers gave 3.7 ps at tt. The skew is still 6.6 ps at ss_cold and 5.3 ps at ff_hot against
   the 5 ps budget, because the pass gate that stands in for an inversion does not track an
   inverter over corners. A path of the same gates on both sides is the likely fix.

A cross-coupled pair on the first split pushed the duty cycle to 53.9 %
   It fought the always-on pass gate at ss_cold. It was removed.

A glitch measure read past the end of the run
   At ss_cold the window ran out of the transient, and the failed measure kept an old value
   (about 1270). The window is now 0.9 ns inside a 7.1 ns run.

Glitch at q on the deselecting edge
   ``make glitch`` runs one cell on its clock buffer, loaded by a w16 switch driver and its
   resistors, with data toggling every period against constant data, in both modes. The area of
   ``q``'s excursion on the deselecting edge (V ps, ``cell_glitch``, schematic) was:

   ==========================  =======  ========
   Case                        ff_hot   ss_cold
   ==========================  =======  ========
   baseband, data toggling     0.193    0.169
   baseband, data constant     0.101    0.169
   mixing, data toggling       0.570    0.214
   mixing, data constant       0.000    0.000
   ==========================  =======  ========

   In mixing mode with toggling data ``q`` moves on that edge, and only its overshoot past the
   settled value is counted. The data-dependent part in baseband is under 0.1 V ps, about 0.1 %
   of one output edge, because latch A only opens after the selector has left it.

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
1                   4               2         1                         ``stage1_p``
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

Stage 1 is 4/2 um, twice the first cut's, to keep a fanout of 5 into the 16 slices. It adds
about 5 fF to ``q``, which slows the cell's clock-to-q by about 5 ps at tt, the same in every
cell (``cell_glitch``, 133 ps against 128 ps with the first cut's drivers, schematic).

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
