athwart-lane datasheet
======================

athwart-lane is a 16 Gb/s NRZ receiver lane for the IHP SG13G2 process. It takes a differential signal at its pads after up to 14 dB of board loss at 8 GHz and delivers a 128-bit word at 125 MHz with its own recovered clock. The lane carries its own 8 GHz quadrature ring oscillator, so it needs only a 125 MHz reference, and it cancels its input offset on live traffic from the same edge samples that its phase detector reads. No calibration pattern, input short or extra sampler is needed.

Block diagram
-------------

.. code-block:: text

   pad ─ ESD ─ term ─ CTLE1 ─ CTLE2 ─ BUF (+offset DAC) ─┬─ D0 D1 samplers + slaves (I) ─ 1:2 ─┬─ four 4 Gb/s streams ─ CML 1:2 ─ CML→CMOS ─ CMOS 1:2 ─ 1:8 ─ word
                                                         └─ E0 E1 samplers + slaves (Q) ─ edge decimator ─ one edge sample a ns ─┘
   ring (32 bands, 8-bit fine DAC) ─ I/Q clock buffers ─ samplers, ÷2 ÷2 ÷2 (4, 2, 1 GHz)
   Alexander detector on the four slaves ─ proportional current ─ ring
   logic on clk_ref: band search, fine search, integral path, offset loop, PRBS checker, registers

The analog path is npn13G2 CML on the 2.5 V supply. The pads are terminated in 92 ohm differential to an on-die common mode. Two CTLE stages boost 8 GHz by about 17 dB over DC, and a limiting buffer with a 6-bit offset DAC drives four half-rate latches: two data samplers on the in-phase clock and two edge samplers on the quadrature clock. Each latch is followed by a retiming slave. An Alexander phase detector on the four slaves steers a proportional current into the ring on every bit, and the logic's integral path moves the ring's fine code. The data streams are demultiplexed in CML to 2 Gb/s, moved to CMOS, split once more in CMOS and shifted into the 128-bit word. One edge sample in sixteen, E0 and E1 in turn, is decimated to 1 Gb/s and delivered with the word. The logic finds each edge sample's two neighbouring bits in the word at phase lock and counts those triples for the integral path and the offset loop.

Training
--------

After reset the logic, on the 125 MHz reference, searches the ring's band, then the fine code, against the reference count. At phase lock it finds where the edge samples sit among the data bits of the word, hands the fine code to the integral path and waits for lock. It then runs the offset loop, which counts the ones among the edge samples at rising and falling transitions apart and steps the offset DAC until both split evenly, and stays in tracking with both loops running. Each step has its own time-out and sticky flag. The lane logic notes give the sequence, the loops and every register in full.

Ports
-----

Analog block (``rx_top`` in ``circuits/rx_top.sp``, which joins ``lane_top`` and ``deser_top``). ``lane_top`` hands ``deser_top`` the four 4 Gb/s streams, the 2 GHz and 1 GHz clocks, the 1 GHz data-level tap, the decimated edge stream ``e`` and ``ibias``, so every input of ``deser_top`` is driven inside the product. The streams enter ``deser_top`` in the order q0, q2, q1, q3, because ``demux12`` puts lane bits 4m and 4m+2 on q0 and q1. In ngspice, a deck that defines parameters named ``vcc`` or ``vdd`` leaves ``rx_top``'s deserialiser unpowered, with no error, because ngspice reads those names on its 157-node ``deser_top`` line as the parameters. Such a deck must use other parameter names.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - ``padp``, ``padn``
     - in
     - differential receiver input, terminated on die. AC coupled, or DC coupled at the termination's common mode (``vtcm``). A driver whose common mode is at ground leaves the front end without gain.
   * - ``band[4:0]``
     - in
     - ring band from the logic, a higher band slower
   * - ``fine[7:0]``
     - in
     - ring fine code from the logic, a higher code faster
   * - ``os[5:0]``
     - in
     - offset DAC code, two's complement
   * - ``word[127:0]``
     - out
     - data, word bit 16b + 4j + s is lane bit 128w + 16b + 4j + s, so bit 0 is the earliest
   * - ``word[135:128]``
     - out
     - the eight decimated edge samples, bit 128 + k for slot k (slot 0 earliest, one a nanosecond), E0 and E1 in turn
   * - ``clk_word``
     - out
     - ring divided by 64, 125 MHz in lock, the word launches on its rising edge and the logic takes it on the falling edge
   * - ``vcc``
     - supply
     - 2.5 V for the CML path, the ring and the clocks
   * - ``vdd``
     - supply
     - 1.2 V for codes, bias switches and the CMOS deserialiser
   * - ``gnd``
     - supply
     - common ground

Logic (``lane_logic``):

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk_ref``
     - in
     - 1
     - 125 MHz reference
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``clk_word``, ``word``
     - in
     - 1, 136
     - from the analog block, captured on the falling edge of ``clk_word``
   * - ``band``, ``fine``, ``os``
     - out
     - 5, 8, 6
     - codes to the analog block
   * - ``locked``
     - out
     - 1
     - the lane is tracking
   * - ``alarm``
     - out
     - 1
     - a time-out, a dead word clock or a place miss is flagged
   * - ``reg_address``, ``reg_write``, ``reg_write_data``, ``reg_read_data``
     - in, in, in, out
     - 4, 1, 16, 16
     - register port on ``clk_ref``

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 62

   * - Address
     - Name
     - Access
     - Contents
   * - 0
     - ``CONTROL``
     - rw
     - restart, clear flags, PRBS31 or PRBS7, loopback, band, fine and offset overrides, offset loop in tracking
   * - 1
     - ``OVERRIDE``
     - rw
     - band and fine codes used when overridden
   * - 2
     - ``OFFSET_OVERRIDE``
     - rw
     - offset code used when overridden
   * - 3
     - ``TARGET``
     - rw
     - reference count of an 8 GHz ring and the lock tolerance
   * - 4
     - ``WINDOW``
     - rw
     - central window of the fine code after phase lock
   * - 5
     - ``GAINS``
     - rw
     - integral gain and offset threshold
   * - 6, 7
     - ``SEARCH_TIMEOUTS``, ``LOOP_TIMEOUTS``
     - rw
     - time-outs of the band and fine searches, phase lock and offset cancellation
   * - 8
     - ``DECISIONS``
     - rw
     - offset decisions before the loop gives up
   * - 9
     - ``COUNT_LIMITS``
     - rw
     - plausible reference counts, below or above which the word clock is dead
   * - 10
     - ``STATUS``
     - ro
     - training step, flags, window miss, offset rail, place miss (bit 11, sticky)
   * - 11 to 14
     - ``CODES``, ``OFFSET``, ``COUNT``, ``ERRORS``
     - ro
     - codes as driven, offset decisions, the last reference count, PRBS errors in tracking
   * - 15
     - ``PLACES``
     - ro
     - the last place search: even-slot place [5:0], odd-slot place [13:8], search ended [14], no plausible place [15]

Supplies and power
------------------

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Supply
     - Range
     - Use
   * - ``vcc``
     - 2.5 V ±5%
     - CML front end, samplers, ring, clock buffers, dividers, decimator, the deserialiser's CML 1:2 and level shifters
   * - ``vdd``
     - 1.2 V ±5%
     - offset and ring DACs, bias switches, CMOS 1:2 and 1:8 and the logic

At tt in the lane run of the CI run named under Results (schematic with the extracted ring core), the lane drew 89.0 mW from ``vcc`` at the board with the package and 1.9 mW from ``vdd``, and its deserialiser slice 14.8 mW, which gives 6.61 pJ/bit at 16 Gb/s. The first rank of the ``demux14`` that the lane carries as its load is metered apart and counted once, in the slice. The current of each block over the compared window is:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Block
     - mA from ``vcc``
     - mA from ``vdd``
     - Function
   * - ``ctle_stage``
     - 5.11
     -
     - both CTLE stages
   * - ``clk_buffer``
     - 5.19
     -
     - I and Q clock buffers with their followers
   * - ``cml_div2``
     - 5.14
     -
     - the three dividers (4, 2 and 1 GHz)
   * - ``ring_osc``
     - 5.07
     - 0.05
     - the ring core
   * - ``cml_sampler``
     - 3.89
     -
     - the four samplers
   * - ``demux12``
     - 3.42
     -
     - the two 1:2 demultiplexers
   * - ``edge_decimator``
     - 2.41
     -
     - 1 GHz retiming on I, E0 and E1 capture, toggle and output
   * - ``cml_buffer``
     - 2.24
     - 0.10
     - limiting buffer and offset DAC
   * - ``cml_latch``
     - 1.95
     -
     - the four retiming slaves
   * - ``rx_bias``
     - 0.71
     - 0.97
     - bias reference
   * - ``bbpd``
     - 0.49
     -
     - Alexander phase detector
   * - ``ring_dac``
     -
     - 0.47
     - ring fine DAC

Results
-------

Every figure below comes from the CI run of commit 67dd8f6 (``signoff run`` on ``signoff/athwart_lane.toml``), at the corner named, with the lane and the deserialiser slice on the product's loads. Schematic figures simulate the hand-written netlists with estimated wire loads and the ring core from its extraction (capacitance only). Model figures are estimates of the Python model whose parameters come from block simulations at the same corner, with the random jitter and phase walk of the ring's ``.noise`` run. A lane run compares 560 bits, which shows that the lane works at that corner and says nothing about an error rate of 1e-12.

.. list-table::
   :header-rows: 1
   :widths: 24 18 16 24 18

   * - Row
     - Limit
     - Worst
     - Other corners
     - Source
   * - CTLE boost at 8 GHz over DC
     - at least 14 dB (ss_hot, ss_cold)
     - 16.76 dB at ss_hot
     - 17.09 ss_cold
     - ``ctle``, schematic
   * - Return loss to 8 GHz
     - at least 8 dB
     - 8.69 dB at ss_hot
     - 11.27 tt, 10.83 ss_cold, 10.73 ff_cold
     - ``return_loss``, schematic
   * - Offset after trim, 20 mismatch samples
     - at most 8 mV (stretch 4 mV), tt
     - 2.48 mV, sample 7
     - 0.55 to 2.48 mV
     - ``offset``, schematic, at the code nearest the edge latches' balance as the bench picks it. The offset loop is not run there, and with the loop on live traffic the worst latch misses the 4 mV stretch row.
   * - Offset before trim
     - reported, tt
     - 20.54 mV
     - 2.10 to 20.54 mV
     - ``offset``, schematic
   * - Lowest band
     - at most 7.5 GHz
     - 6.80 GHz at ff_cold
     - 5.55 tt, 4.64 ss_hot, 4.52 ss_cold
     - ``osc``, extracted ring core
   * - Highest band
     - at least 8.5 GHz
     - 8.70 GHz at ss_hot
     - 10.74 tt, 9.01 ss_cold, 13.51 ff_cold
     - ``osc``, extracted ring core
   * - Band overlap
     - at least 10%
     - 65.3% at ss_cold
     - 66.4 tt, 71.1 ss_hot, 77.7 ff_cold
     - ``osc``, extracted ring core
   * - Eye height at the latch input
     - at least 60 mVppd (ss_hot, ss_cold)
     - 259.0 mVppd at ss_cold
     - 262.1 ss_hot (359.1 tt, 555.1 ff_cold)
     - ``lane``, schematic with extracted ring core
   * - Eye width
     - at least 0.45 UI (ss_hot, ss_cold)
     - 0.568 UI at ss_hot
     - 0.570 ss_cold (0.623 tt, 0.720 ff_cold)
     - ``lane``, schematic with extracted ring core
   * - Bit errors
     - 0 at tt and every corner
     - 0
     - 0 at all four
     - ``lane``, schematic with extracted ring core
   * - Bits compared
     - at least 500
     - 560
     - 560 at all four
     - ``lane``, schematic with extracted ring core
   * - Edge samples wrong between two equal bits
     - 0
     - 0
     - 0 of 14 to 19 at all four
     - ``lane``, schematic with extracted ring core
   * - Energy
     - at most 8 pJ/bit (tt)
     - 6.61 pJ/bit
     - see Supplies and power
     - ``lane`` and its deserialiser slice, schematic with extracted ring core
   * - Model eye against the lane's
     - at most 20%
     - 6.3% at ff_cold
     - 5.8 tt, 0.001 ss_hot, 4.5 ss_cold
     - ``lane``, model against schematic
   * - Deserialiser word errors
     - 0
     - 0
     - 0 in 96 bits at all four
     - ``deser``, schematic
   * - Timing margin at 1e-12
     - at least 0.15 UI
     - 0.475 UI at tt
     - 0.517 ss_hot, 0.534 ss_cold, 0.552 ff_cold
     - ``model``, estimate
   * - Lock time, reset to phase lock (``locked`` rises after offset cancellation)
     - at most 200 us
     - 124.6 us at ff_cold
     - 124.5 tt and ss_cold, 124.4 ss_hot
     - ``model``, logic on the model
   * - Jitter tolerance at 5 MHz
     - at least 0.3 UIpp (stretch)
     - 2.69 UIpp at ss_hot
     - 3.37 tt, 3.35 ss_cold, 4.06 ff_cold
     - ``model``, estimate
   * - Logic bench failures
     - 0
     - 0
     - 
     - ``logic``, Icarus and cocotb
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - ``logic``, Icarus
   * - Setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.173 ns at the slow corner
     - 1.848 ns at the fast corner
     - ``flow``, routed logic
   * - Hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.071 ns at the fast corner
     - 0.173 ns at the slow corner
     - ``flow``, routed logic
   * - Detailed-routing violations
     - 0
     - 0
     - 13,257 cells on 496,768 um2 of core
     - ``flow``, routed logic
   * - C_comp against the pad at 8 GHz
     - at most 10%
     - 2.28% at ss_cold
     - 0 tt, 0 ss_hot, 0.02 ff_cold
     - ``ibis``, IBIS file against schematic
   * - IBIS-AMI eye against the lane's
     - at most 20% (tt)
     - 13.6%
     - 408.0 mV against 359.1 mV
     - ``lane``, IBIS-AMI model against schematic

The corners are tt (27 C, nominal supplies), ss_hot (ss, 105 C, supplies 5% low), ss_cold (ss, -40 C, supplies 5% low) and ff_cold (ff, -40 C, supplies 5% high). The ring core is signed off on its own (zero DRC errors, an LVS match, Q behind I within 0.02 UI of a quarter period at every corner).

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - View
     - Contents
   * - ``circuits/``
     - SPICE netlists of every block, one block a file
   * - ``rtl/``
     - the lane logic in SystemVerilog, top ``lane_logic``
   * - ``layout/ring_osc.py``
     - the ring core's layout, written as GDS by ``make layout``
   * - ``ibis/athwart_rx.ibs``
     - IBIS model of the receiver pad with its ESD and termination, typical, slow and fast
   * - ``ami/``
     - IBIS-AMI receiver model (front end and clock recovery) in C++, built by ``make ami`` into ``build/ami/``
   * - ``flow/``
     - the logic through the stock OpenROAD flow of the PDK

Plots
-----

.. figure:: channel_loss.png

   Insertion loss of the board channel that every lane run uses, the project's own RLGC model fitted to 14 dB at 8 GHz (``channel/plot_loss.py``).

.. figure:: eye_ss_hot.png

   Latch input at ss_hot folded on the recovered clock, from the lane run at ss_hot of the CI run named under Results (schematic with the extracted ring core, ``benches/plot_eye.py``).

.. figure:: bathtub_ss_hot.png

   Estimated error rate against the sampling instant at ss_hot, from the model run at ss_hot of the same CI run (``benches/plot_bathtub.py``). It is a model estimate with the random jitter and phase walk printed under the plot, both from the ring's ``.noise`` run at that corner, the die ripple and the residual offset at the trained code.

.. figure:: training_tt.png

   Band, fine and offset codes of one training of the logic on the tt model with +12 mV at the pads (Icarus and the behavioural lane, ``benches/plot_training.py``).

.. figure:: ring_osc_layout.png

   The ring core as drawn by ``layout/ring_osc.py`` (26,682 um2).

Limits of this datasheet
------------------------

- A lane run compares a few hundred bits. It shows that the lane works at that corner and says nothing about an error rate of 1e-12. Rates of 1e-12 and jitter tolerance are estimates of the model.
- The board channel is the project's own RLGC model fitted to 14 dB at 8 GHz. No compliance with an interface standard is claimed.
- The ring core is drawn and extracted (capacitance only). Every other block is simulated from its schematic with estimated wire loads.
- Rows still open are listed in ``signoff/pending`` with their best figures.
