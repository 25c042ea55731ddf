Lane logic
==========

The logic in ``rtl/`` trains the lane from reset and then keeps it tracking. A sequencer on ``clk_ref`` (125 MHz) searches the ring's band and fine code against the reference, finds where the decimated edge samples sit among the word's data bits, hands the fine code to the clock recovery's integral path, waits for phase lock and then runs the offset loop until the edge samples at transitions split evenly. An offset that closes the eye stops phase lock, so a first lock time-out sends the sequencer to an offset search and back to phase lock once. The integral path, the offset loop and the PRBS checker run on the word clock. The top module is ``lane_logic``.

Synthesised with Yosys (``read_slang rtl/*.sv; synth -top lane_logic``) the logic is 9502 generic cells, of which 1475 are flip-flops (7680 and 1279 before the place search and the pairing stage). The word domain is pipelined so that it closes at 4.5 ns at the slow corner in the stock flow (``flow`` bench, README).

Clocks and crossings
--------------------

``clk_word`` is the ring divided by 64, 80 to 210 MHz over bands and corners. ``deser18`` launches the word on its rising edge, so the whole word domain runs on the falling edge and takes the word half a period later. We time the logic at 4.5 ns.

The domains meet in three places:

- A free-running 12-bit Gray counter on the word clock, read through two flops by the frequency counter. Only one bit changes per word clock edge, so the bus needs a maximum delay of less than one word period (4.5 ns) in the flow.
- A toggle handshake (``cdc_exchange``) that carries the sequencer's command (loop enables, fine code to load, gains, thresholds) to the word domain and the loops' status (fine code, decisions, settled, rail, errors) back. The command is held from the request until the acknowledge, so its bus is a multicycle path. An exchange takes a few word cycles; one that waits 255 ``clk_ref`` cycles flags a dead word clock.
- The code outputs. ``fine`` switches from the sequencer to the integral path only once the word side reports the same code back, so the ring sees no glitch. ``os`` comes straight from the offset loop.

Resets assert at once and release through two flops in each domain. With the word clock stopped the word domain stays in reset, which is harmless, because every time-out is counted on ``clk_ref``.

Word and edge places
--------------------

``deser18`` delivers a 136-bit word each ``clk_word`` period. Bits 0 to 127 are the data, bit 0 the earliest. Bit 128 + k is the edge sample of slot k, where a slot is the 16 bits of one 1 GHz period and slot 0 is the earliest. The decimator takes one edge sample a slot, E0 and E1 in turn. E0 lies between an even bit and the odd bit after it, and E1, taken one UI later in its own slot, between that odd bit and the next even bit.

Where the two neighbours of an edge sample sit in the word is not fixed at design time. The decimator's toggle starts in either state and the CMOS divide-by-8 in any of its eight, which together decide whether the even or the odd slots hold E0. The edge and the data also reach the word through different latencies. Each edge sample must see the data from the first bit of the slot before its own to the first bit of the slot after the next. ``edge_pairing`` keeps the last three slots of the previous word and the edge samples of its slots 6 and 7. The edges of slots 0 to 5 are paired within the word just taken and those three slots, and the edges of slots 6 and 7 a word later, when the bits after them have arrived. A place is the bit before the edge counted from the first bit of the slot before the edge's own, so places 0 to 47 reach from one slot before the edge's slot to one slot after it, with the right neighbour of place 47 in the slot after that. Place 16 is the edge after the first bit of its own slot.

The pairing stage registers, for each slot, five data bits starting at a multiple of four (the place's top four bits) together with the slot's edge sample. The place's two low bits then pick the pair (``left``, ``right``) for ``cdr_integral`` and ``offset_loop``, which keep their interfaces. The even and the odd slots each have their own place.

Place search
^^^^^^^^^^^^

At the right place an edge sample between two equal bits equals them, except for a few in a thousand at lock. At the place after it about a quarter of them differ, at the place before it about 40%, and further off about half or more. ``lock_monitor`` tries the places during phase lock, with the proportional path holding the ring and the integral path still off.

- Four neighbouring places are tried at once, from the five registered bits of each slot, so the 48 places take 12 groups.
- E0 sits at an even place in one slot parity and E1 at the next place in the other, so the two parities are judged together. A group holds four candidates: E0 in the even or in the odd slots, at the group's first or third place.
- Each candidate counts the edge samples between two equal bits in all eight slots (``pairs_left`` counts down from 128) and those that differ from them (``misses``, saturating at 31). The word that completes the count is taken whole, so a candidate is judged on 128 to 135 pairs, and the count never depends on time or on how dense the traffic is.
- The candidate with the fewest disagreements wins, and the first one tried wins a tie. A group's four candidates are compared in pairs in the word after the count closes, and their winner meets the best so far a word later, which keeps the comparisons within the 4.5 ns word period. After the last group the monitor reports the places and ``placed``, and sets ``misplaced`` when the winner has more than 16 disagreements (1/8 of 128).

Judging the parities together matters while the proportional path holds a ring that is well off the data rate. The fine search leaves the code where the held ring is 25 to 34 MHz fast at ss_hot, ss_cold and ff_cold, and there only 4 to 7% of the edge samples at transitions are late. The place before the right one then disagrees on only 4 to 8% and the right place itself on 1 to 3% (the behavioural lane on the model's tables at each corner's +12 mV training codes). A search of each parity alone, which we built first, picked the place before the right one in two of the eight corner trainings of the ``logic`` bench (ss_hot and ss_cold at +12 mV). Every wrong candidate puts at least one parity two or more places off or on the far side, where a quarter or more disagree.

With the right candidate at 0.5% in both parities, a wrong one at 23% in one parity and 7% in the other ties or beats it once in about 1e7 searches. The nearest wrong candidates measured on the model's tables are far worse (24% and 41% at lock, 47% and 7% on the held ring). The threshold of 16 sits between the two: the right candidate at 3% exceeds it about once in 3e6 searches, while a candidate beyond the range, with both parities two places off, disagrees on about half.

On PRBS a candidate sees about four equal pairs a word, so a group takes about 34 words, with one word to judge it and one skipped after each change of group.

The sequencer asks for the search once the integral path has loaded the fine search's code, and reads the result from the fourth exchange on, because the first two may still carry the last search's. With plausible places it turns the integral path on. Places once found are kept for the rest of the training, so a move to the next band does not repeat the search. A miss is searched once more before it counts, because the proportional path may just hold a ring that the fine search left near the end of its reach, and a slip during the search gives a burst of disagreements. A second miss at the first phase lock is treated like its time-out: the offset search runs on the held fine code with the places it has, since it steps on the share of ones in the data bits, and phase lock starts again with a new place search. A second miss after the offset search sets the sticky ``place_miss`` flag and halts. A search that does not end (traffic without equal pairs) runs into the phase lock time-out. The counters see the pairs only while they search, so they stay still in tracking.

``PLACES`` (address 15) shows the places of the even and the odd slots and the state of the last search.

Training
--------

The sequencer steps through reset, band search, fine frequency, phase lock, offset cancellation and tracking. Each step but the last has a time-out counted in windows of 1024 ``clk_ref`` cycles (8.19 us), and each sets its own sticky flag. An offset search ahead of a second phase lock is inserted only when the first phase lock times out.

- Band search. Five windows of a successive approximation over the 32 bands with the fine code at 128, a higher band being slower. The last trial found fast and the last found slow are the two neighbours around 8 GHz, and the one whose count is nearer the target is kept.
- Fine frequency. Eight windows of a successive approximation of the fine code, a higher code being faster, with the same choice of the nearer neighbour.
- Phase lock. The edge places are searched on the held ring, then the integral path takes the code and runs for 4 us. Its code must then lie inside the central window (71 to 184 by default). If it does not, the sequencer moves one band toward the window and runs the fine search once more. It never searches a band twice, and it keeps the better of the two, setting ``window_miss``. Windows then repeat until the count is within one of the target.
- Offset cancellation. The offset loop runs until it has settled, hit a rail or used up its decisions.
- Tracking. Both loops stay on, and the PRBS checker counts errors.

A window that counts less than 512 or more than 2048 (a word clock below 62.5 or above 250 MHz) flags a dead word clock and is repeated, so a stopped ring or a divider that drops every other edge ends in the band search's time-out. A time-out in the band search or the fine frequency halts the sequencer with the codes held. The offset time-out leaves a working lane, so tracking follows it.

The first phase lock time-out, or a place search that finds no plausible place, sets no flag. The sequencer gives the ring the fine search's code again, switches the integral path off and starts the offset loop in search mode, in which the loop makes its five decisions of successive approximation on the ring held by the proportional path and then keeps its code. Phase lock is then tried once more with that code, and offset cancellation continues from it with single steps. A second lock time-out flags the lock time-out and halts. A rail reached in the search is flagged as the offset time-out once the lane has locked, and a search that does not finish within the offset time-out flags it and halts. ``STATUS`` bit 10 shows that the search ran.

The fine search reads a count of exactly 1024 whenever the trial code lies within the proportional path's holding range (about 30 MHz on PRBS), because the detector then locks the ring. The search therefore ends up to about 12 codes above the code that the integral path settles at. This is why the window is checked on the integral path's code after it has pulled in, not on the search's result.

Integral path
-------------

Each edge sample votes late when it equals the data bit after it and early when it equals the bit before it, and an edge between two equal bits does not vote. The net vote of the word, shifted left by the gain, is added to a 22-bit accumulator whose top 8 bits are the fine code. The net vote and the shifted step are registered, so a word's votes reach the accumulator two words later. The default gain of 9 moves the fine code by one for 32 net votes, which pulls the search's 12 codes in within the 4 us before the window check.

In tracking the path also follows the ring's drift at held codes as the die warms, and the band found in training is kept. From -40 to 105 C the ring slows by 3.07% at ss_cold and speeds up by 2.60% at ff_cold, where the sloped tail units over-compensate (``osc`` at each corner's own supplies, extracted ring core). That took the code 68 codes up at ss_cold and 42 down at ff_cold in the bench's warming case. The search leaves the code within half a band step of 128, at most 42 codes at ss_cold, where the largest step is 32.8% of the fine range, so even the worst start ends 17 codes short of the rail. With about four transitions among a word's eight edge samples on PRBS, the path moves at most about 15 codes a microsecond, which is far more than any die warms.

Offset loop
-----------

The loop counts transitions and the ones among their edge samples, rising and falling apart, each up to 2048. A decision is made once both directions have 2048. The lean of a direction is its ones less half its count. Each word's counts enter the totals one word later, and the verdict is built in three registered stages that load only at a decision, so a step acts three words after the counts close.

The first five decisions are a successive approximation from code 0 in steps of 16, 8, 4, 2 and 1 on the sign of the two leans together, since a phase error leans the two directions apart and cancels in their sum. After that the code moves by one only when both leans pass the threshold in the same direction. An excess of ones is a positive offset, so the code steps down then, because a higher code raises the latch input. Two decisions in a row without a step settle the loop.

The integral path nulls the votes of the same decimated samples, which makes the two leans of one decision nearly equal. Their common spread is then about 16 ones, and the default threshold of 32 ones (1.6% of 2048) keeps a false step at the even split to about 2% per decision and side. On the estimates one code moves the share of ones by 0.56%, about 11 ones, so the loop settles within a code of the even split.

A DAC of the wrong sign makes the first step of 16 codes grow the summed lean instead of shrinking it. If the sum has grown by more than four times the limit (256 in units of twice the ones less the count, 128 ones) at the second decision, the code goes at once to the rail it was heading for and the rail is flagged. We do not let the approximation run on, because the offset then passes 40 mV and more, the eye closes and the leans of the later decisions mean nothing. On the model's tt tables with the DAC reversed and +12 mV at the pads, the loop had walked to -31 as the leans shrank toward zero in a closed eye and settled there with no flag. A working DAC shrinks the sum at every offset, and where both decisions are saturated (an offset beyond about 35 mV) the sum barely moves, so the check does not fire on it.

Traffic that shows the decimator edges of one direction only, such as a repeating idle word, never completes a decision and leaves the code alone.

In search mode the check of the first step is left out. At code 0 the eye is closed and the summed lean is small, and a working DAC that opens the eye makes it grow, so the check would put every such offset on the rail.

In search mode the five steps also follow the share of ones in the data samples of the decision (``left``), not the edge lean. With the eye closed the few transitions left can lean the edge samples against the offset, and on the model with 80 mV at the pads they ran the search to the wrong rail. Under PRBS the data samples carry the offset's sign whatever the phase.

With the eye closed, the edge samples carry the offset's sign only weakly. The proportional path then has a dead zone of about the offset over the crossing slope on either side of the crossings, and a held ring parks its phase at one end of it. There one direction is nearly saturated and the other leans the opposite way, so the sum is a small difference. In one-off runs of the behavioural lane on the model's tt tables at band 14, made outside any bench and not kept, the first decision's sum (twice the ones less the count, both directions) was +233 at +80 mV and -522 at -80 mV with the ring held at fine code 120, but it took the wrong sign at codes 111 and 114 for +80 mV and at 120 for +70 mV. A ring 7 or more codes fast of lock slips through the whole dead zone, and there the sign was right at every offset from 70 to 100 mV of either sign. A wrong first step leaves the approximation on the wrong side of 0, and the second lock then fails with the lock time-out flagged. After the first step of 16 codes the eye opens and both directions lean with the offset.

The offset time-out is sized from the decision rate and the DAC's range. On PRBS a quarter of the edge samples (one a nanosecond) fall on rising transitions, so a decision takes 8.19 us. Walking the whole DAC in single steps after the successive approximation takes 5 + 63 + 2 = 70 decisions, so the loop gives up after 72 decisions. The sequencer's own time-out of 144 windows (1.18 ms) is twice that at the PRBS rate, to cover traffic with half the transitions. The offset search uses the same time-out. A step past -32 or 31 flags the rail at once.

PRBS
----

The generator produces PRBS7 or PRBS31 words (x^7 + x^6 + 1, x^31 + x^28 + 1) for the checker's loopback and runs only in loopback. The checker counts in tracking and, as a self-test, whenever loopback is set. It tests every bit against two earlier bits of the received stream, so it synchronises by itself and one wrong bit counts up to three times. Its input is held at zero while it is off. A word's misses are counted a word after the check, paired into quarters a word later and summed over the word a word after that, so errors reach the count five words after the check, and the first words after it starts are dropped while that pipeline fills. The error count saturates at 65535.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk_ref``
     - in
     - 1
     - 125 MHz reference, clocks the sequencer, registers and time-outs
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``clk_word``
     - in
     - 1
     - ring divided by 64 from ``deser_top``
   * - ``word``
     - in
     - 136
     - bits 0 to 127 the data, bit 0 the earliest; bit 128 + k the edge sample of slot k, slot 0 the earliest
   * - ``band``
     - out
     - 5
     - ring band, a higher band slower
   * - ``fine``
     - out
     - 8
     - fine DAC code, a higher code faster
   * - ``os``
     - out
     - 6
     - offset DAC code, two's complement, a higher code raises the latch input
   * - ``locked``
     - out
     - 1
     - tracking
   * - ``alarm``
     - out
     - 1
     - a time-out, a dead word clock or a place miss is flagged
   * - ``reg_address``
     - in
     - 4
     - register address
   * - ``reg_write``
     - in
     - 1
     - write strobe, one ``clk_ref`` cycle
   * - ``reg_write_data``
     - in
     - 16
     - write data
   * - ``reg_read_data``
     - out
     - 16
     - read data of the addressed register, combinational

Registers
---------

Time-outs count windows of 1024 ``clk_ref`` cycles (8.19 us), and 0 disables one. Control bits 0 and 1 clear themselves. ``alarm`` is the OR of the four time-outs, the dead word clock and the place miss.

.. list-table::
   :header-rows: 1
   :widths: 8 20 8 44 20

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - ``CONTROL``
     - rw
     - [0] restart training, [1] clear flags, [2] PRBS31 (else PRBS7), [3] loopback, [4] band override, [5] fine override, [6] offset override, [7] offset loop in tracking
     - PRBS31, offset loop in tracking
   * - 1
     - ``OVERRIDE``
     - rw
     - [4:0] band, [15:8] fine
     - 16, 128
   * - 2
     - ``OFFSET_OVERRIDE``
     - rw
     - [5:0] offset code
     - 0
   * - 3
     - ``TARGET``
     - rw
     - [11:0] count of an 8 GHz ring, [15:12] counts off target at phase lock
     - 1024, 1
   * - 4
     - ``WINDOW``
     - rw
     - [7:0] lowest and [15:8] highest fine code of the central window
     - 71, 184
   * - 5
     - ``GAINS``
     - rw
     - [3:0] integral gain, [15:8] offset threshold in ones
     - 9, 32
   * - 6
     - ``SEARCH_TIMEOUTS``
     - rw
     - [7:0] band search, [15:8] each fine search
     - 8, 12
   * - 7
     - ``LOOP_TIMEOUTS``
     - rw
     - [7:0] phase lock, [15:8] offset cancellation
     - 8, 144
   * - 8
     - ``DECISIONS``
     - rw
     - [7:0] offset decisions before the loop gives up
     - 72
   * - 9
     - ``COUNT_LIMITS``
     - rw
     - [7:0] least plausible count in eights, [15:8] largest in sixteens (0 for none)
     - 64 (512), 128 (2048)
   * - 10
     - ``STATUS``
     - ro
     - [2:0] step (0 reset, 1 band, 2 fine, 3 lock, 4 offset, 5 track, 6 halt, 7 offset search), [3] dead word clock, [4] band, [5] fine, [6] lock and [7] offset time-out, [8] window miss, [9] offset rail, [10] offset searched before lock, [11] place miss
     - 0
   * - 11
     - ``CODES``
     - ro
     - [4:0] band, [15:8] fine, as driven
     - 16, 128
   * - 12
     - ``OFFSET``
     - ro
     - [5:0] offset code as driven, [15:8] decisions
     - 0
   * - 13
     - ``COUNT``
     - ro
     - [11:0] count of the last window
     - 0
   * - 14
     - ``ERRORS``
     - ro
     - [15:0] PRBS error count in tracking
     - 0
   * - 15
     - ``PLACES``
     - ro
     - [5:0] place of the even slots' edges, [13:8] place of the odd slots' edges (0 to 47, the bit before the edge counted from the first bit of the slot before its own), [14] the last search has ended, [15] it found no plausible place
     - 16, 17, 0, 0

The default window of 71 to 184 is the fine range common to the four corners that leaves room for the ring's drift at held codes over -40 to 105 C and 5% of each supply, as the ``osc`` bench measured it on the schematic ring (window margin R - S - 2D). The narrowest corner windows were then 71 to 184 at ff_cold and 69 to 186 at ss_hot. On the extracted ring core ``osc`` gives 82 to 173 at ss_cold and 50 to 205 at ff_cold, so the default is now wider than the ss_cold window. A code that the search leaves lies within half a band step of 128 (86 to 170 at ss_cold), inside both.

Verification
------------

The ``logic`` bench (``python3 -m benches.logic``) runs the RTL in Icarus under cocotb, with the behavioural lane of ``athwart/plant.py`` closing the loops. The lane takes everything from a ``LaneParameters`` file: the ring table and its supply pushing under the die ripple, the proportional step after the detector's latency, the crossings of the latch input for each bit pattern shifted by the offset over their slope, and random jitter from a seeded generator. Far from lock (more than 1.5 proportional steps off) it skips the per-bit loop.

The lane sends each word one word after it samples it, so an edge's neighbours may lie in the word before or after its own, as in the circuit. E0 sits at a given place and E1 at the next. The decimator's toggle and the divide-by-8 start states choose the slot parity that holds E0, and the divider chain's and the divide-by-8's start states move the word's first bit along the bits sent (2 UI a chain state, a slot a divide-by-8 state). The lane takes the chain's state to leave the place alone, because the decimator and the word take the same 1 GHz clock. Unless a case says otherwise, E0 sits at place 40 and every divider starts in state 0. Place 40 is where the circuit puts it at tt, ss_cold and ff_cold, and 42 at ss_hot, where the decimator's first retiming latch takes the 1 GHz tap one I period later. Those places come from combining the lane runs' timing of ``e`` and the four streams with the ``deser`` slice's captures (``athwart/place.py``), not from a run of ``rx_top``.

The lane places its samples against the median crossing of the table. An edge sample belongs to the boundary whose median crossing lies nearest, and a data sample to the bit whose eye (from one median crossing to the next) holds it, so a table whose crossings lie half a UI or more after their boundaries is sampled correctly. Bit errors and the edge split (every edge sample at a transition, rising and falling apart) are counted from the first word in tracking. The fine search holds trial codes near 8 GHz with the proportional path, which leans the edge samples apart and slips bits, and those words would otherwise be counted too. It prints ``unknown_outputs`` from the reset test and ``failures`` over these cases:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Passes when
   * - Reset test
     - no output bit and no register bit is x or z during and after reset, with the word unknown and its clock stopped, then running
   * - Register write and read-back
     - every setting reads its reset value, then a written value unlike it, then its reset value again
   * - PRBS31 and PRBS7 in loopback
     - no error counted over 64 words of each
   * - Training at each corner's estimate, +12 and -12 mV at the pads
     - tracking with no flag, offset code within 2 of the code at which the lane's edge samples split evenly, lock within 200 us, no PRBS error, and the place search's last result the lane's places in both slot parities
   * - Training at tt, +12 mV, with the divide-by-8 in each of its eight start states, the divider chain in each of its eight and the decimator's toggle in both (eight runs)
     - as above
   * - Training at tt, +12 mV, E0 at place 0 and E1 at place 47 (two runs, the ends of the search)
     - as above
   * - Training at tt, +12 mV, E0 at place 48, beyond the search
     - halted with ``place_miss`` and no other flag, after the offset search, the last search flagged
   * - 80 mV at the pads
     - offset time-out and no other flag, code at -32, tracking
   * - DAC sign reversed, +12 mV at the pads
     - offset time-out and no other flag, code and rail flag at -32 or 31, tracking
   * - Word clock stopped in the band search
     - halted with the dead clock and a time-out flagged
   * - Divider dropping every other edge
     - halted with a time-out flagged
   * - Repeating idle word in tracking
     - offset code and decision count unchanged over 80 us while the decimator sees one direction only
   * - 8 GHz midway between two bands 0.6 of the fine range apart
     - fine searches at two adjacent bands only, the better kept, ``window_miss`` set, phase lock within 200 us
   * - Die warming from -40 to 105 C in tracking, ss_cold and ff_cold
     - still tracking with no flag and no loss of lock, no PRBS error and no wrong bit, the fine code off both rails throughout, and the ring at the last codes with the whole drift within 1.5 proportional steps of 8 GHz
   * - Reset in offset cancellation
     - codes back at reset values during reset, then a full training as above

The planted fault ``tests/faults/offset_lean_sign.patch`` reverses the offset loop's lean and must fail this bench.

The warming case trains on a cold corner's tables with +12 mV at the pads and tracks for 10 us. The die then warms from -40 to 105 C at a constant rate over 40 us and stays at 105 C for 10 us more. The lane multiplies its ring table by the ring's change at held codes, interpolated in temperature between the points of the ``osc`` drift table at the corner's own supplies (extracted ring core):

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Corner
     - Codes held in ``osc``
     - 27 C
     - 105 C
   * - ss_cold
     - band 3, fine 98
     - -1.03%
     - -3.07%
   * - ff_cold
     - band 25, fine 135
     - +1.76%
     - +2.60%

A die in its package takes milliseconds or more to warm by 145 K, so the 40 us warming makes the integral path follow far faster than it must in use.

The model's own tables at ss_cold and ss_hot, which share their supplies, differ by -3.04% at band 3, fine 98 and by -2.52% at band 4, fine 161, where the lane trains. The case applies the ``osc`` figure to every code, the harsher of the two at band 4.

Results
-------

From the ``logic`` bench in the CI run of 67dd8f6, on the model's tables in ``tests/cases`` (behavioural lane, not transistors). The bench took 371.6 CPU s, with 0 failures and 0 unknown outputs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - Codes (band, fine, offset)
     - Lock
     - Offset decisions
   * - tt, +12 and -12 mV
     - 13, 122, -5 and 13, 122, 8
     - 124.6 and 124.4 us
     - 11 and 7
   * - ss_hot, +12 and -12 mV
     - 2, 134, -5 and 2, 134, 8
     - 124.4 us
     - 7 and 8
   * - ss_cold, +12 and -12 mV
     - 4, 161, -7 and 4, 161, 10
     - 124.4 and 124.3 us
     - 7 and 7
   * - ff_cold, +12 and -12 mV
     - 25, 134, -5 and 25, 133, 8
     - 124.5 us
     - 7 and 9
   * - tt, +12 mV, eight start states of the dividers and the toggle
     - 13, 122 to 123, -5 to -6
     - 124.4 to 124.7 us
     - 7 to 10
   * - tt, +12 mV, E0 at place 0 and at place 46
     - 13, 123, -5
     - 124.6 us
     - 7 and 7
   * - tt, +12 mV, E0 at place 48
     - halted, ``place_miss``
     - none
     - none run
   * - 80 mV at the pads
     - 13, 122, -32, offset time-out, searched
     - 242.4 us
     - 11
   * - DAC reversed, +12 mV
     - 13, 108, -32, offset time-out
     - 124.6 us
     - 2
   * - 8 GHz midway between bands 15 and 16
     - 15, 51, window miss
     - 195.5 us
     - none run
   * - ss_cold warming, +12 mV
     - 4, 161 to 221, -7
     - 124.4 us
     - 7
   * - ff_cold warming, +12 mV
     - 25, 134 to 90, -5
     - 124.5 us
     - 7

Every training settled within a code of the even split. Each had no wrong bit in the 162688 to 172544 bits of tracking, with edge ones between 0.489 and 0.525 in each direction.

Every place search that ended in tracking found the lane's places in both slot parities: places 40 and 41 in the corner trainings, 40 and 41 or 41 and 40 with the dividers in their eight start states as the slot parity of E0 changed, and 0 and 1 or 46 and 47 at the ends of the range. A search took 3.3 to 3.7 us, which puts phase lock 3.5 to 3.9 us later than before the place search (120.8 us). With E0 at place 48 the first phase lock missed twice, the offset search ran, and the second phase lock missed twice more and halted with ``place_miss`` and no other flag.

With 80 mV at the pads the eye is closed at the first phase lock. Its place search passed after 2.6 us, but the integral path could not lock and phase lock timed out. The offset search stepped the code toward the rail, the second phase lock searched the places again and held at 242.4 us, and offset cancellation took the code to -32 and then to the rail. Tracking had no wrong bit in 170368 bits, with edge ones of 0.764 rising and 0.774 falling from the remaining offset.

The stopped word clock and the divider that drops every other edge both ended halted with the dead clock and the band search time-out flagged. The reset in offset cancellation was followed by a full training to code -5 with a new place search. The idle word left the code at -5 and the decision count at 11 while the decimator saw 40004 rising and no falling idle transitions.

The warming held lock at both corners with no PRBS error and no wrong bit in about 970000 bits of tracking. At ss_cold the fine code rose from 160 to 220 (221 at most), 34 codes short of the rail, and at ff_cold it fell from 134 to 90. In one-off runs of the ss_cold case outside the bench, not kept and made before the place search, a warming over 10 us also held lock, while one over 4 us lost it. There the ring's drift outran the path, which stopped at code 193 with the ring at 7.856 GHz. The checker counted 45827 errors, yet the sequencer stayed in tracking with no flag, because nothing in tracking checks lock.

Training on the model's tables
------------------------------

The ``model`` bench builds the tables from block simulations of the schematic at its corner and calls the same training for +12 and -12 mV at the pads. In the CI run of 67dd8f6 (behavioural lane on the model's tables) both trainings at tt reached band 13, fine 123, with offset codes -5 and 7, no flag and phase lock at 124.5 us (124.4 to 124.6 us at the four corners). The bench printed a timing margin of 0.475 UI at tt and 351 CPU s there, two of its decks retried on the reference's NaN (R31). Before the place search the bench gave lock at 120.8 us and 233 CPU s at tt in the CI run of 17848d0.

Two properties of these tables matter for the loop:

- The crossings fall in two clusters about 0.13 UI apart (-0.09 to -0.01 UI and 0.12 to 0.18 UI after the boundary), because a transition that ends a run of two or more equal bits crosses early and one after a single bit crosses late. The lane locks in the gap, so the edge samples split evenly for any offset within about 8 mV of zero at the pads. The settled code is then wherever the successive approximation leaves it inside that span, and one code no longer moves the split.
- The DAC reaches about 60 mV, and an offset of 66 mV or more at the pads closes the eye before the offset loop runs. Such a training reaches the offset loop only through the offset search after the first lock time-out.

