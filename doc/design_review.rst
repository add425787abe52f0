Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the specification and the plan. They worked concrete cases by reading and arithmetic, and reported
only faults they could show. A second reading of the plan added cases C1 to C4. The plan for the
drawn core, the model and the decoder flow was reviewed the same way once the first cut existed
(R9 to R13), and the first cut itself was reviewed from its netlists, benches and the records of a
clean-clone CI run (D1 to D5). The table keeps each finding with its failing case, the fix and the
test or run that covers it. "Open" means that the part which covers the case is not built yet, and
the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In mixing mode the 3 to 3.5 mA code-dependent Vref+ current sits at 2 f0 = 87.5 MHz. With
       700 pF of decap the ripple is 8 to 10 mV and its product with the image lands on bin 43 at
       about -50 dBc, and near 47 dBc SFDR at ff_hot.
     - Decap of at least 1.7 nF at the low cap corner (``cap_mim_m3_1`` with ``cap_mim_m3_2``
       stacked), so that the impedance at 87.5 MHz is at most 1.1 ohm.
     - ``vref_loop`` prints ``zout_87m5_ohm`` at every corner. ``top_mixing`` prints
       ``vref_ripple_mv`` and ``bin43_dbc``.
   * - R2
     - high
     - With a 0.5 mA bleed the light-load output pole falls to about 1 MHz and the phase margin at
       0 mA to 36 to 42 degrees.
     - Bleed of 3 mA, Miller compensation, UGF 0.7 to 1.5 MHz, pass device sized for the full load.
     - ``vref_loop`` prints ``pm_deg``, ``ugf_mhz`` and ``p2_mhz`` at 0, 1, 5, 10 and 15 mA at every
       corner (row ``vref_phase_margin``).
   * - R3
     - high
     - The operating point loads Vref+ by about 12 mA, the running tone by 9 to 9.7 mA. Vref+ starts
       30 to 110 mV off and recovers in about 1 us, so the record carries skirts and the power reads
       high.
     - Each top-level run starts with the Vref+ buffer at the record's mean load, and the
       measurement refuses a figure when Vref+ drifts more than 1 mV over the record.
     - ``himix.spectrum`` refuses a drifting record (test ``test_drift_over_the_limit_is_refused``).
       Both top-level benches print ``vref_drift_mv`` at every corner. The long warm-up run kept as a
       make target is not built yet.
   * - R4
     - high
     - A 5 ps delay on cells 8 to 14 leaves a tone at fs (bin 64) of -48 dBc in mixing mode, and more
       at ss_cold.
     - Cells j and 14 - j at equal depth of the clock tree: the level ``cells`` holds the clock
       buffer, four clock trees with wire estimates and the 19 cells, every slot 300 um of wire from
       the root. The model (open) takes 19 per-cell edge times from ``cell_edges``.
     - ``top_mixing`` prints ``bin64_dbc`` at every corner. ``cell_edges`` holds the span of the
       cells' edge times (row ``edge_span``) and the unary cells' random sigma (row
       ``unary_sigma``). The planted fault ``cell_delay`` takes the clocks of cells 8 to 14 from a
       later tap and must fail ``edge_span``, which is shorter to run than ``sfdr_mixing`` (R10).
   * - R5
     - medium
     - A latch that opens on the edge that deselects it races the selector, so ``q`` glitches when
       the data changes.
     - Latches run on ``clk_latch``, about two gate delays behind the selector's clock.
     - ``make glitch`` (bench ``cell_glitch`` at ff_hot and ss_cold, both modes, toggling against
       constant data); the result is in the design notes.
   * - R6
     - medium
     - The stimulus phase pi/64 put the record's largest quantization spur into the third-harmonic
       bins 19 and 43.
     - Phase pi/128.
     - The tests of ``himix.spectrum`` reproduce the ideal record's figures. The top-level benches
       print ``bin19_dbc`` and ``bin43_dbc``.
   * - R7
     - medium
     - Two tones make the Vref+ current beat at their spacing, where only the loop and the decap hold
       Vref+, so IM3 from Vref+ alone is about -32 to -38 dBc.
     - The two-tone test is defined and the model takes the Vref+ impedance over frequency. The
       stretch row is expected to stay unmet.
     - The model and its IM3 bench (open).
   * - R8
     - medium
     - At 1.60 V the kit's flip-flops are slower cold than hot by more than the 5 % derate.
     - The decoder is timed for setup at both slow corners and for hold at the fast one.
     - The decoder flow (open).
   * - C1
     - high
     - Point sampling at 32 points a period can miss a 10 ps skew between cells on edges shorter
       than the 78 ps between points, so bin 64 looks clean where it should be -42 dBc.
     - Each of the 2048 points is the mean of the waveform over its 1/32 period, integrated from
       the simulator's own time points.
     - Tests ``test_skew_on_fast_edges_is_seen`` and ``test_skew_scales_with_delay``.
   * - C2
     - high
     - In mixing mode at midscale, slow transistors, 1.62 V and low resistors, the network, the bleed
       and the switching charge of the switch outputs draw about 21 mA, more than the pass device
       was sized for, while no row holds Vref+ to 1.2 V.
     - The pass device is sized for 22 mA at ss, 1.62 V, -40 C. ``vref_loop`` prints
       ``vref_error_pct`` at 0, 1, 5, 10, 15 and 22 mA, held by the row ``vref_dc_error``.
     - Row ``vref_dc_error`` at every corner.
   * - C3
     - medium
     - ``code`` is sampled on ``clk_dig``, which is not a pin, and neither its phase to ``clk_in``
       nor to the cell clocks was bounded. A user launching ``code`` on the rising edge of
       ``clk_in`` can break hold at the slow corner.
     - Setup and hold of ``code`` and ``rst_n`` are given at ``clk_in`` in the README, and
       ``clk_dig`` is bounded against ``clk`` and ``clk_latch``.
     - ``cell_glitch`` prints the clock phases. The flow constraints and a routed decoder at top
       level are open.
   * - C4
     - medium
     - The static bench measures the output resistance with the 100 ohm load in parallel, which
       halves the span, so a DAC span of 1.9 % reads 0.94 %.
     - The load's conductance is subtracted before the span is taken.
     - Test of ``himix.static`` with a DAC resistance that varies by 1.9 %.
   * - R9
     - high
     - Magic extracts every gate finger as a device, which takes the drivers from 320 instances to
       about 2,900 and a top-level run to 30 minutes or more.
     - The top level simulates the project's own netlist of the extracted core, with each
       transistor's fingers merged into one instance with ``m``, all of Magic's capacitance kept and
       every unit resistor its own instance.
     - ``make core-netlist`` (``layout/merge_fingers.py``, tests in ``tests/test_merge.py``) and the
       ``[[cell]]`` core of ``signoff/himix.toml``. Device count and top-level run time are in the
       README.
   * - R10
     - high
     - Top-level runs for every row, the model and a fault aimed at ``sfdr_mixing`` need more CPU time
       than CI has, and the cell-delay fault cannot be aimed at a block bench.
     - The clock buffer and the 19 cells form the level ``cells``, which the short bench
       ``cell_edges`` runs into the core. It holds the rows on the span and random sigma of the cells'
       edge times and is the target of the cell-delay fault.
     - ``cell_edges`` at every locked corner and in its mismatch run; the fault ``cell_delay``; the
       CI times in the README.
   * - R11
     - medium
     - A 0.69 um unit is extracted as ``res_high_po_0p69``, a behavioural resistor with a voltage
       coefficient and no temperature coefficient in ngspice, 52.6 ohm a side at tt.
     - The unit stays the generic ``res_high_po`` at W 0.5 um, painted by ``layout/core.tcl``.
     - LVS of ``signoff/core.toml``; ``static`` on the extracted core.
   * - R12
     - medium
     - The top-level benches set midscale by ``.ic`` on the decoder registers' inner nodes, which
       the flow renames.
     - The decoder's reset becomes asynchronous, held at t = 0.
     - Open: it comes with the decoder flow.
   * - R13
     - medium
     - At ss_cold ``clk_dig`` lags ``clk_in`` by 0.43 ns and the flow's clock tree adds more, so hold
       at ``clk_in`` is near zero before the derate.
     - Setup and hold are timed at all three Liberty corners with the built tree, and the pin window
       is restated from the routed timing.
     - Open: it comes with the decoder flow.
   * - D1
     - high
     - At ``reltol`` 1e-3 with no step cap the mixing SFDR read 1 dB above the ideal record and bin 64
       5 dB high, against ``reltol`` 1e-4.
     - CI settings chosen by a convergence run: ``reltol`` 2e-3 with a 10 ps step cap, within
       0.04 dB of ``reltol`` 1e-4 with a 5 ps cap in both modes at tt on the schematic, and
       within 0.054 dB (bins within 0.32 dB) on the extracted core.
     - ``make convergence`` (result in the design notes); the README's figures come from these
       settings.
   * - D2
     - high
     - ``clk_latch`` lagged ``clk`` by 111 ps at ff_hot, and at ff, -40 C, 1.98 V the decoder's output
       changed 54 ps after latch A closed. The row ``clk_dig_phase`` bounded only a proxy.
     - ``clk_dig`` is taken from the clock buffer's ``t2`` through three inverters, so it follows
       ``clk`` by 56 to 106 ps, and the row ``latch_hold`` holds the margin itself (the decoder
       output's change at the cell minus latch A closing, at least 100 ps) in place of
       ``clk_dig_phase``.
     - ``cell_edges`` at every locked corner (row ``latch_hold``, 153 ps at ff_hot with the
       extracted core) and once at ff, -40 C, 1.98 V in ``make crossed`` (136 ps).
   * - D3
     - medium
     - The warm-up current came from a load fraction measured at tt, which left the crossed corners
       drifting 2.5 to 5.6 mV and ff_hot near the 1 mV refusal.
     - Each run finds its own warm-up from a pre-run at its corner: two levels, one for the operating
       point and one for the time the cells switch before the first sample arrives.
     - ``top_baseband`` and ``top_mixing`` print the drift at every corner (at most 0.64 mV on
       the extracted core); ``make crossed`` runs them at the crossed corners (at most 0.66 mV);
       ``make warmup`` compares them with a 1 us warm-up (within 0.042 dB at tt and ff_hot). The
       last two are recorded in the design notes.
   * - D4
     - medium
     - The pfet switch was 6.9 % of its unit at ss_cold and 9.4 % at the slow crossed corner, with
       P against N at 949 against 585 ohm, and a side was 52.4 ohm at tt.
     - The pfet is 4 x 6.5 um a unit (4.54 % at the worst corner) and the unit resistor is
       17.605 um, so a side is 50 ohm at tt with the switch counted. P against N stays up to 41 %
       apart, because the pfet sees only Vref+ as its drive. That row is open with its three
       attempts.
     - ``driver`` at every locked corner (rows ``switch_ron`` and ``switch_match``) and at the
       crossed corners; ``static`` (row ``rout_span``).
   * - D5
     - medium
     - ``vref_loop`` and ``vref_startup`` never saw the core, no ``.noise`` estimate existed, the
       driver bench was not committed, and the MIM capacitors were larger than Magic draws.
     - Both Vref+ benches also hold the core with its drivers and the transformer. The bench
       ``noise`` estimates the output noise, the driver bench is ``driver``, and the decap and
       Miller capacitor are 30 um units (1.85 nF at the low cap corner).
     - ``vref_loop`` and ``vref_startup`` at every corner; ``noise`` (row ``noise_snr``);
       ``driver``.
