Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures
name the run that made them; all of them come from the schematic (xschem netlists and the
hand-written SPICE levels), none from a layout.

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
   ``q``'s excursion on the deselecting edge (V ps, ``cell_glitch``, schematic) is:

   ==========================  =======  ========
   Case                        ff_hot   ss_cold
   ==========================  =======  ========
   baseband, data toggling     0.126    0.163
   baseband, data constant     0.118    0.163
   mixing, data toggling       0.238    0.309
   mixing, data constant       0.000    0.000
   ==========================  =======  ========

   In mixing mode with toggling data ``q`` moves on that edge, and only its overshoot past the
   settled value is counted. The data-dependent part in baseband is under 0.1 V ps, about 0.1 %
   of one output edge, because latch A only opens after the selector has left it. The first cut
   read up to 0.570 V ps (mixing, toggling, ff_hot).

Switch drivers and core
-----------------------

Fingers moved a device out of its model bin
   With ``nf`` above 1, ngspice picked the bin from the total width and applied the size terms
   a finger, and aborted with "u0 is not positive". Every device is now one finger with ``mult``.

Slow switch gate edge
   A 3 um stage-3 pfet gave 85 to 88 ps gate edges. It is 3.5 um now, which gives 77.5 ps for
   w16 and 81 ps for w1 and w2 at tt, still 1 ps over the 80 ps budget for the two smallest.

The nfet switch was weaker than the pfet
   The kit figures (pfet about 9 times nfet) left the nfet 13 % weaker in the circuit. It is
   1.63 um a unit against 13 um of pfet, a ratio of 8, which matches both at 591 and 583 ohm a
   unit at tt.

Weights drift apart in delay
   w1 switches 5.8 ps later than w16 on the rising edge, more than the 2 ps span of the budget,
   although dummy inverters give stage 2 the same load in every weight. The dummies' outputs are
   unloaded, so their input capacitance is not that of a loaded stage 3. Open.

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
