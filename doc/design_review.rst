Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand against the requirements and the kit's model files. We keep its findings here with the fix we applied and the test or run that covers each one. "Not covered yet" means that no test or run of this repository checks the finding today.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sixteen bands over 6.4 to 10 GHz at tt miss 7.5 to 8.5 GHz at ss_hot and ff_cold, and the band step exceeds the fine range, so the fine search ends on a rail.
     - fatal
     - 32 bands spanning 5.8 to 10.6 GHz at tt, fine range of at least 5% of f, band step at most 60% of the fine range, ring loads in rppd.
     - ``osc`` rows at every corner, and our own row ``band_step`` on ``osc.band_step_max_pct``. The search that moves one band near a rail is in ``athwart/ring.py`` and runs in the ``lane`` bench. The logic and ``lock_time`` are not built yet.
   * - R2
     - Single-instance input pairs give about 14 mV of offset at the worst of 40 draws.
     - major
     - At least four separate npn13G2 instances per latch and CTLE input device, pad-to-latch DC gain of 2 or more, DAC of 40 mV or more input-referred, summing ahead of the buffer's gain.
     - Device counts in ``ctle_stage`` and ``cml_latch``. Gain and DAC range were run by hand at four corners (see the design notes). ``offset_residual`` is not covered yet, as the ``offset`` bench is not built.
   * - R3
     - A CTLE that clips at ss_hot boosts clipped runs against transitions.
     - major
     - Both CTLE stages linear over +-0.47 V at the pads, only the buffer limits.
     - ``ctle`` bench prints ``in_1db_mvppd`` at each corner. ``model_agreement`` is not covered yet.
   * - R4
     - A MOS tail in the 2.5 V tree sees 1.47 V, and an HBT mirror on a load node 2.4 V.
     - major
     - HBT tails, sinks and mirrors in the 2.5 V tree, MOS only behind an HBT cascode or a MIM capacitor.
     - ``athwart/limits.py`` with its tests. It runs as the post script of the ``ctle`` and ``return_loss`` decks at every corner, and in the ``osc`` bench at ff_cold and ss_hot. The ``deser``, ``sampler`` and ``divider`` benches do not call it yet.
   * - R5
     - Time-outs counted on ``clk_word`` stop with the clock they watch.
     - major
     - Sequencer and time-outs on ``clk_ref``, dead word clock flagged.
     - Not covered yet, as the logic is not built.
   * - R6
     - Without slaves the triple is valid together for about 16 ps.
     - major
     - Retiming slaves on all four samplers, align rank, decimator in the lane deck.
     - ``edge_path`` (``lane.triple_errors``) at tt.
   * - R7
     - The transistor lane compares bits before it has locked.
     - major
     - Proportional step of +-0.75%, ring started from an initial condition, ring table simulated with the lane's package and loads, lane fails when the ring is more than half a step off its table, comparison after a lock test and never before 400 UI.
     - ``prbs_typical`` and ``prbs_bits`` at tt, with the ring's error printed by the ``lane`` bench. ``prbs_corners`` is not met yet.
   * - R8
     - The energy budget leaves out the clock tree.
     - major
     - Clock tree budgeted with followers and loads.
     - ``energy`` at tt, with each block's current printed by the ``lane`` bench.
   * - R9
     - A whole-word deserialiser deck takes 30 to 60 minutes a corner.
     - major
     - The ``deser`` bench runs one slice a stream in parallel, and every bench records its CPU time.
     - CPU-time table in the README.
   * - R10
     - The voltage budget took the offset once off the peak-to-peak eye.
     - major
     - Twice the latch-referred residual is subtracted.
     - Not covered yet, as the model is not built.
   * - R11
     - The word is captured on the edge that launches it.
     - minor
     - Capture on the falling edge of ``clk_word``.
     - Not covered yet, as the logic and flow are not built.

Second review of the plan
-------------------------

A second set of cases was found by reading the plan and the specification. Each was checked against what is built today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The lane locks at -40 C and warms to 105 C on live traffic. The rppd loads and tf slow the ring by more than the fine code can follow from where the search left it, and the band is never changed after the search.
     - major
     - Size the fine range, or compensate the ring, so that any accepted code covers the drift over -40 to 105 C and +-5% vcc, checked in ``osc`` with process and band held. The tracking logic may also step the band.
     - Still open and listed (``case_warm_drift``).
   * - 2
     - An idle pattern that repeats every 16 bits makes the decimator see the same edges, one of them late by ISI, and the offset loop trims about 32 mV of ISI as offset.
     - major
     - Count rising and falling transitions apart and step the DAC only when both have a minimum count and lean the same way.
     - Not built yet (``case_repeating_idle``). The rule is part of the offset loop's description on the pending list.
   * - 3
     - A reversed or misread DAC code passes every row, because only one offset sign is ever applied and the trim search works with either polarity.
     - major
     - Simulate the buffer's signed offset at every code, use that curve in the model, fail when the offset loop times out, and apply both signs of input offset.
     - Partly handled. The ``lane`` bench simulates the latch input at codes -16 and +16 with the pads at rest and fails when the higher code does not raise it. The curve over every code, the model and the second sign of pad offset are still open and listed (``case_dac_polarity``).
   * - 4
     - A band step of 85% of the fine range passes the 10% overlap row, while the search moves between two bands until its time-out.
     - major
     - ``osc`` fails when the band step exceeds 60% of the fine range, and the search accepts the better of two bands instead of returning to one already tried.
     - Fixed in ``osc`` (our row ``band_step``). The logic's rule is not built yet (``case_band_return``).
   * - 5
     - The planned timing margin takes the width less jitter, while the row measures twice the lesser distance from the sampling instant to the bathtub edges. An eye that is asymmetric about the sampling instant passes the first and misses the second.
     - major
     - Compute both bathtub edges from the CDR's actual sampling instant, with static phase and quadrature error, and report twice the smaller distance.
     - Not built yet (``case_margin_instant``), as the model is not written.
