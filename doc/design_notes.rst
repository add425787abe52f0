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
   of the drawn core).

