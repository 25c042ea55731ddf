Design notes
============

Each design failure we met while building the first lane, with its cause and the fix. Every figure here is from a schematic simulation at the corner named: hand runs of the block decks (``ctle``, ``return_loss``, ``sampler``, ``divider``) and of the ``osc``, ``deser`` and ``lane`` benches while each block was designed, not from the model or an extracted layout.

Front end
---------

- Return loss at ss_hot was 7.65 dB with a 50 ohm termination (hand run of the ``return_loss`` deck). The first stage's emitter capacitor exposed about 44 fF of input diffusion capacitance at 8 GHz. We moved most of the boost into the second stage, put the link resistor after the termination and centred the termination at 46 ohm a side, which puts the rsil spread at 64 to 129 ohm differential over the corners.
- Pad-to-latch DC gain was 1.26 at ss_hot with rsil degeneration in both stages. The second stage now degenerates mostly in rppd, the CTLE loads are higher and the buffer pair is Nx=2, which gives a gain of 2.28 at ss_hot.
- Code 0 of the offset DAC sat 0.8 LSB off zero, because its current sources ran at different drain voltages. The switches are now scaled by 2^k and the fixed unit runs through an always-on switch.
- The reference HBT of ``rx_bias`` saw two Vbe from collector to emitter, 1.61 V at tt and 1.73 V at ss_cold. A 1.5 kohm rppd in its collector brought it to 1.45 V at the operating point, but the device-limit check still found 1.647 V at ss_cold while vcc ramped through 1.7 V and the reference was not yet on. The reference is now a diode-connected HBT, so every HBT of the cell sits at Vce = Vbe.
- The first ``rx_bias`` took its unit current from (vcc - 2 Vbe) across an rppd, so the tails ran 34% low at ss_cold and every CML swing in the lane shrank with them (sampling latches fell to 80 mV). The unit current is now a fraction of vdd across the tails' own rppd, with the diode's Vbe cancelling the tail's. The swing stays within 9.5% of tt at the three other corners.
- A divider of short rppd strips drifted with contact resistance. Its lower leg is now built from the tails' own resistor, and a 25 ohm rsil trim takes out the rest of the ss_hot droop.
- The operating point failed in offset sweeps with two latches holding, since a held latch is bistable. Sweeps start from zero offset.

Samplers, demultiplexers and decimator
--------------------------------------

- The decimator's ``er`` missed setup at tt. D1 went through the mux into the rank that is open while I is low and arrived after the rank closed. D0 is now aligned ahead of the ``er`` mux, and D1 goes straight in.
- The 1:2 demultiplexer failed at ss_hot and ss_cold. Its input latches ran on one bias unit, and the bench's 4 GHz edges ignored the 23 to 32 ps delay of the retiming slave. The input latches now run on two units, and the 4 GHz edges sit in the middle of the retimed bit. In the lane this means D0's demultiplexer takes the quadrature output of the first divider and D1's the in-phase one.
- The decimator's capture latches on one unit could not follow 8 Gb/s data at ss_hot before they closed. They now run on two units, with the 1 GHz clock 115 ps after I falls.
- The decimator's select settled in about 400 ps at ss_hot through a plain rppd divider. Two 37.5 fF MIM capacitors speed up the divider.

Clocks
------

- Followers straight off the rppd loads put the latch clocks at 1.48 to 1.50 V at tt. A shared common-mode resistor above the loads (80 ohm in the clock buffer, 100 mV in each divider latch) brings them to 1.40 V without touching the pair's Vce.
- Edge times came out negative where a measure window opened in the middle of an edge. The target search of each measure now starts at its trigger.

Deserialiser
------------

- The first CMOS flip-flop had 24 devices and clocked keepers, and one 1:8 slice took 6.5 CPU minutes for 100 ns. A 16-device flip-flop with keepers that are always on fixed the cost. Its keepers then fought the pass gate (250 ps clock to output), and long narrow keepers with a wider slave pass gate brought it to 80 to 120 ps.
- A slice deck found no operating point, because held CML latches and flip-flops have too many stable states. Every slice run starts from zero with ``uic`` and ramped supplies, and a raised-cosine ramp replaced a straight one, which stopped with "timestep too small" in the level shifters' followers at ss_cold.
- The divide-by-8 never toggled at ss_cold, because the clock's level shifter swung only 0.26 to 0.90 V into the 150 fF of the 1 GHz CMOS clock net. Its output stage is now 3u/6u and swings rail to rail.
- The word register raced its shift register, as ``clk_word`` comes about three clock-to-output delays after the 1 GHz edge. The shift register and the divider now run on the same 1 GHz edge, so ``clk_word`` lands in the middle of a state.

- The lane's energy is 8.8 pJ/bit at tt, over the 8 pJ/bit limit. The CML 1:4 runs nine latches of one bias unit each (2.2 mA a tree against 1.1 mA planned), and its clocks are only 2 and 1 GHz. A half-unit latch (Nx=1 tail, emitter resistor and loads at half width) takes about 55% of a unit at the same swing, which would save about 10 mW over the four trees (an estimate from the latch's current). Tried once: with half-unit trees and two more inverters in the 1 GHz clock buffer of ``deser18`` the bench gave 228 errors in 912 bits at ss_cold, because ``clk_word`` comes from the undelayed clock and the word register then loaded while the shift register moved, and a tt run stopped in a level shifter's follower with "timestep too small". Both changes were taken back, and the energy row stays open.
- In a second attempt every latch of the 1:4 runs on half a unit. The single odd latch was then transparent while ck2p was low, so its output settled just before ck1 changed (held setup 66 ps at tt) and streams 1 and 3 gave 30 errors in 216 bits. The odd path now has three latches and the 1 GHz stage takes it first, which gives a held setup of 147 to 205 ps over the corners at the cost of about 1.1 mA at tt.
- The earlier attempt's word register race came from the ripple's ``clk_word``, which with 150 fF of load landed 822 ps into a shift-register state at tt but 220 ps into the next state at ss_hot, so it crossed a shift edge between corners. ``clk_word`` is now retimed on the rising and then the falling edge of ck1g and driven by a two-stage buffer, and the word register's margins are 604 to 671 ps of setup and 259 to 359 ps of hold at the four corners.
- Data shifter followers went from 50 uA to 17 uA a side. The clock shifter stopped toggling 5.5 ns into the ss_cold run at that current, with the comparator tail at 50 uA and at 100 uA alike, so it keeps its 50 uA followers. Its cause was not traced. A comparator tail of 50 uA raised the toggle flops' master node to 1.27 V after the vcc ramp at tt and was taken back.
- The follower stop at "timestep too small" of the first attempt did not appear in any of the nine runs of the second. Its netlist was not kept, so its cause is unknown.
- The ``deser`` bench now gives 22.81 mW at tt (from 33.56 mW), with 0 errors and no device-limit violation at the four corners (``signoff sim ... deser`` at each corner, schematic, before the lane's divider changes).

Oscillator and phase detector
-----------------------------

- The first ring swung only 0.1 Vppd, because a weak cross pair left each stage linear. Equal input and cross tails make each stage latch, so hysteresis and RC set the frequency.
- Quadrature stuck at 86 degrees when the ring started from +-0.3 V, as the uneven start heated the HBTs unevenly and self-heating settles over nanoseconds. A start of +-5 mV gives 89.5 degrees.
- ngspice's ``reset`` undid ``alter`` on the code sources, so the codes are set through parameters and ``alterparam``.
- A steering pair for the proportional current does not fit between the detector's collector level and the ring's tail level, and the ring moves by about 1% of f for each uA in a stage. The ``ipp`` and ``ipn`` nodes now carry 600 ohm loads to vcc and feed the tails through 41 kohm.
- A band switch saw 1.334 V from gate to plate at ff_cold, as the output swing pulled the grounded plates to -74 mV. The plates now rest at 0.2 V, and the worst pair sees 1.26 V.
- The supply-ramp deck did not converge. Fixed data levels forward-biased the detector's followers at low vcc, so they now follow vcc, and the DAC cascode base now sits behind 10 kohm. The HBT model fails its first time point from exactly 0 V, so the ramp starts at 0.6 V.
- The top band reached 14.9 GHz at tt, because the real clock buffers load the ring less than our estimate. The loads went from 180 to 240 ohm and each node got an 11 fF MIM.

Lane
----

- The lane's transient stopped at its operating point ("timestep too small") when only the ring outputs had an ``.ic``. With the whole lane around it, ngspice found no way from the clamped ring into the lane's operating point. The bench now runs an operating point first, gives every node of it as ``.nodeset``, and starts the ring from 5 mV either side of its common mode.
- The offset trim moves the share of ones among the edge samples only from 0.36 to 0.57 over the whole DAC range on 88 transitions at tt. A limited signal crosses zero steeply, so an offset moves the crossings by about a picosecond, while ISI spreads them over about 20 ps. The trim runs on 192 bits, which resolves a few codes, and it is still biased: the even split falls at codes +3 to +5 at tt, which adds to the 12 mV applied at the pads instead of cancelling it, and at ss_cold the split is still 0.47 at code +31, so the lane bench stops there. The E1 latch leans strongly with the phase (0.20 of ones at rising transitions against 0.76 at falling ones at tt), so the bench clock, placed on the mean crossing, sits away from where a bang-bang loop would settle it. We have not fixed this yet. The trim is a stand-in for the offset loop of the logic, and both it and the residual offset are on the pending list.
- A lock test on the rms phase error never declared lock on a clock that was locked with a static phase offset, which the latch's aperture delay gives. Lock now needs a small spread of the phase error and a mean that moves by less than 0.1 UI over 64 bits, so a static offset is allowed and a slipping clock is not.

Second round: logic, model and corners
======================================

The notes below come from the work that added the logic, the model and the lane's other corners. Each figure names the bench run that gave it. Circuit figures are from schematic simulations, and loop figures from the model or from the logic on the model.

Oscillator drift
----------------

- The drift at held codes was twice the plan's estimate. On the ring of the first lane, ``osc`` at ss_cold gave 6.57% over -40 to 105 C and 5% of each supply (5.95% from temperature alone), a window margin R - S - 2D of -6.69%. At tt the ring moved 4.3% over temperature. The unit rppd changes by only 1.2% over that range, so the loads are not the main cause.
- Ideal test currents at tt showed what moves the ring: 20 uA more in each input-pair tail raised f by 2.05%, and 20 uA more in each cross-pair tail lowered it by 0.09%. The ring follows the input-pair current.
- Each input tail now has three plain units and one sloped unit, whose emitter resistor is 0.4 rppd and 0.6 rhigh (-2300 ppm/K), so that unit gains about 20% from -40 to 105 C. An all-rhigh unit over-compensated at tt (+3.6%) and half rhigh left 2.3 to 3% at ss. About 2% of residual drift remains, because ss needs more compensation than tt and ff_cold less.
- The fine DAC's share of f fell 15% from cold to hot. Its reference emitter resistor is now half rhigh, and the array diode went from m=32 to m=20, so the DAC gives 1.6 times the current. R is now 11.4 to 15.4% of f and the window margin 2.88% (ss_hot) to 6.17% (tt).
- The device-limit check's ramp stopped with "timestep too small" at ff_cold with a 10 ps step limit. A 1 ps limit runs cleanly.
- After the clock buffer's cascodes and the wider ``ring_dac`` reference came together, one operating point of the band runs at ss_hot (band 7, fine 255) failed in the first CI run of this round after gmin and source stepping, with the HBT self-heating of ``rx_bias``'s reference blamed. The same deck with a 1 Tohm shunt on every node, or with gmin at 1e-11, ran through. A ring deck that fails now runs once more with the shunt, and ``osc`` at ss_hot met every row that way (``signoff sim`` at ss_hot). Under KLU the drift runs at ff_cold failed the same way with and without the shunt in the second CI run, where the sparse solver had run through them in the first. A failed deck now goes on to the sparse solver, then to the sparse solver with the shunt, and ``osc`` at ff_cold met every row through the sparse solver (``signoff sim`` at ff_cold).

Phase detector
--------------

- The Alexander cells without delay on their edge inputs put the PRBS zero 0.032 UI late at tt. The D slaves drive the 1:2 and the decimator on the heavier I clock and switched about 15 ps after the E slaves, so the windows that lean early grew. 1 kohm and 10 fF on each edge input brought the zero to 0.002 UI on PRBS and on sparse runs (``detector`` at tt).
- The former (E0 - E1)(D1 - D0) cell, placed in the same deck at tt for one comparison run outside ``signoff sim``, had its zero 0.009 UI late on PRBS and 0.007 UI on sparse runs. The late lock that the first lane showed is therefore not explained by that cell alone. The lane's later runs show the latches decide about 0.12 UI ahead of their clock crossing, which the first lane's phase figures did not take out.
- Stepped PWL clocks at a 1 ps step took over 500 CPU s for one pattern. A swept sine clock, a 4 ps step limit and capacitive next-stage loads brought a whole corner to 480 to 606 CPU s.

Logic
-----

- The PRBS checker looped over the 128-bit word bit by bit and cost 78 CPU s in Icarus for 200 us. Vector expressions and ``$countones``, with the checker's input held at zero while it is off, cut the logic's share to about 0.3 s for 20 us.
- The offset loop stepped on noise with a threshold of 16 ones. The integral path cancels the votes of the same decimated samples, so the rising and falling leans of one decision come out nearly equal. A threshold of 32 ones fixed it.
- Within its holding range (about 30 MHz) the proportional path locks the ring, so the counter reads exactly 1024 and the fine search ended about 12 codes high. The window is now checked on the integral path's code after 4 us.
- The checker's first word after it turns on has no history, so it now skips two words.
- With the DAC table reversed, the successive approximation reached code -31 (about 70 mV at the pads), where the eye closes and the leans shrink toward zero, and the loop settled there with no flag. The first 16-code step must now shrink the summed lean, and when the sum has grown past four times the limit at the second decision the code goes to the rail it was heading for and the rail is flagged. On the reversed tt table both trainings now end at the rail with the offset time-out after two decisions.
- On the model's parameters the behavioural lane counted 40,000 bit errors and an edge split of 0.42 rising against 0.59 falling. Both came from counting over the whole acquisition, where the fine search's trial codes slip bits. Errors and the split are now counted from the first word in tracking, and the lane places its samples against the median crossing.
- An offset of 66 mV or more at the pads closes the eye on the model's tt parameters before the offset loop runs, so the first phase lock timed out and the sequencer halted with the code at 0. After the first lock time-out the sequencer now runs the offset loop's successive approximation on the held fine code, then tries phase lock once more. With the eye closed the edge samples carry the offset's sign only weakly (the proportional path cannot place the phase within about 0.38 UI at 80 mV), and on the behavioural lane the first decision's sign was right at the fine codes near the held one and wrong at some codes a few steps away.
- The idle-word case counted the decimator's transitions from the moment of the switch, so the word that carried the switch added one falling transition from its PRBS bits. The count now starts two words later.
- ``train`` failed with "No module named 'athwart'" when started from ``python3 -c``, because the cocotb runner replaces the ``PYTHONPATH`` it is given. The project root is now put on ``sys.path`` while the runner starts.
- With the model parameters of the extracted ring and the rppd first CTLE stage, the case with 80 mV at the pads ended at code +31 with the offset time-out, on the wrong rail (CI run of commit c288eb9). The offset search ahead of phase lock stepped on the edge samples' lean, and with the eye closed the few transitions left leaned the wrong way on all five steps. The search now steps on the share of ones in the data samples, which follows the offset's sign under PRBS whatever the phase. The case then ended at code -32 with the time-out (``signoff sim ... logic``).

Model
-----

- The second CTLE stage limits at tt, where the buffer input reaches its I R limit of 0.59 V, so the front end is not linear ahead of the buffer as planned. A least-squares pulse fit still places the latch crossings within 1.3 ps on average (5 ps at worst) of the front-end transient.
- Peak distortion on the linear pulse alone gave 696 mV against 457 mV on the front-end transient at tt. With a limiting buffer and a 19 to 30 ps output pole the eye is set by when the last crossing happened, so the recent bits are now tried in every combination through the whole model.
- Rounding moved the cursor index one UI early near a UI boundary and cut the ss_cold width to 0.53 UI. It is fixed, with a test.
- Kvcc read near zero, because ``alterparam`` does not reach a subcircuit instance's parameters. The supply is now written into the package instance and each ring run starts from its own operating point.
- An ``.ic`` kick on the ring needed gmin stepping at ss_hot (about 80 CPU s a run). A current kick replaced it.

Lane start
----------

- 12 ns after the supply ramp the fine code had no effect. Both DAC reference diodes charge their arrays' gate capacitance from a small current (about 2 pF from 1/8 unit in ``ring_dac``, through about 15 kohm in ``cml_buffer``), so the ring settled 20 ns after the ramp at ss_hot and 35 to 40 ns at ss_cold. An ``.ic`` on those nodes does not hold under ``uic``. ``ring_dac`` now mirrors its whole reference unit into an eight times wider diode, and ``cml_buffer``'s reference runs four times the current into four times the devices, so each code's current is unchanged and both references settle within about 11 ns at every corner.
- The trapezoidal integrator stopped with "timestep too small" at ss_hot in ``ring_dac``'s reference HBT, which sat saturated there. Gear integration ran through it but ran the ring 0.54% slow at ss_hot, past the proportional path's reach from the model's table, which the model builds with the trapezoidal rule. The reference's PMOS diode is now wide enough to keep the HBT out of saturation, and the lane is back on the trapezoidal rule. A 10 ps step limit ran the HBT thermal model into NaN, so the limit stays at 4 ps.
- The lock test never declared lock at ss_hot, because ISI alone spreads the crossings by 0.15 UI rms against its 0.12 UI limit. The spread limit is now 0.2 UI (a slip gives 0.29) and the mean may move by 0.12 UI.
- The eye read at the data clock's crossing was closed at ss_hot (-67 mV) while the streams had no errors, because the latches decide about 0.12 UI (7.7 ps) ahead of their crossing. The height is now read at the latch's own instant, clock crossing plus its fitted aperture.
- The first lane's trim bias came from the bench clock's placement, not from the latches. On the lane at ss_hot both edge latches decide 7.7 ps ahead of their clock crossing with no measurable lean between rising and falling transitions (about 0 +- 0.5 ps, or 2 mV at the pads). The trim put the edge clock on the mean crossing and pooled both directions, so this phase lean set its share of ones.

Lane at every corner
--------------------

- The lane now trains the logic on its corner's model twice, with +12 mV and with -12 mV at the pads, and runs at the band, fine code and offset code of the +12 mV training. The -12 mV offset code sets the second residual. In the CI run that the README cites, the two trainings found the same band at every corner and fine codes at most one apart.
- The 1 GHz clock from the divider chain reached the decimator about 76 ps after I fell at tt, against a window of 115 +- 40 ps, and the chain's delay moves by about 60 ps over the corners. The decimator now takes the divider's data-level 1 GHz tap on the falling edge of I and passes it on at the next rising edge through a two-unit latch. At ss_cold the first latch's output moved inside the second latch's hold time and left it undecided in 2 of 68 edges in a ``signoff sim`` lane run at ss_cold before the capacitor, which gave one wrong triple. 12 fF on that output slows it by about 15 ps, so the second latch closes first. The margin is now 33.6 ps at ss_cold and 40 to 42 ps at the other corners (``lane`` in the CI run, schematic).
- The decimator's eight 8 GHz clock inputs and the first divider load I and not Q, so Q lagged I by more than half a UI. Q now carries the same load as MIM capacitors (12 fF in the clock, 42 fF at the decimator). The lag is 0.499 to 0.506 UI over the corners (CI run).
- In the first CI run of this round the lane's second half took 1345 to 1851 CPU s against a budget of 1500, and the ``model`` bench 484 to 774 CPU s against 600, with every bench sharing the eight cores. The lane is one transient of 74 ns, set by the 400 UI before the compared window and the 500 bits compared, so it cannot be shortened much. ngspice's KLU solver ran an ``osc`` ring deck in two thirds of the time of the default solver with the same frequency to 1e-10, and the lane, ring and front-end pulse decks now use it. In ``signoff sim`` runs at each corner, with up to nine runs sharing the cores, the lane's second half then took 694 to 1036 CPU s and ``model`` 372 to 480 CPU s, and in the CI run that the README cites 742 to 1119 CPU s and 396 to 530 CPU s.
- With KLU the model's ring tables moved by a fraction of a fine code, the ss_hot training ended at fine code 108 instead of 107, and the lane's eye width at ss_hot fell from 0.484 to 0.432 UI against the specification's 0.45 (eye height 305 to 238 mV). The detector's mean output at ss_hot rose from 14 to 47 mV between those runs, so the proportional path held the ring further from its own frequency. Eye figures at the other corners moved as much between the ``signoff sim`` runs with the default solver and the CI run with KLU (ss_cold 0.534 to 0.637 UI), so the width at ss_hot is near its limit rather than the solver being wrong. The model put the width at 0.625 UI.
- Folded on an ideal clock at the recovered clock's mean period, the ss_hot latch input of that CI run crossed 0.13 UI late after single bits and 0.18 to 0.23 UI early after runs of three or more, so the front end was over-equalised (0.521 UI against the ideal clock, 0.432 UI against the recovered clock, whose slow wander was 0.15 UI peak to peak). The buffer narrowed the spread (0.488 UI at its input, 0.438 UI at the latch), so its bandwidth was not the cause. The first stage's rsil degeneration rose from 574 ohm at tt to 793 ohm at ss_hot and lifted the boost to 20.1 dB. The first stage now degenerates in rppd (about 550 ohm, linear to 0.7 V at the pads) with a 120 fF capacitor. In ``signoff sim`` runs with the schematic ring the boost became 16.8 dB at ss_hot and 17.1 dB at ss_cold, and the lane's width 0.553 UI at ss_hot and 0.537 UI at ss_cold with 0 errors. A first try with a 90 fF capacitor and 490 ohm gave 0.598 UI at ss_hot but only 13.6 dB of boost at the crossing slow_hbt_fast_passives, which the longer rppd lifted to 14.5 dB.
- D1's ``demux12`` took the 4 GHz I clock in the polarity that launches its outputs on the edge where ``demux14`` samples, while the ``deser`` bench clocks its ``demux12`` inverted. The lane now takes it inverted too. The lane compares the four streams at the phase where each is most open and finds each stream's latency, so the bit compare does not depend on this choice.

Deserialiser bench
------------------

- The 8 to 4 GHz divider starts in either phase, so a 4 Gb/s source tied to the 8 GHz source could land on the 2 GHz sampling edges. The bench's stream now comes from a real ``demux12`` on the chain's 4 GHz clock, which samples on every 8 GHz edge whatever the phase.
- ``demux14`` samples on the 2 GHz I clock, which toggles on the 4 GHz I clock's rising edge. A ``demux12`` clocked on that same polarity launches its data on that edge, with about zero hold. Taking the 4 GHz clock inverted gives 94 ps of setup and 136 ps of hold at tt (``deser`` at tt).
- The follower that reads the divider's data-level tap stopped the slice with "timestep too small" at 4.67 ns at tt. The node voltages were smooth, so it was numerical, and gear integration with a 10 ps step limit runs through at every corner.
- The slice's operating point did not converge at ss_hot (the HBT self-heating went to NaN), so the device-limit check now starts from node voltages of a 3 ns settled run. No single ramp ran at every corner: a 1 us ramp stopped at 652 ns in ``demux14`` at ff_cold and a 100 ns ramp stopped at 70 ns in the bias reference at ss_hot. The bench runs the 100 ns ramp and falls back to the 1 us ramp when the first stops, and fails when both stop.
- One data slice and one ``deser18`` now stand for the four data slices and the edge slice, as they are the same cells on the same clocks. All four shifted streams are still read at the shift clock, and the word order of ``deser_top`` is checked on its own. The bench went from 1965 to 596 CPU s at tt and from 2462 to 704 CPU s at ff_cold.

Offset bench
------------

- Sweeping the DC transfer at all 64 codes cost 252 CPU s a sample. Only code 0, the two ends and the codes around the settled one are swept now.
- Code +31 did not balance within 77 mV at the pads on one tt sample, because the front end's own offset adds to the DAC's reach. The end codes are now swept to about 190 mV.
- Some DC operating points of the same circuit failed at tt and ss_hot with "timestep too small" after a NaN in the HBT self-heating at ``rx_bias``'s reference. Every code now has its own deck, swept out from its expected balance through a 1 Tohm shunt, run again without the shunt when a side fails, and measured from a powered-up transient when both fail.
- The end codes' sweeps started near balance, and at ss_hot that operating point failed with and without the shunt (NaN in the self-heating of ``rx_bias``'s reference), while the same code converged at 0 V in 2 s. Sweeps now start at the grid point nearest 0 V and run out from there, and each first tries the shunt setting that last ran, since failures come in groups within a sample. Nodesets from the code 0 operating point did not help.
- One slope's threshold sat at the edge of the triangle at ss_hot. The triangle now adds half the split between its two slopes and widens when a threshold is not found.
- The residual is set by the data latches against the mean of the two edge latches, which the one DAC trims, plus the trim's dead band. At ss_hot D1 sat about 6 mV from that mean on the three samples run (2.8 mV at tt), because the pad-to-latch gain falls from 4.5 to 2.3. Splitting each latch's regeneration pair into separate instances, as its input pair already is, would cut that part.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench at five corners that the specification's ranges allow beyond the locked four: ff at 105 C on the low supplies, slow HBTs with fast passives and the reverse at tt, and ss at -40 C and at 105 C on the high supplies. The sweep is outside CI. These were found there and mended.

- The clock buffer's tail and follower sinks reached 1.64 to 1.74 V collector to emitter at the end of the ``osc`` bench's 4 ns vcc ramp at three crossings (1.55 V at ss_cold among the locked corners). ``ibias`` comes up about 4 ns behind vcc, because its feed charges 1.35 pF in ``rx_bias``, so the sinks carried almost no current while their outputs sat near vcc less one Vbe. The tail and both sinks now have Nx=2 cascodes whose bases sit at 0.66 vcc on a resistor divider that needs no bias. The buffer's highest device is now 1.34 V at ff_cold, and its level, swing and edges are unchanged at tt (1.409 V, 301 mV, 14.6/18.7 ps).
- A 63 fF MIM capacitor on that divider made the ring's operating point fail with "timestep too small" at ss_hot, so the divider has none. It follows the ramp within about 40 mV.
- The detector's level-shift sinks reached 1.635 V at ss_hot_high, because a data slave's output sits at vcc and its follower one Vbe below. A 1 kohm rppd in each sink's collector takes about 0.3 V off it.
- The ``deser`` slice at fast_hbt_slow_passives stopped with "timestep too small" at 17.5 ns in the clock shifter's input follower, under gear integration with the bench's 10 ps step limit, and ran to its end by hand with a 5 ps limit, so the failure was numerical. The bench now runs a stopped slice again on 5 ps. On the deserialiser of f84d6a7 the crossing ran to its end on 10 ps (``python3 -m benches.crossings --corner fast_hbt_slow_passives deser``, 0 errors in 264 bits, highest npn13G2 1.235 V).
- After the last changes to ``ring_dac``, ``clk_buffer`` and ``bbpd``, ``osc`` and ``detector`` ran again at all five crossings and met every row, except the detector at ff_hot_low below.
- The ``detector`` bench's PRBS run at ff_hot_low stops with "timestep too small": at 20.7 ns with trapezoidal integration and 4 ps, at 21.6 ns with gear, at 8.3 ns with a 1 ps limit and at 1.9 ns with the 1 Tohm shunt (``python3 -m benches.crossings --corner ff_hot_low detector`` and hand runs of its deck), each time in another HBT, and the first operating point already shows a NaN in the self-heating of ``rx_bias``'s reference. We read it as a fragility of the HBT model at ff and 105 C, left the bench unchanged, and that crossing has no detector figures.

Ring layout
-----------

The ring core is drawn by ``layout/ring_osc.py`` with the kit's PCells, every HBT a single-emitter device, and straight wires to fixed tracks with stage Q drawn as the mirror image of stage I. Figures below are from ``signoff sim signoff/athwart_lane.toml osc`` on the extracted core (capacitance only) while the layout was drawn.

- The first DRC run failed V3.a and V3.b, because vias of one net sat closer than a via pitch. They now share one via. The kit draws a small MIM's top metal narrower than TM1.a, so a full-width strap covers it.
- The first extraction put about 21.5 fF on each clock net, 6.7 fF of it to the complement on the next track, and the ring at band 15 and fine 128 fell from 7.96 GHz (schematic) to 7.29 GHz. The complements now sit on a 2.4 um pitch and the fixed MIMs went from 11 fF to 5.3 fF, which gave 7.96 GHz again.
- The window margin at tt was then -1.97% (drift 7.0%, 5.5% of it from temperature). About 30 fF of wiring on the tail nodes, from long runs to the proportional and fine-tune resistors, sped the cold ring more than the warm one. Those resistors now sit under the tail tracks with their long wires on ``tune``, ``ipp`` and ``ipn``. The margin became +7.96%, and the slower ring let the fixed MIMs go.
- The top band at ss_hot reached only 8.52 GHz with a window margin of -0.70%. The loads went from 240 to 220 ohm (fmax 8.97 GHz) and the sloped tail unit from 0.6 to 0.8 rhigh, which cut the drift over temperature from 4.5% to 3.3% (margin +1.94%).
- The bottom band at ff_cold then stopped at 7.485 GHz against 7.5 GHz. The band MIMs grew by 15% in area (fmin 6.78 GHz). A step of 10% left the ss_hot top band unchanged at 8.72 GHz, because band 0 is set by the clock wiring (about 20.5 fF a net), so we kept 15%.
- The three-unit and four-unit tails and the two-unit reference became single devices, the wiring estimates left the schematic, and the fixed load is gone.

The drawn core covers 26,682 um2 with 505.7 fF of extracted wiring. The margins left on the extracted core are thinner than on the schematic: the ss_hot top band is 2.5% above 8.5 GHz (12.7% on the schematic) and the ss_cold window margin is 1.39% (6.41%). A more compact floorplan would shorten the clock wiring that limits the top band.

Lane power
----------

The lane drew 44.4 mA from vcc at tt in the last CI run. We tried to take about 6 mA out of the dividers, the edge decimator and the retiming slaves. Every cut beyond the dividers' unused Q outputs broke the decimator's timing, so only those stayed (0.67 mA). Figures are from ``signoff sim ... lane`` and ``signoff sim ... divider`` runs on the schematic ring.

- Retiming slaves on two units, with the decimator's 8 GHz and align ranks and the ck1 followers on one (tt), brought the lane to 39.84 mA but left 10.1 ps of decimator margin and 1 of 33 triples wrong. The D slaves reached the ``er`` mux 18 ps before capture, and an edge sample taken at a crossing resolved too slowly for the one-unit E0 align latch. The slaves went back to four units and that latch to two.
- Capture latches on one unit (tt) kept their old value when the input changed about 30 ps before ck1 rose, and 5 of 33 triples were wrong. They went back to two units.
- The D0 align latch, the D1 8 GHz latch and the ck1 retiming latch on one unit (ss_cold) gave 4 of 33 triples with a wrong left bit, because D0 and D1h change just after I rises while the align rank closes. They went back to two units.
- A half-unit tail in the middle divider added about 20 ps to the chain, and at ss_hot the decimator's first retiming latch went metastable on k1d (12 of 33 triples wrong, margin 1.5 ps). The dividers keep full tails, and the middle and last dividers' Q sinks, whose outputs are open, run at a quarter unit.
- The divider deck's ``vce_max_v`` (1.867 V at tt, 1.908 V at ff_cold) is the divider followers' sinks at 1.75 ns of the deck's 1 ns ramp, while ``ibias`` is still near 0.6 V and the outputs sit near vcc less one Vbe. The 1 us ramp of the device-limit check keeps the same chain at or below 1.48 V. The divider deck's check now names one device a pair, since the old list stopped with "RHS invalid" on port nets. The deck's vce now comes from the clocked run after 5 ns and from a second run that ramps both supplies over 1 us with the clock held, and our row ``divider_vce`` holds it to 1.6 V (1.465 V at ff_cold, ``signoff sim ... divider`` at each corner).

Model's jitter and detector
---------------------------

The model's random jitter, the ring's phase walk and the detector's offset and latency now come from block simulations at each corner, not from assumptions. The jitter is a ``.noise`` run of one schematic ring stage held at its crossing (input pair steered by the other stage at its peak, cross pair balanced on the outputs' common mode) with both clock buffers and the ``osc`` bench's clock loads, divided by the extracted core's edge slopes. Figures are from ``make lane-parameters`` (``signoff sim ... model`` at each corner).

- ngspice drops ``let`` vectors made after an analysis at the next ``op``, and leaves the integrated plot current after ``noise``. The deck defines its vectors before the first analysis and steps back with ``setplot previous`` before it writes the densities.
- The bang-bang loop tracks the ring's phase, so the core's jitter enters as a random walk (``ring_walk_ui``, 0.0019 to 0.0027 UI a UI) in the model's loop and in the logic bench's lane, and only the clock buffer's output jitter is drawn white at each instant (0.0017 to 0.0023 UI rms). The latter counts the core's crossing once more, so it errs high.
- The detector's full characteristic cost 200 to 330 CPU s a corner. A PRBS7 run with three windows still cost 124 CPU s, and a PRBS5 run with four windows on the CML buffer alone costs 41 s.
- The first clock-edge guess put that sweep 0.24 UI off the detector's zero. The guess moved, and one re-centred run follows a sweep that misses the zero (none was needed at the four corners).
- The zero of the smoothed characteristic moved with the asymmetry of its plateaus (-0.017 UI with PRBS7, +0.006 UI with PRBS5, both at tt). It is now taken midway between the early and late plateaus.
- To stay inside 600 CPU s with the two new runs, the ring table runs the band nearest mid-code at all five fine points and the other bands near 8 GHz only at the points around their 8 GHz code. On the previous full table at tt that stays within 0.16% away from 8 GHz and exact near it. The bench also holds OpenBLAS to one thread, since a loop of small products took 150 CPU s with a thread a core on a loaded machine against 13 s with one.

IBIS-AMI model
--------------

- Calling ``AMI_GetWave`` in pieces gave other clock times than one call. Trimming the stored waveform moved its start index past the samples kept when an edge fell beyond a call's last sample, and the clock diverged at UI 110 with calls of 100 UI. The index now moves by the samples erased, and a test compares pieces with one call.
- A 40 UI fit of the channel's pulse response left out the trace's slow tail (15 mV of level, 18 mV rms against the pads of the model's front-end transient). An AC run of driver, trace and front end gives 3.2 mV rms.
- The front end still passes 0.1 at 256 GHz, so its impulse taps rang at the Nyquist rate of the tap grid. The transfer is tapered to zero over the top half of the band.
- pyibis-ami ignores ``AMI_Init``'s return value, so the lane bench detects a failed Init by the empty memory handle.
- IBIS 7.0 puts the clock times half a UI ahead of the data sample, and the model follows it. The lane bench reads the eye half a UI after each clock time.

Logic through the stock flow
----------------------------

Figures are from ``signoff sim signoff/athwart_lane.toml flow`` runs (stock OpenROAD flow of the PDK, slow and fast Liberty, 5% derate, ``clk_word`` at 4.5 ns).

- The first run missed 4.5 ns at the slow corner by up to 2.34 ns. The PRBS checker's control fanout, three-input XOR and 32-bit count sat in one cycle (-2.34 ns), the integral path's votes, shift, 24-bit add and saturation in another (-2.20 ns), the offset loop's leans, comparisons and code step in a third (-2.10 ns), and the PRBS generator unrolled its recurrence 22 times (-1.77 ns). The generator now uses tap masks computed at elaboration (2000 random words in both orders matched the old one), the checker's misses are registered, the integral path has net-vote and step registers, and the offset loop registers each word's counts.
- The bit count still missed by 0.21 ns after global routing. Counts are now taken over sixteen bits, paired into quarters and summed over the word before they reach the error count, and the warm-up drops the words that fill that pipeline.
- The offset verdict (subtract, add and compare) missed by 0.41 ns, and the reversal check into the code step by 0.21 ns. The verdict became three stages that load only at a decision, and repair works to a setup margin of 0.2 ns.
- Pin access cost the router about 7 CPU minutes in each of global and detailed routing at 45% utilisation. One free site on each side of every cell at 35% brought it to 26 s.
- Detailed routing took most of the run (40.7 CPU minutes of 49). On one core its first pass took 10.8 CPU minutes and left 2816 violations, 963 of them Metal2 shorts, because global routing had put the vertical runs on Metal2, where they cross the Via1 landings of every cell below them. Each of the next passes reroutes every tile that still has a violation, so each cost about as much as the first.
- A smaller core made it worse. At 60% utilisation and a placement density of 0.78 the first pass took 17.8 CPU minutes and left 3050 violations, so that trial was stopped.
- Global routing now keeps Metal2 and Metal3 for short hops (adjustments of 0.9 and 0.7, 0.3 on Metal4 and Metal5), and the placement density is 0.5 on the same core. The first pass then took 5.9 CPU minutes with 1387 violations, and routing ended clean after four passes in 909 CPU s. A middle trial (0.8 and 0.5, density 0.6) took 1176 CPU s in routing and 1662 s in all.
- Repair after global routing, the IR drop analysis and the clock skew reports are skipped, since no row reads them. Skipping the repair cost 0.26 ns of setup slack at the slow corner (0.57 to 0.31 ns in ``signoff sim`` runs of the ``flow`` bench).
- After each RTL step the ``logic`` bench ran again with 0 failures and 0 unknown outputs.

Third round: product netlist and lighter benches
================================================

We joined the lane and the deserialiser into one product netlist (``rx_top``) and cut the CPU time of every bench. Unless a bullet names another run, figures are from ``signoff sim`` runs of one bench at one corner while up to eight other benches shared the cores, so their CPU seconds are close to what a CI run prints.

Product netlist and the lane's loads
------------------------------------

- A lane run at tt stopped with "Too few parameters for subcircuit type lane_top" because ``lane_top``'s ports changed while the bench was reading the netlists. Circuits are not edited while a run is in flight.
- Moving the divider chain into its own subcircuit ``lane_divider`` changed ngspice's matrix load order, and the model half's ring decks then met the NaN in the self-heating of ``rx_bias``'s reference HBT at tt, ss_cold or ff_cold, depending on the line order. The ring code ran each such deck again with the shunt, but its message carried ngspice's "Timestep too small" line, so the whole run was discarded. A retried deck is now named with its log in the output, its error lines stay in the log, and every bench counts it in ``retries``. The cause is still the reference (R31).
- With the deserialiser's loads the 1 GHz tap changes about 57 ps after I rises at ss_hot, 5.6 ps before the decimator's first retiming latch closes (11 ps with every deserialiser input as transistors). No row failed (0 of 39 triples wrong, capture margin 28.7 ps), but that latch works inside its aperture. A light follower of its own for ``xdiv1``, or more sink current on the k2 followers, would bring the tap about 15 ps earlier; neither is built.
- ``demux12`` puts lane bits 4m and 4m+2 on q0 and q1, and 4m+1 and 4m+3 on q2 and q3, so ``rx_top`` takes the streams into ``deser_top`` in the order q0, q2, q1, q3.

Model bench
-----------

- The ring table ran 29 decks. The fit now uses bands 1, 2, 4, 8 and 16 at fine 0 and band 16 at fine 255, and bands are run at fine 128 from the fit's guess until two neighbours straddle 8 GHz. The nearer one is also run at fine 0, 64 and 192. The six-band fit without band 31 was 0.66% high at band 13 at tt, so the first guess was one band off at tt and ff_cold, which the straddle search corrects. This supersedes the ring table note under Model's jitter and detector.
- Two whole periods timed on all four I/Q crossings from 0.2 ns read 0.02 to 0.08% below four rising periods, because the ring still speeds up by about 0.05% over its first periods.
- With a 4 ps step limit one ff_cold band ran at 7.7636 GHz, with 2 ps at 7.7500 GHz and with none at 7.7469 GHz. The table keeps 4 ps, as the lane does.
- Sine clocks on the pulse run's sampler loads saved 30% of its CPU but moved the latch input by 8.6 mV rms through kickback, so the trapezoid clocks stay.
- The detector's short run gave -0.00002 UI with four windows, +0.025 with three and -0.032 with two at tt. It keeps four.
- Every front-end DC operating point failed its plain Newton attempt and converged by gmin stepping. ``noopiter`` took the DC runs from 15.7 to 8.2 CPU s at ff_cold with the same values to 1 uV. A DC sweep with behavioural pad and code sources failed its operating point and took 127 to 153 s at ss_hot.
- The ring stage's balance step, taken from the load's slope, overshot at ss_hot. Secant steps converge in four operating points.
- Supply pushing is now measured in the band that the logic trains to. It moves by a factor of two with the code (ff_cold -92 MHz/V at band 23 fine 64, -196 MHz/V at 25/128; ss_cold 380 MHz/V at 4/192 before, 176 MHz/V now), which moved the timing margin at those corners.

Oscillator bench and divider deck
---------------------------------

- Each ring run started from an ``.ic`` on its outputs. Every operating point then fell back to gmin stepping, and the ring ran up to 0.2% off its settled frequency. At ss_hot this hid part of the drift at held codes (4.44% read against 4.77% settled), so the window margin read 2.15% where it is 1.41%. Each run now starts from the balanced operating point with a 40 uA, 20 ps kick, which lands within 0.03% of the settled frequency.
- At ss_hot the codes deck failed under KLU, then with the shunt, and ran with the sparse solver (two retries, 57 CPU s). With the kicked start no ``osc`` deck retried at any corner.
- At ff_cold band 16 now starts at 8.52 GHz, just outside 7.5 to 8.5 GHz, so band 15 is fitted rather than simulated and ``band_step`` reads 22.6%. Simulated, band 15 gave 31.4%.

Phase detector bench and sampler deck
-------------------------------------

- The ``detector`` bench spent almost all of 520 to 662 CPU s in two swept runs of about 830 UI. Each sweep now covers 0.24 UI over two pattern periods after 32 lead bits, with the same 0.12 UI of phase a window, centred 0.07 UI later.
- The PRBS7 zero met its row at tt (0.010 UI) only because the median crossing was taken over a span 3 UI short of whole periods. At tt PRBS7 crosses the latch input in two equal clusters about 0.11 UI apart (crossings after single bits come late), so two missing crossings moved the median by 0.05 UI. Taken over whole periods, ``detector_zero`` is missed at every corner (0.031 to 0.040 UI) and is on the pending list.
- The aperture threshold with the fewest wrong votes moved 0.052 UI at ss_hot with the sweep's range, because late and early votes overlap by about 0.055 UI on PRBS. The phase is now taken midway through that overlap, which moved 0.011 UI over the same sweeps.
- One tt run with windows three times narrower put the PRBS zero at 0.058 UI, so the 0.12 UI windows read it about 0.02 UI low. This is not mended.
- The sparse pattern drawn from a PRBS7 held only runs of 4 and 6 to 10 bits. It now holds every run from 3 to 10 bits at both levels.
- The ``sampler`` deck took 276 CPU s at tt, and 66 s for one operating point at ff_cold through source stepping. KLU and a nodeset on ``ibias`` brought it to 188 to 220 s. A 4 ps step limit would have saved 25% more but read the highest collector-to-emitter voltage 9 mV low.

Offset bench
------------

- A sample took 80 to 100 CPU s on a busy machine. About 35 s went to twelve DC decks that each solved an operating point from scratch, and about 58 s to two 8.6 ns threshold transients.
- A nodeset from a swept point of the same code converges in about ten Newton iterations. Nodesets from another code, interpolated between codes, or of the bias and thermal nodes alone took 3 to 12 s. Code 0 now starts from one operating point, each code has one deck, and every threshold run starts from a swept point of its own code.
- An 8 ps step limit stopped the threshold run with "timestep too small" in ``rx_bias``'s reference HBT, so it stays at 4 ps.
- Thresholds moved by up to 1.2 mV between runs that differed only in the held state the operating point chose or in when the triangle began. A holding latch's regeneration device sits 8.3 K above its twin, and an Nx=1 npn13G2 has a thermal time constant of about 5 ns, longer than the run. The triangle now starts at its centre and every latch's thermal nodes start at their running mean.
- On the worst two samples the shorter triangle gives a residual 0.16 and 0.33 mV away from a run on the old grid, within the grid's step of about 0.45 mV.
- The NaN in ``rx_bias``'s self-heating still reaches some samples. It cost about 80 s on one deck of sample 13, and gmin stepping at every operating point of sample 17.

Logic bench
-----------

- cocotb rewrote the asserts of every module that the simulator's Python imported, and with bytecode writing off it compiled numpy and scipy again in each of the 18 simulations, about 4 CPU s each. ``COCOTB_REWRITE_ASSERTION_FILES`` is now empty.
- cocotb's Python clock on ``clk_ref`` woke the bench twice every 8 ns. It is now the simulator's own clock, and the word is written without delay.
- The plant's per-bit loop near lock, the word packing and the PRBS traffic are now C (``athwart/plant_track.c``, compiled with ``cc`` once a bench process). On 9000 words over three corners and both pad offsets it gave the same words, periods, positions and counts as the Python plant, about four times faster.
- After these changes the case "reset in offset cancellation" ends at fine 122 after 8 decisions, where it ended at fine 121 after 7, because ``clk_ref`` now toggles inside the simulator and the reset's release falls on the other side of a ``clk_ref`` edge. It passes either way.

Deserialiser bench
------------------

- One AC deck that held every input of the deserialiser took over 5 minutes to find its operating point, with gmin and source stepping failing. Each input now has its own deck, about a second each.
- With both of its clocks low every flop of a ``deser18`` holds, and that deck's operating point took about 30 s of stepping. The other clock is now held high, and the data input is measured with ck1g low.
- A ``.spiceinit`` in a run folder overrides ``SPICE_USERINIT_DIR``, so the kit's models were not loaded ("Unable to find definition of model ... res_rppd"). Run folders hold no ``.spiceinit``.
- With the measured loads the slice stopped at 4.3 ns at tt on a 10 ps step limit, on a NaN in the self-heating of the clock shifter's input follower. An 8 ps limit runs through at the same cost.
- The settle run under KLU left the divider latches balanced, and the device-limit check then read 1.249 V at tt where an earlier run read 1.374 V on ``xdivider.xdiv1``. The settle run now bursts its clock, which mends it on 20 ps steps but not on the 8 ps steps it needs at ff_cold, so at tt the check still depends on the state the latches land in. The row holds either way.
- At ss_hot a fixed start for the compared words took a word that still held a bit from before the pipeline ran (5 errors in 24 bits). Words now count only once all eight shift edges follow a steady k1 and the first bit sent.
- At ff_cold the second whole word falls at 28.8 ns, after a 28.5 ns stop, so the run stops at 30 ns.
- At ss_hot the 100 ns device-limit ramp stops at 68.8 ns in ``rx_bias``'s reference HBT (R31), and the bench falls back to the 1 us ramp, which it counts as a retry. Each attempt spends about 2 minutes in gmin stepping, so the bench took 615 CPU s there against 400. A 12 ns settle, ``rshunt`` and a ramp from zero without an operating point did not help (the last stopped in the clock shifter's input follower at tt at 66 ns and 100.6 ns).
- Three bases on the retiming latch's output (the detector's follower and two decimator inputs) have no measured input yet, so the slice's retiming latch drives a lighter load than in the lane, and its edges (35 to 53 ps) are faster than the lane's 52 to 56 ps.

Fourth round: energy
--------------------

Every figure here is from a ``signoff sim`` run of the bench named, on the schematic with the extracted ring core where the bench uses the ring, while the blocks of this round were built.

Latches and decimator
~~~~~~~~~~~~~~~~~~~~~

- With the single-instance ``cml_latch`` in place, the ``sampler`` deck's operating point failed at tt under KLU (NaN in ``rx_bias``'s self-heating, then gmin and source stepping failed), with or without the decimator. The default solver converges, so the deck no longer sets KLU (97 CPU s at tt).
- The edge-only decimator first ran its E1 capture clock from ``xl_rc`` on two units. ``ck1`` then came 16.8 ps after I rose, and E1's setup was 18.8 ps at tt. On one unit, as ``xl_rb``, every side of both captures keeps 35 to 46 ps.
- The Q balance capacitor in ``lane_back`` was sized on the lane's Q-I lag, which moved 0.0013 UI a femtofarad (5.4 fF gave 0.487 UI, 12 fF 0.496 and 22 fF 0.509). 17 fF puts it at 0.503 UI at tt, as before the new decimator.
- The lane's lock test passed about 4.1 ns after the data arrived, while the ring was still up to 16 MHz slow from its warm-up. At ss_cold the crossings then drifted 17 ps through the compared window, so ``eye_width`` read 0.375 UI, and at tt the IBIS-AMI comparison read 28%. Comparison now never starts before 400 UI, as the plan has it, which leaves 560 compared bits. The same drift showed at tt with the old decimator.

Logic
~~~~~

- A place search that took the fewest disagreements for each slot parity apart chose the place before the right one at ss_hot and ss_cold at +12 mV. The fine search leaves the held ring 25 to 34 MHz fast, so only 4 to 7% of the edge samples at transitions are late, and the place before disagreed on 4 to 8% against 1 to 3% at the right one. E0 and E1 are now judged together, E1 one place after E0.
- At ff_cold with +12 mV the ring slipped near the end of the proportional reach during the search, and the burst of disagreements sent the training through the offset search (lock at 170.2 us). A miss is now searched once more before it counts (lock at 124.5 us).
- The first flow run of the search failed setup at clock tree synthesis (-0.22 ns at ``monitor.even_place``), with four chained comparisons and an adder in one word. The candidates are now compared over two words, and E1's place is made by setting bit 0.
- Exact counting in every slot took 1515 generic cells and the whole previous word in the pairing 870. The joint candidates take 1005 and three kept slots 744.
- In Icarus, ``before`` is a reserved word, and a nonblocking assignment to a packed-array element with a loop index fails ("Array index expressions must be constant here"), so continuous assignments are used.

Clocks
~~~~~~

- The divider's uncascoded follower sinks reached 1.91 V in the 1 ns start at ff_cold and 1.463 V once settled, while a 100 ns ramp alone showed 1.297 V, because the sinks starve while ``ibias`` lags ``vcc``. With cascodes from a divider of ``vcc`` the figures are 1.325, 1.318 and 1.297 V, and ``divider_vce`` now counts the start too.
- The 100 ns ramp stopped with "timestep too small" at 61.8 ns at ss_hot, in ``rx_bias``'s reference HBT (R31). The ramp run uses gear integration.
- Clock buffer sinks at 0.75 mA slowed the falling edge at ss_cold past today's (28.86 against 28.57 ps). At 0.8 mA it is 27.56 ps. A tail at 0.75 mA slowed the rising edge at ss_hot and was not taken, nor were the first divider's I sinks at half current, which put the 1 GHz tap 7 ps later.
- The divider deck left the 1 GHz tap unloaded, which read 33 ps for the last divider's master at ss_hot against 65.6 ps with the decimator's latch and its wire. The deck now loads it.

Detector
~~~~~~~~

- At ff_cold the ``detector`` bench stopped with "no rising zero between its phases". Capacitors that stood in for the samplers put the centring run's median 0.06 to 0.12 UI from the swept run's. The centring run now uses the samplers themselves.
- Without the 1 kohm and 10 fF on the edge inputs, the PRBS7 zero sat 0.05 to 0.06 UI late at every corner, although the slaves now switch within 1 ps of each other. Between an edge input switching and its later data input, a cell votes again on crossings after single bits, which the front end puts late. The RC holds the edge inputs about 0.3 UI late and shortens that window, so it stays.
- A 0.36 UI sweep took 236 CPU s at ss_cold, so the sweep stays at 0.24 UI. The PRBS7 zero at tt moved by up to 0.035 UI between sweeps placed differently on the same circuit, which is more than its margin to the row.

Deserialiser
~~~~~~~~~~~~

- A 2 Gb/s shifter on one unit glitched at ss_cold and its edges moved 110 ps with the data at ss_hot. It runs on two units.
- The CMOS 1:2 clocked from ck1g had 15 ps of hold at ss_hot and 2 ps of setup at ss_cold (8 and 15 stream errors), because its local buffers put the flop clocks on the pairs' edges. It has its own shifter on the 1 GHz tap (``ck1s``), one clock stage for its late flop and two data stages.
- Its early flop clocked straight from ``ck1s`` kept its slave open into the falling edge and passed the late bit (5 errors at ss_cold). A sharp local clock mends it.
- The retiming flop missed setup at ss_cold (19 errors), and four data stages left the late flop short too. A retiming latch and two data stages mend both.
- At tt the device-limit check's operating point met the NaN in ``rx_bias``'s reference (R31) while its 100 ns ramp ran through. The check now takes the ramp's end, 25 ns at full supply, as the operating point when the op fails, and says so in its log.
- ``test_loads_follow_the_hierarchy`` compared femtofarads with ``pytest.approx`` at its default absolute tolerance of 1e-12, which accepts any such figure and hid wrong expected values. It now uses exact tolerances.

Flow and the whole run
~~~~~~~~~~~~~~~~~~~~~~

- The ``flow`` bench rose to 1662 to 1774 CPU s once the place search was in. About 400 s of it was a second detailed-routing pass for one antenna diode: detailed routing moves the long Metal4 run of ``pattern_check.checked[104]`` down to Metal2, which breaks Metal2's cumulative ratio (281 against 200), and global routing never sees that wire, so a 20 to 60% antenna margin there added no diode. The diode is now placed after global routing (``flow/diode.tcl``), and detailed routing runs once (1461 CPU s in CI).
- The first CI run of this round failed ``offset_residual`` at every sample. The offset bench checks that every latch device it averages has a twin, and it knew only the four-instance input pair, so the slaves' single pair stopped it. The slaves' pair is now a twin pair too, with a test that reads both cells.
- The same run read the CTLE boost at 15.7 dB at ss_hot (16.8 before), because the ``ctle`` deck loaded the buffer with ``cml_latch``, which no longer has the samplers' four-instance pair. The deck now loads it with ``cml_sampler``.
