Design review
=============

We keep the findings of the plan's design review here, with the fix we applied and the test or run that covers each one. Where a finding is still open it says so and names its row on the pending list.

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
     - ``osc`` rows at every corner, our own row ``band_step`` on ``osc.band_step_max_pct``, and ``lock_time`` from the logic's band search on the model at every corner.
   * - R2
     - Single-instance input pairs give about 14 mV of offset at the worst of 40 draws.
     - major
     - At least four separate npn13G2 instances per latch and CTLE input device, pad-to-latch DC gain of 2 or more, DAC of 40 mV or more input-referred, summing ahead of the buffer's gain.
     - Device counts in ``ctle_stage`` and ``cml_latch``. ``offset_residual`` on the ``offset`` bench's 20 mismatch samples at tt, and ``make offset-corners`` outside CI at ss_hot and ff_cold.
   * - R3
     - A CTLE that clips at ss_hot boosts clipped runs against transitions.
     - major
     - Both CTLE stages linear over +-0.47 V at the pads, only the buffer limits.
     - ``ctle`` bench prints ``in_1db_mvppd`` at each corner, and ``model_agreement`` compares the model's eye with the lane's at every corner. The second stage limits at tt (see the design notes), which the model carries.
   * - R4
     - A MOS tail in the 2.5 V tree sees 1.47 V, and an HBT mirror on a load node 2.4 V.
     - major
     - HBT tails, sinks and mirrors in the 2.5 V tree, MOS only behind an HBT cascode or a MIM capacitor.
     - ``athwart/limits.py`` with its tests, run by every bench that carries a row at every corner it runs (see R18).
   * - R5
     - Time-outs counted on ``clk_word`` stop with the clock they watch.
     - major
     - Sequencer and time-outs on ``clk_ref``, dead word clock flagged.
     - The ``logic`` bench's stopped word clock case (``logic_bench``).
   * - R6
     - Without slaves the triple is valid together for about 16 ps.
     - major
     - Retiming slaves on all four samplers, align rank, decimator in the lane deck.
     - ``edge_path`` (``lane.triple_errors``) at tt.
   * - R7
     - The transistor lane compares bits before it has locked.
     - major
     - Proportional step of +-0.75%, ring started from an initial condition, ring table simulated with the lane's package and loads, lane fails when the ring is more than half a step off its table, comparison after a lock test and never before 400 UI.
     - ``prbs_typical``, ``prbs_corners`` and ``prbs_bits``, and our row ``lane_ring_table`` at every corner.
   * - R8
     - The energy budget leaves out the clock tree.
     - major
     - Clock tree budgeted with followers and loads.
     - ``energy`` at tt, with each block's current printed by the ``lane`` bench.
   * - R9
     - A whole-word deserialiser deck takes 30 to 60 minutes a corner.
     - major
     - The ``deser`` bench runs one slice a stream, and every bench records its CPU time. Its four parallel slices were later dropped (R15, R25).
     - CPU-time table in the README.
   * - R10
     - The voltage budget took the offset once off the peak-to-peak eye.
     - major
     - Twice the latch-referred residual is subtracted.
     - The model's voltage budget, which subtracts twice the residual at the codes the logic found.
   * - R11
     - The word is captured on the edge that launches it.
     - minor
     - Capture on the falling edge of ``clk_word``.
     - The logic's capture register and its tests under Icarus, and the ``flow`` bench, which times the routed logic at the slow and fast corners with the deserialiser's simulated clock-to-output (297.5 to 605.9 ps) as the word's input delay.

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
     - ``osc`` measures the drift at held codes and our row ``window_margin`` holds at every corner. The ``logic`` bench warms a lane trained at ss_cold and at ff_cold from -40 to 105 C in 40 us of tracking, and it holds lock with the fine code off its rails (161 to 229 at ss_cold, 132 to 90 at ff_cold), so the band is never stepped.
   * - 2
     - An idle pattern that repeats every 16 bits makes the decimator see the same edges, one of them late by ISI, and the offset loop trims about 32 mV of ISI as offset.
     - major
     - Count rising and falling transitions apart and step the DAC only when both have a minimum count and lean the same way.
     - Built in ``offset_loop``. The ``logic`` bench's idle-word case holds the code.
   * - 3
     - A reversed or misread DAC code passes every row, because only one offset sign is ever applied and the trim search works with either polarity.
     - major
     - Simulate the buffer's signed offset at every code, use that curve in the model, fail when the offset loop times out, and apply both signs of input offset.
     - Covered as R20, with trainings at +12 mV and -12 mV at the pads in the ``logic``, ``model`` and ``lane`` benches.
   * - 4
     - A band step of 85% of the fine range passes the 10% overlap row, while the search moves between two bands until its time-out.
     - major
     - ``osc`` fails when the band step exceeds 60% of the fine range, and the search accepts the better of two bands instead of returning to one already tried.
     - Fixed in ``osc`` (our row ``band_step``), and the logic keeps the better of two bands. The ``logic`` bench's case with 8 GHz midway between two bands.
   * - 5
     - The planned timing margin takes the width less jitter, while the row measures twice the lesser distance from the sampling instant to the bathtub edges. An eye that is asymmetric about the sampling instant passes the first and misses the second.
     - major
     - Compute both bathtub edges from the CDR's actual sampling instant, with static phase and quadrature error, and report twice the smaller distance.
     - The model measures both bathtub edges from the loop's own sampling instant (``timing_margin``).

Review of the first lane and of the revised plan
------------------------------------------------

The first lane was reviewed as built, and the plan revised after it was reviewed again. Each finding below has the test or run that now covers it. R14 and R22 (energy) were taken up with the drawn ring, and the row is still missed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Every lane run started from an operating point of the whole lane. At ss_hot each fell back to gmin stepping and the bench reached its time limit, and at ff_cold the supply census did not converge.
     - fatal
     - The lane starts from raised-cosine supply ramps with ``uic`` and a small ring asymmetry. Block currents come from meters in the lane's own transient, averaged over the compared window.
     - ``prbs_corners``, ``prbs_bits`` and ``edge_path`` on the ``lane`` bench at every corner.
   * - R13
     - The bench's offset trim evened the edge split at +4 and +26 codes, adding to the pad offset instead of cancelling it.
     - major
     - The trim is gone. The codes come from the logic's loop on the model. The bias came from the bench clock's placement: the latches decide about 0.12 UI ahead of their clock crossing, and the trim pooled both directions with the edge clock on the mean crossing. The lane showed no dynamic offset of the edge latches.
     - The ``lane`` bench's own rows ``same_bit``, ``lane_residual_plus`` and ``lane_residual_minus``, and ``model_residual`` on the model.
   * - R14, R22
     - The lane drew 8.84 pJ/bit at tt against 8, and the named cuts reached only 7.9 to 8.0 pJ/bit.
     - major
     - The CML 1:4 runs on half-unit latches with a three-latch odd path, its level shifters' followers run at a third of their current and the word clock is retimed (deserialiser 33.6 to 22.8 mW at tt). The dividers' open Q outputs run on a quarter unit. Lighter dividers, decimator ranks and retiming slaves broke the decimator's capture window and were taken back, so the decimator (7.9 mA against 1.5 planned) needs a new scheme.
     - ``energy`` at tt, still missed at 8.42 pJ/bit and on the pending list with its three attempts, and ``deser_errors``, ``decimator_margin`` and ``edge_path`` at every corner.
   * - R15
     - CI took 76 minutes because ``deser`` ran four slices at once on the one core that signoff gives a command bench.
     - major
     - Every command bench runs its simulations one after another. ``deser`` runs one data slice and one ``deser18``, with the word order checked on its own.
     - The README's CPU table and the CI run's wall time.
   * - R16
     - ``demux14`` was clocked from a 1 GHz tap that no divider brought out.
     - major
     - ``cml_div2`` brings out its master latch at data level (``mp``, ``mn``), and ``deser`` is clocked from an 8 GHz source through the lane's clock buffer and divider chain.
     - ``deser_errors`` at every corner.
   * - R17
     - The 1 GHz decimator clock landed about 76 ps after I falls at tt against a window of 115 +- 40 ps.
     - major
     - The decimator retimes the divider's 1 GHz data-level tap on I through three latches, with 12 fF on the first latch's output so the second closes before it moves.
     - The ``lane`` bench's own row ``decimator_margin`` (at least 20 ps each side) and ``edge_path`` at every corner.
   * - R18
     - Device limits went unchecked in ``deser`` and in ``osc`` at two corners.
     - minor
     - Every bench with a row runs ``athwart/limits.py`` through a vcc ramp at every corner it runs.
     - Own rows ``osc_vce``, ``osc_mos_terminal``, ``detector_vce`` and ``deser_device_limits``, the ``offset`` bench failing a sample on a violation, and ``make crossings``. The ``sampler`` and ``divider`` decks carry no row and do not run the check.
   * - R19, R23
     - The ring's drift at held codes was not measured against its fine range, and the window rule needs R >= S + 2D.
     - major
     - ``osc`` measures D over -40 to 105 C and 5% of each supply at held codes. The drift was 6.57% at ss_cold, twice the estimate. Each input tail has a sloped unit with rhigh in its emitter, and the fine DAC gives 1.6 times its current. The logic's window is 71 to 184.
     - The ``osc`` bench's own row ``window_margin`` at every corner, and ``lock_time``.
   * - R20
     - The DAC's sign was checked at two codes only.
     - major
     - The model takes the buffer's offset at all 64 codes from DC runs of the front end. A reversed DAC runs the logic's loop to a rail, where it flags the offset time-out.
     - The planted fault ``tests/faults/dac_polarity.patch`` on our row ``training_flags_typical`` (``model_training_flags`` at tt), the ``logic`` bench's reversed-DAC case, and our row ``model_dac_range``.
   * - R21
     - A binomial share over one lane run cannot show the bias already seen.
     - major
     - The lane compares on the same bits. Each edge latch's decision at every transition is compared with the sign of the latch input at that latch's own sampling instant, rising and falling apart.
     - The ``lane`` bench's own row ``same_bit`` (at most 4 transitions, about 1.6 ps or 7 mV at the pads).
   * - R24
     - A 40 us offset time-out would flag every run.
     - minor
     - The offset time-out counts 72 decisions of about 8.2 us (five successive-approximation steps, 63 single steps and spare), and the sequencer's limit is twice that.
     - The ``logic`` bench's trainings with +12 mV and -12 mV at the pads at each corner's model.
   * - R25
     - Running the deserialiser's slices in turn cuts wall time, not CPU.
     - minor
     - Electrically equal slices are simulated once. ``deser`` went from 2462 to 704 CPU s at ff_cold.
     - The README's CPU table.
   * - R26
     - The detector's lock point was taken to depend on the pattern and sit late on PRBS.
     - major
     - ``bbpd`` is an Alexander detector, E0 (D1 - D0) + E1 (D0' - D1), with an RC on each edge input that matches the D slaves' later switching. A one-off run of the former cell in the same deck at tt put its zero only 0.009 UI late, so the late lock of the first lane came mostly from the latches' aperture, which its phase figures did not take out.
     - The ``detector`` bench's own row ``detector_zero`` (at most 0.03 UI from the median crossing, on PRBS7 and on runs of 3 to 10 bits) at every corner. The model does not yet take the detector's gain and offset from this characteristic, because the three runs it needs cost 200 to 330 CPU s against the model's 600 s, so it assumes a zero offset and a latency of 3 UI and the item stays on the pending list.

Review of the built lane and of its revision
--------------------------------------------

The lane as landed, with every row of the specification met but energy, was reviewed as built and run, and the plan revised for each finding. The revision was then reviewed again (R38 to R42). The table gives what is mended today and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The lane and the deserialiser were verified on loads that the product does not have (15 fF on the 2 and 1 GHz nets in the lane against 195 to 305 fF in the deserialiser), and no netlist joined them.
     - fatal
     - ``rx_top`` joins ``lane_top`` and ``deser_top`` into the product, and ``lane_top`` brings out the 2 GHz clock, the 1 GHz tap and ``ibias``. The lane deck loads every shared net as the product does: the first rank of each ``demux14`` as transistors, every other deserialiser input as its capacitance from an AC run of that cell at the corner (``athwart/loads.py``), and the wire estimates. The ``deser`` slice is driven through the lane's retiming latch and ``demux12``, and it is built from the hierarchy files' instances (``lane_divider``, ``deser_clock``) with the same measured loads.
     - The ``lane`` rows at every corner on those loads (``prbs_corners``, ``edge_path``, ``decimator_margin`` and the eye rows), the ``deser`` rows, and ``tests/test_rx_top.py``, which fails when a port of ``deser_top`` is not driven. The 1 GHz tap changed 5.6 ps before the decimator's first retiming latch closed at ss_hot on those loads, and 20.6 ps in the CI run of 67dd8f6, once nothing of the deserialiser hung on the 1 GHz clock; no row bounds that yet.
   * - R28
     - Nothing checks lock in tracking, so a lane that slips stays in tracking with ``locked`` set and no flag.
     - major
     - Open. A lock monitor on the decimated samples with a sticky ``lock_lost`` is planned with the training work.
     - Nothing yet.
   * - R29
     - A rate offset of ±2000 ppm between the far end and the reference ends in a lock time-out, because lock is declared from the word clock's count alone.
     - major
     - Open, with R28.
     - Nothing yet.
   * - R30
     - Energy 8.42 pJ/bit at tt, most of the excess in the edge decimator (7.91 mA) and in latches sized for the samplers.
     - major
     - Mended. The decimator takes only the edge sample (R38). Every latch but the four samplers has a single-instance input pair (``cml_latch``, the samplers keep four instances as ``cml_sampler``), and the retiming slaves run on two units. The clock buffers' follower sinks run at 0.8 mA and the dividers' open Q outputs on a tenth of a unit. The deserialiser moves to CMOS at 2 Gb/s behind the CML 1:4's first rank, with eight shifters and a CMOS 1:2 (``cmos_demux12``) on its own shifted 1 GHz clock.
     - ``energy``, 6.61 pJ/bit at tt in the CI run of 67dd8f6, with every ``lane`` and ``deser`` row at every corner. The dividers stay 1.1 mA over their budget.
   * - R31
     - Every tail follows one reference that moves with ``vdd``, and its HBT's self-heating goes to NaN in operating points at ss_hot and ff_cold, which the benches retry around.
     - major
     - Open. Every bench that retries a failed deck now counts it and prints ``retries``. The reference itself is not changed yet.
     - ``retries`` printed by ``lane``, ``model``, ``osc``, ``deser`` and ``offset``. The detector crossing at ff_hot_low still stops (``crossing_detector`` on the pending list).
   * - R32
     - Latch tails saturate at ss_cold (0.16 to 0.22 V collector to emitter).
     - major
     - Open.
     - Nothing yet.
   * - R33
     - A 5% ``vcc`` step at ss_cold gives a burst of wrong bits on the model.
     - major
     - Open.
     - Nothing yet.
   * - R34
     - The model's timing margin moves with its run length and never includes a rate offset.
     - major
     - Open, with the training work.
     - Nothing yet.
   * - R35
     - CI took 95 of its 120 minutes and about 24,500 CPU s on eight cores.
     - major
     - Every bench was made lighter without dropping a row, corner, sample or compared bit: comparison from the lock test in the lane, a ring table run only around 8 GHz in the model, kicked ring starts in ``osc``, shorter sweeps in ``detector``, nodeset starts and shorter triangles in ``offset``, a 30 ns slice in ``deser``, a C kernel in the logic bench's plant, and global routing kept off Metal2 in the flow.
     - The README's CPU table, from the CI run it cites.
   * - R36
     - The divider's follower sinks are not cascoded.
     - minor
     - Mended. Each follower sink of ``cml_div2`` has a one-unit cascode whose base is a divider of ``vcc``, as in ``clk_buffer``.
     - ``divider_vce`` through the 1 ns start, settled at 8 and 13.8 GHz and through a 100 ns ramp of both supplies: 1.326 V at worst (ss_hot and ff_cold) in the CI run, where the uncascoded sinks reached 1.91 V in the start at ff_cold.
   * - R37
     - The logic bench never gives the four latches offsets of their own, and the offset loop steps up on a tie.
     - minor
     - Open, with the training work.
     - Nothing yet.
   * - R38
     - An edge-only decimator of 1.5 mA cannot keep 20 ps of margin for both edge samples, and one place in the word cannot fit them.
     - major
     - Mended. ``edge_decimator`` keeps the retiming of the 1 GHz tap on I and captures E0 on ``xl_rb``'s edge after I falls and E1 on ``xl_rc``'s after I rises, each through a compensated divider to clock level, and a toggle picks one each nanosecond (2.41 mA at tt). ``lock_monitor`` searches 48 places at phase lock with E0 and E1 judged together, because a search for each parity apart chose the place before the right one at ss_hot and ss_cold, and ``edge_pairing`` gives the loops their triples.
     - ``decimator_margin`` (43.1 ps at worst) and ``edge_path`` (0 wrong) at every corner, and the logic cases that start the divider chain, the divide-by-8 and the toggle in each of their states and put the place at both ends of the search. The circuit puts E0 at place 40, and at 42 at ss_hot, where the first retiming latch takes the tap 20.6 ps after it changes, inside its aperture. No row bounds that latch's timing.
   * - R39
     - A lock monitor would declare lock on a line with no transitions.
     - major
     - Open, with R28.
     - Nothing yet.
   * - R40
     - A slip shows on far less than half of the equal pairs, so one threshold cannot flag every slip within 10 µs.
     - major
     - Open, with R28.
     - Nothing yet.
   * - R41
     - The CPU budget did not close once the faults and the small decks were counted.
     - major
     - The DAC fault is aimed at our row ``training_flags_typical`` (the training flags at tt alone), and the logic cases take about 10 CPU s each.
     - The README's CPU table, faults included.
   * - R42
     - A 5% supply step at a corner leaves the specification's band, and an nMOS tail broke the rule on tails in the 2.5 V tree.
     - minor
     - Open. The plan keeps steps inside the band.
     - Nothing yet.
