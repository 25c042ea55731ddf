# athwart-lane

athwart-lane is a 16 Gb/s NRZ receiver lane on IHP SG13G2. It terminates the pads, equalises a 14 dB board trace with two CTLE stages, samples at half rate with its own 8 GHz quadrature ring, and delivers four 4 Gb/s streams that a CML 1:2, level shifters at 2 Gb/s, a CMOS 1:2 and a CMOS 1:8 turn into a 128-bit word at 125 MHz. The data path is npn13G2 CML on a 2.5 V supply (`vcc`). Bias, codes and the CMOS deserialiser use sg13_lv devices on 1.2 V (`vdd`).

Its offset is cancelled on live traffic. The same edge samples that the bang-bang phase detector reads are counted at each transition, rising and falling apart: a phase error leans the two directions apart, and an offset leans both the same way. The logic steps the offset DAC until both split evenly, so the lane needs no calibration pattern, extra sampler or input short.

```
 pad ─ ESD ─ term ─ CTLE1 ─ CTLE2 ─ BUF (+offset DAC) ─┬─ D0 D1 samplers + slaves (I) ─ 1:2 ─┬─ four 4 Gb/s streams ─ CML 1:2 ─ CML→CMOS ─ CMOS 1:2 ─ 1:8 ─ word
                                                       └─ E0 E1 samplers + slaves (Q) ─ edge decimator ─ one edge sample a ns ─┘
 ring (32 bands, 8-bit fine DAC) ─ I/Q clock buffers ─ samplers, ÷2 ÷2 ÷2 (4, 2, 1 GHz)
 Alexander detector on the four slaves ─ proportional current ─ ring
 logic on clk_ref: band search, fine search, edge place search, integral path, offset loop, PRBS checker, registers
```

## Results

Every figure below comes from the CI run of commit 67dd8f6 (`.ci/run` on a clean clone with a copy of `shared/` beside it and an empty HOME), unless its row names another run. In that run the lane and the `deser` slice carry the deserialiser's real loads (below). Circuit figures are simulations of the hand-written netlists with estimated wire loads, except the ring core, which is drawn and simulated from its extraction (capacitance only) in every bench that uses it: `osc`, `model`, `lane` and the ring's own configuration. Model figures are estimates of the Python model whose parameters come from block simulations at the same corner. A lane run compares a few hundred bits, which shows that the lane works at that corner and says nothing about an error rate of 1e-12.

### Rows of the specification

| Row (limit) | Worst | All corners | Source |
|---|---|---|---|
| CTLE boost at 8 GHz (at least 14 dB, slow corners) | 16.76 dB at ss_hot | 17.09 at ss_cold | `ctle`, schematic |
| Return loss to 8 GHz (at least 8 dB) | 8.69 dB at ss_hot | 11.27 tt, 10.83 ss_cold, 10.73 ff_cold | `return_loss`, schematic |
| Offset after trim (at most 8 mV, stretch 4 mV) | 2.48 mV, tt sample 7 of 20 | 0.55 to 2.48 mV | `offset`, schematic, 20 mismatch samples, at the code nearest the edge latches' balance as the bench picks it. The offset loop is not run there, and with the loop on live traffic the worst latch misses the 4 mV stretch row |
| Offset before trim (reported) | 20.54 mV | 2.10 to 20.54 mV | `offset`, schematic |
| Lowest band (at most 7.5 GHz) | 6.80 GHz at ff_cold | 5.55 tt, 4.64 ss_hot, 4.52 ss_cold | `osc`, extracted ring core |
| Highest band (at least 8.5 GHz) | 8.70 GHz at ss_hot | 10.74 tt, 9.01 ss_cold, 13.51 ff_cold | `osc`, extracted ring core |
| Band overlap (at least 10%) | 65.3% at ss_cold | 66.4 tt, 71.1 ss_hot, 77.7 ff_cold | `osc`, extracted ring core |
| Eye height at the latch input (at least 60 mVppd, slow corners) | 259.0 mVppd at ss_cold | 262.1 ss_hot (359.1 tt, 555.1 ff_cold) | `lane`, schematic with extracted ring core |
| Eye width (at least 0.45 UI, slow corners) | 0.568 UI at ss_hot | 0.570 ss_cold (0.623 tt, 0.720 ff_cold) | `lane`, schematic with extracted ring core |
| Bit errors, tt and every corner (0) | 0 | 0 at all four | `lane`, schematic with extracted ring core |
| Bits compared (at least 500) | 560 | 560 at all four | `lane`, schematic with extracted ring core |
| Edge samples wrong between two equal bits (0) | 0 | 0 of 14 to 19 (34 to 35 samples) at all four | `lane`, schematic with extracted ring core |
| Energy (at most 8 pJ/bit, tt) | 6.61 pJ/bit | 89.0 mW from vcc at the board, 1.9 mW from vdd, 14.8 mW deserialiser | `lane` and its deserialiser slice, schematic with extracted ring core |
| Model eye against the lane's (at most 20%) | 6.3% at ff_cold | 5.8 tt, 0.001 ss_hot, 4.5 ss_cold | `lane`, model and schematic with extracted ring core |
| Deserialiser word errors (0) | 0 | 0 in 96 bits at all four (80 stream bits and two complementary words of 8) | `deser`, schematic |
| Timing margin at 1e-12 (at least 0.15 UI) | 0.475 UI at tt | 0.517 ss_hot, 0.534 ss_cold, 0.552 ff_cold | `model`, estimate |
| Lock time, reset to phase lock (at most 200 us, `locked` rises after offset cancellation) | 124.6 us at ff_cold | 124.5 tt and ss_cold, 124.4 ss_hot | `model`, logic on the model |
| Jitter tolerance at 5 MHz (stretch, at least 0.3 UIpp) | 2.69 UIpp at ss_hot | 3.37 tt, 3.35 ss_cold, 4.06 ff_cold | `model`, estimate |
| Logic bench failures (0) | 0 | | `logic`, Icarus and cocotb |
| Unknown outputs after reset (0) | 0 | | `logic`, Icarus |
| Setup slack, slow and fast, 5% derate (at least 0) | 0.173 ns at the slow corner | 1.848 ns at the fast corner | `flow`, routed logic |
| Hold slack, slow and fast, 5% derate (at least 0) | 0.071 ns at the fast corner | 0.173 ns at the slow corner | `flow`, routed logic |
| Detailed-routing violations (0) | 0 | 13,257 cells on 496,768 um2 of core, no antenna violation | `flow`, routed logic |
| C_comp of the IBIS file against the pad at 8 GHz (at most 10%) | 2.28% at ss_cold | 0 tt and ss_hot, 0.02 ff_cold | `ibis`, IBIS file against schematic |
| IBIS-AMI eye against the lane's (at most 20%, tt) | 13.6% | 408.0 mV against 359.1 mV | `lane`, IBIS-AMI model through pyibis-ami against schematic with extracted ring core |

The model's random jitter (0.0017 to 0.0023 UI rms at each sampling instant) and the ring's phase walk (0.0018 to 0.0027 UI rms a UI) come from a `.noise` run of a schematic ring stage held at its crossing with its clock buffer, divided by the extracted core's edge slopes. The detector's offset (-0.004 to +0.017 UI) and latency (1.13 to 1.58 UI) come from a short run of the detector on the CML buffer. Both are made by the `model` bench at each corner (figures from its runs in the CI run). The logic bench's cases in `tests/cases/lane_*.json` were written by `make lane-parameters` before this round's detector and latch changes and were not written again. The model's rates are estimates with these, the proportional path's dither, the quadrature error of the ring and the supply pushing under 40 mVpp of ripple. The plots `doc/eye_ss_hot.png`, `doc/eye_tt.png` (`benches/plot_eye.py`) and `doc/bathtub_ss_hot.png` (`benches/plot_bathtub.py`) were drawn from the run folders of the CI run above, and `doc/training_tt.png` by `python3 -m benches.plot_training --corner tt` on the committed `tests/cases/lane_tt.json`.

### Product netlist

`circuits/rx_top.sp` joins `lane_top` and `deser_top` into the product, and `lane_top` brings out every net that `deser_top` takes (the four streams, the 2 and 1 GHz clocks, the 1 GHz data-level tap, the decimated edge stream `e` and `ibias`). `tests/test_rx_top.py` fails when a port of `deser_top` is driven from neither. The `lane` deck loads those nets as the product does: the CML first rank of each `demux14` as transistors, and every other deserialiser input on them (the rank's next stage, 15 clock pins a side on the 2 GHz clock, the two shifters on the tap and the edge shifter) as its capacitance from an AC run of that cell at the corner (`athwart/loads.py`), with the wire estimates of `deser_top` and `rx_top`. Nothing of the deserialiser hangs on the 1 GHz clock any more. The `deser` slice is driven through a copy of the lane's retiming latch and `demux12`, is built from the instances of `lane_divider` and `deser_clock`, and carries the same measured loads for the blocks it does not simulate.

In ngspice, a deck that defines parameters named `vcc` or `vdd` leaves `rx_top`'s deserialiser unpowered, with no error, because ngspice reads those names on its 157-node `deser_top` line as the parameters. Such a deck must use other parameter names.

### Edge path and the word

The decimator takes only the edge sample, E0 and E1 in turn, one a nanosecond. It retimes the 1 GHz tap on I, captures E0 on the retimed edge after I falls and E1 on the one after I rises (each through a compensated divider to clock level), and a toggle picks one of them each nanosecond. `deser_top` shifts that stream into `word[135:128]`, one sample a slot. The logic pairs each sample with its two neighbouring bits from the word (`rtl/edge_pairing.sv`), after `rtl/lock_monitor.sv` has found their place at phase lock: it tries 48 places, from one slot before the sample's own to one slot after it, with E0 and E1 judged together, and keeps the place where the fewest samples between two equal bits differ from them. Combining the lane runs' timing of `e` and the streams with the `deser` slice's captures (`athwart/place.py`, not a run of `rx_top`) puts E0 at place 40 at tt, ss_cold and ff_cold and at 42 at ss_hot, where the decimator's first retiming latch takes the tap one I period later, inside the search at every corner. The logic bench's plant puts it at 40, and its cases start the divider chain, the divide-by-8 and the toggle in each of their states and put the place at both ends of the search.

### Energy

The lane draws 6.61 pJ/bit at tt in the CI run, against 8 in the specification and 6.7 in the plan (8.42 before this round): 89.0 mW from `vcc` at the board with the package, 1.9 mW from `vdd` and 14.8 mW in the deserialiser slice, over 16 Gb/s. Block currents come from the lane's own meters over the compared window (schematic with the extracted ring core), against the plan's budget at tt:

| block | mA from `vcc` | mA from `vdd` | budget, mA at 2.5 V |
|---|---|---|---|
| `ctle_stage`, both stages | 5.11 | | 5 |
| `cml_buffer` and offset DAC | 2.24 | 0.10 | 2.5 |
| samplers (`cml_sampler`) and slaves (`cml_latch`, two units) | 3.89 and 1.95 | | 6 |
| `edge_decimator` | 2.41 | | 2.5 (7.91 before) |
| `bbpd` | 0.49 | | 1.2 |
| `ring_osc` | 5.07 | 0.05 | 5 |
| `ring_dac` | | 0.47 | |
| `clk_buffer`, I and Q | 5.19 | | 6 |
| `cml_div2`, three dividers | 5.14 | | 4 |
| `demux12`, two | 3.42 | | 3 |
| `rx_bias` | 0.71 | 0.97 | 0.7 |
| deserialiser slice (CML 1:2, shifters, CMOS 1:2 and 1:8) | 14.8 mW in all | | 1:4 4.5, shifters 1.9, CMOS 1:8 6 mW |

The saving came from the edge-only decimator (5.5 mA), single-instance input pairs and two-unit slaves (1.9 mA), the clock buffers' lighter follower sinks (0.8 mA) and the move to CMOS at 2 Gb/s behind the CML 1:4's first rank (23.6 to 14.8 mW in the slice). The dividers stay 1.1 mA over their budget, because every larger cut made the 1 GHz tap later, and the tap already meets the decimator's first retiming latch inside its aperture at ss_hot.

### Ring layout

The ring core is drawn by `layout/ring_osc.py` (klayout.db, the kit's PCells) and signed off on its own by `signoff/ring_osc.toml` (kind analog): zero DRC errors in the kit's deck, an LVS match, and the row `ring_quadrature` (Q behind I by a quarter period within 0.02 UI, band 15 and fine 128, ring loaded by both clock buffers and the lane's clock loads). In the CI runs of f84d6a7, 17848d0 and 67dd8f6 this configuration gave SIGNOFF PASS, as `signoff run signoff/ring_osc.toml -j 1` on it alone had before (60 s of wall time): DRC and LVS passed, `ring_quadrature` held at all four corners (0.0013 UI at worst, ff_cold, in the run made while it was drawn) and LVS caught the planted fault `tests/faults/ring_layout_switch_drain.patch`. The core covers 26,682 um2 with 505.7 fF of extracted wiring, about 20.5 fF on each clock net. The layout is plotted in `doc/ring_osc_layout.png`, which the same script writes (`$PYTHON_EXE layout/ring_osc.py --image doc/ring_osc_layout.png`).

### Logic through the stock flow

`flow/run.sh` takes `rtl/` through the PDK's stock OpenROAD flow (platform `ihp-sg13g2`) with `CORNERS = slow fast` (1.08 V at 125 C and 1.32 V at -40 C), a 5% derate, `clk_word` at 4.5 ns, `clk_ref` at 8 ns and the word's input delay from the `deser` bench's clock-to-output (618.8 ps at ss_cold, 602.8 ps at ss_hot and 287.1 ps at ff_cold in the CI run, schematic, within the constraints' 0.621 and 0.287 ns). The word is captured on the falling edge of `clk_word`. The `flow` bench runs it on one core into `build/flow/` and reads the flow's own reports. Global routing keeps Metal2 and Metal3 for short hops (adjustments of 0.9 and 0.7, 0.3 on Metal4 and Metal5) at a placement density of 0.5. Repair after global routing, the IR drop analysis, the clock skew reports and the per-stage reports are skipped, since no row reads them. One antenna diode is placed after global routing on `pattern_check.checked[104]` (`flow/diode.tcl`), because detailed routing moves that net's long run down to Metal2, and without it detailed routing needed a second pass of about 400 CPU s. The hook finds the net by name, so a renamed register brings the second pass back, and the flow's own antenna repair after routing stays on. In the CI run (1543 CPU s on one core) the routed logic had 13,257 cells on a core of 496,768 um2, setup slack 0.173 ns at the slow corner and 1.848 ns at the fast one, hold slack 0.173 ns and 0.071 ns, and no routing or antenna violation. The place search took the logic from 10,496 cells. The flow's `make lvs` fails as installed and is not used.

### IBIS model of the pad

`ibis/athwart_rx.ibs` (IBIS 5.0) models `rxp` and `rxn` as inputs with the pad metal, ESD diodes, on-die termination and the first CTLE stage's input. `make ibis` writes it from the `ibis` bench's DC sweeps and 8 GHz AC runs at tt (typ), ss_hot and ff_cold. The termination is in the clamp tables as its Thevenin legs to ground and to `vcc`, so the tables hold for differential signals, and C_comp is the pin's capacitance at 8 GHz under differential drive (232.1 fF typ, 210.2 to 254.1 fF). The `ibis` bench reads the file back with pyibis-ami's parser at every corner and compares C_comp with the AC run. At tt, ss_hot and ff_cold that comparison shows only that the committed file still matches the circuit, since the file was written from those runs. ss_cold, judged against the slow column, is the one independent comparison. In `signoff sim` runs of the `ibis` bench the simulated capacitance was 232.1 fF at tt, 254.1 fF at ss_hot, 248.5 fF at ss_cold and 210.2 fF at ff_cold, and in the CI run C_comp was within 2.28% (ss_cold) of it.

### IBIS-AMI receiver model

`ami/athwart_rx.cpp` is an IBIS-AMI receiver model for the typical corner, built with g++ by `make ami` into `build/ami/athwart_rx_x86_64.so` beside `athwart_rx.ami` and the pad's `.ibs`. `AMI_Init` convolves the channel with the front end's response from the pads to the buffer input, which the `model` bench takes from an AC run of the transistor front end at tt (`make ami-data` copies it to `ami/front_tt.json`). `AMI_GetWave` applies that response, the buffer's limiting curve and its output pole, then recovers the clock as the lane does: Alexander votes on data and edge samples, the proportional step after the detector's latency, and the logic's integral path on decimated edges. Its clock times follow IBIS 7.0, half a UI ahead of the data sample. The `lane` bench at tt loads it through pyibis-ami with the lane's own channel and bits and compares its eye height with the transistor lane's. In the CI run its eye was 408.0 mV against the transistor lane's 359.1 mV (13.6%). The comparison is in `athwart/ami_compare.py`, and `ami/make_ami.py` writes the `.ami` file's defaults from the lane parameters. The AMI part adds about 3 CPU s to the lane bench.

### Codes from the logic on the model

The lane runs at the band, fine code and offset code that the logic found on its corner's model with +12 mV at the pads. The offset code for -12 mV sets the second residual.

| corner | band | fine | offset, +12 mV | offset, -12 mV |
|---|---|---|---|---|
| tt | 13 | 123 | -5 | +7 |
| ss_hot | 2 | 135 | -5 | +8 |
| ss_cold | 4 | 162 | -7 | +9 |
| ff_cold | 25 | 132 | -6 | +7 |

### Our own rows

| Row (limit) | Worst | All corners | Source |
|---|---|---|---|
| `band_step`, band step as a share of the fine range (at most 60%) | 32.9% at ss_cold | 31.6 tt, 27.4 ss_hot, 22.6 ff_cold (band 15 fitted there, 31.4 when simulated) | `osc`, extracted ring core |
| `window_margin`, fine range less band step less twice the drift (at least 0) | 1.43% at ss_hot | 9.79 tt, 1.53 ss_cold, 8.82 ff_cold | `osc`, extracted ring core |
| `osc_vce`, `osc_mos_terminal` (1.6 V, 1.32 V) | 1.40 V, 1.26 V at ff_cold | | `osc`, extracted ring core |
| `ring_quadrature`, Q behind I beyond a quarter period (at most 0.02 UI) | 0.0013 UI at ff_cold | | `ring`, extracted ring core, in `signoff/ring_osc.toml` |
| `detector_zero`, detector zero from the median crossing (at most 0.03 UI) | 0.027 UI at tt | 0.014 ss_hot, 0.017 ss_cold, 0.015 ff_cold | `detector`, schematic |
| `detector_vce` (at most 1.6 V) | 1.37 V at ff_cold | 1.25 tt, 1.16 ss_hot, 1.18 ss_cold | `detector`, schematic |
| `deser_device_limits` (0) | 0 | 0 at all four | `deser`, schematic |
| `divider_vce`, I clock buffer and dividers, through a 1 ns start, settled at 8 and 13.8 GHz and through a 100 ns ramp (at most 1.6 V) | 1.326 V at ss_hot | 1.298 tt, 1.270 ss_cold, 1.326 ff_cold | `divider`, schematic |
| `lane_ring_table`, ring against its table (at most 0.5 proportional steps) | 0.12 at tt | 0.09 ss_hot, 0.11 ss_cold, 0.05 ff_cold | `lane`, schematic with extracted ring core |
| `lane_residual_plus`, `lane_residual_minus` (at most 8 mV) | 2.96 mV at tt | 0.76 to 2.96 mV | `lane`, schematic DC runs |
| `decimator_margin` (at least 20 ps each side) | 43.1 ps at tt | 49.6 ss_hot, 50.5 ss_cold, 43.9 ff_cold | `lane`, schematic with extracted ring core |
| `same_bit`, edge latch decisions against the latch input (at most 4) | 0 | 0 at all four | `lane`, schematic with extracted ring core |
| `model_training_flags` (0), and `training_flags_typical` at tt, which carries the DAC fault | 0 | 0 at all four | `model`, logic on the model |
| `model_dac_range`, half the offset DAC's span (at least 40 mV) | 46.7 mV at ss_cold | 57.4 tt, 58.3 ss_hot, 57.1 ff_cold | `model`, schematic DC runs |
| `model_residual` (at most 8 mV) | 2.90 mV at tt | 2.78 ss_hot, 1.64 ss_cold, 1.14 ff_cold | `model`, estimate |

The detector's zero is met at every corner now that its bench loads the slaves with their real next stages and centres its sweep with the samplers themselves, but at tt with only 0.003 UI to spare, and the PRBS7 figure at tt moved by up to 0.035 UI between sweeps placed differently on the same circuit (hand runs of the `detector` bench), so the row's margin is smaller than its measurement's spread. The decimator's first retiming latch takes the 1 GHz tap 20.6 ps after it changes at ss_hot (`tap_setup_ps`, 40 to 90 ps at the other corners), inside its aperture, so there it takes the tap one I period later and the edge sample sits two bits later in the word. The place search follows it, and no row bounds this.

### Runs outside CI

| Run | What it gave |
|---|---|
| `make offset-corners` at ss_hot | with sweeps that start nearest 0 V, samples 1 to 10 ran (worst residual 5.81 mV, DAC range at least 53.4 mV), sample 11 stopped in the device-limit check's operating point (mended since, not run again), sample 12 in a threshold run's operating point, and 13 to 20 were not run. An earlier sweep, before the first CTLE stage moved to rppd, ran 14 of 20 samples (worst residual 7.66 mV). |
| `make offset-corners` at ff_cold | not run on this front end. An earlier sweep, before the first CTLE stage moved to rppd, was interrupted after 17 of 20 samples (worst residual 1.66 mV, DAC range at least 46.5 mV). |
| `make crossings`, `ctle` and `return_loss` | met at all five crossings on the rppd first stage (boost at least 14.53 dB at slow_hbt_fast_passives, return loss at least 8.71 dB) |
| `make crossings`, `osc` | met at all five on the circuits of f84d6a7 (window margin at least 3.31% at ff_hot_low, highest npn13G2 1.478 V at ss_cold_high), after the clock buffer's sinks were cascoded (1.64 to 1.74 V collector to emitter at three crossings before) |
| `make crossings`, `detector` | met at four crossings on earlier circuits (zero at most 0.019 UI, highest npn13G2 1.417 V at ss_hot_high, where a level-shift sink reached 1.633 V before its mend). At ff_hot_low it stops with "timestep too small" at 20.7 ns (trapezoidal), 21.6 ns (gear), 8.3 ns (1 ps limit) and 1.9 ns (1 Tohm shunt), each time in another HBT, so that crossing has no figures |
| `make crossings`, `deser` | 0 errors and no device-limit violation at five crossings. fast_hbt_slow_passives ran on the deserialiser of f84d6a7 (`python3 -m benches.crossings --corner fast_hbt_slow_passives deser`, 0 errors in 264 bits, highest npn13G2 1.235 V, 686.6 CPU s), the other four on earlier circuits |
| `make crossings`, `sampler` and `divider` | ran at all five crossings. These decks carry no row. |
| Edge place in the word (`python3 -m athwart.place`) | from the lane runs' `lane.txt` (commit 1352eca, the same circuits as CI) and the `deser` slice's `words.txt` at each corner, with the edge shifter's delay from a short deck: E0 at place 40 and E1 at 41 at tt, ss_cold and ff_cold, 42 and 43 at ss_hot. The edge reaches its `deser18` flop at least 337 ps before its shift edge and 410 ps after the previous one. The slice simulates stream q2 alone. From the lane's timing, q0 and q1 reach `demux14`'s first rank 55 to 84 ps earlier against the 2 GHz clock than q2, which would leave them about 13 ps of hold at ss_cold (46 tt, 40 ss_hot, 35 ff_cold), an estimate that no run has checked. |

The crossings other than `ctle`, `return_loss` and the `deser` slice at fast_hbt_slow_passives ran before the first CTLE stage moved to rppd degeneration, so they are not on today's front end. The `ctle` and `return_loss` crossings were run on it (boost at least 14.53 dB at slow_hbt_fast_passives, return loss at least 8.71 dB). The `osc` crossings ran on the schematic ring, not the drawn one. The `sampler` and `divider` crossings also predate the changes to `cml_buffer`'s DAC reference, `ring_dac`, `clk_buffer`, `bbpd`, `edge_decimator` and `cml_div2`, and the `deser` crossings predate the half-unit CML 1:4 and the lighter level shifters. They were not run again, and no crossing was run on the lighter benches and the product's loads of 17848d0, nor on this round's decimator, latches, clocks and deserialiser. What is still open is in `signoff/pending`.

Only `SIGNOFF PASS` from the `signoff` command counts as signed off. Every row of the specification is met in the CI run above. Parts not built yet are listed in `signoff/pending` with their reasons, and CI prints that list.

## Set-up

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `make`. Two commands do all of the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs what it uses, then runs the whole lane at the typical corner (`signoff sim signoff/athwart_lane.toml lane --corner tt`): the model and the logic's two trainings on it, then the transistor lane at the codes they found |
| `make check` | installs what it uses (pip packages, and `patch` and `iverilog` from apt where they are missing), runs the tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` calls `make check`. Other targets:

| target | runs |
|---|---|
| `make osc`, `make deser`, `make model`, `make logic` | that bench at the typical corner |
| `make offset` | the offset bench's 20 mismatch samples at tt, one after another |
| `make offset-corners` | the same at ss_hot and ff_cold, outside CI |
| `make crossings` | each block's shortest bench at five corners beyond the locked four, outside CI |
| `make lane-parameters` | the model bench at each corner, copying its parameters to `tests/cases/lane_*.json` for the logic bench |
| `make layout` | the ring core's GDS from `layout/ring_osc.py` into `build/layout/` (also run by `make check` before `signoff run`) |
| `make ami` | the IBIS-AMI receiver model into `build/ami/` (library, `.ami` and `.ibs`), also run by `make check` and `make lane` |
| `make ami-data` | the model bench at tt, copying its front-end response to `ami/front_tt.json`, then `ami/make_ami.py`, which writes the defaults of `ami/athwart_rx.ami` from `tests/cases/lane_tt.json` and the logic's integral gain |
| `make ibis` | the `ibis` bench at tt, ss_hot and ff_cold, then `ibis/athwart_rx.ibs` from their sweeps |
| `make flow` | the logic through the stock OpenROAD flow (the `flow` bench) |

The logic bench uses cocotb (from PyPI) under Icarus Verilog. Yosys reads the RTL with its built-in `read_slang`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, with `lane_top.sp`, `deser_top.sp` and `rx_top.sp` (the product, which joins them) as hierarchy files |
| `rtl/` | the lane logic in SystemVerilog, one module a file, top `lane_logic` (ports and registers in `doc/logic.rst`) |
| `layout/` | the ring core's klayout.db script, which writes its GDS into `build/` (never committed) |
| `flow/` | the script, configuration and constraints that take `rtl/` through the PDK's stock OpenROAD flow into `build/flow/` |
| `ibis/` | the pad's IBIS file and the script that writes it from the `ibis` bench's sweeps |
| `ami/` | the IBIS-AMI receiver model in C++, its parameter file, its front-end data and the script that turns that data into a C++ table |
| `channel/` | the board trace (RLGC ladder and lossless delay), its fitting script, the package network |
| `benches/` | ngspice decks (`ctle`, `return_loss`, `sampler`, `divider`), command benches (`osc`, `detector`, `offset`, `deser`, `model`, `lane`, `logic`), the crossings sweep and the plot scripts |
| `athwart/` | Python used by the benches: the model and its block simulations, the behavioural lane for the logic bench (its per-bit loop in C, `plant_track.c`, compiled with `cc` when a bench starts), PRBS, driver, ngspice runner, measurements, device-limit check, ring library, deserialiser slices, the AC measurement of the deserialiser's input loads (`loads.py`), the IBIS-AMI comparison (`ami_compare.py`) and the edge sample's place in the word from lane and deserialiser runs (`place.py`) |
| `signoff/` | the lane's configuration with the locked limits copied unchanged, the ring core's configuration (kind analog), and the list of open items |
| `tests/` | pytest cases, planted faults in `tests/faults/`, inputs we wrote in `tests/cases/` |
| `doc/` | logic notes, design review table, design notes, plots |

## CPU time

CPU seconds of each bench for one corner as the bench printed it in the CI run of 67dd8f6, where `signoff run` runs every bench and corner at once on the machine's eight cores. The lane's figure is the whole bench, its model half (which repeats the `model` bench) and its transistor half. Budgets are the plan's, a corner.

| bench | tt | ss_hot | ss_cold | ff_cold | budget | sum |
|---|---|---|---|---|---|---|
| `lane` | 1001 | 851 | 855 | 1089 | 1000 | 3796 |
| `lane`, model half | 354 | 391 | 244 | 432 | | |
| `lane`, transistor half | 646 | 460 | 611 | 657 | | |
| `model` | 351 | 413 | 251 | 445 | 300 | 1460 |
| `deser` | 242 | 408 | 265 | 312 | 400 | 1227 |
| `detector` | 179 | 220 | 194 | 194 | 250 | 786 |
| `osc` | 128 | 99 | 98 | 154 | 250 | 479 |
| `offset` | 26 to 55 a sample | | | | 60 a sample | 772 for 20 samples |
| `logic` | 372, no corner | | | | 400 | 372 |
| `flow` | 1461, no corner, one core | | | | 1500 | 1461 |
| `ibis` | 2.5 | 3.1 | 2.3 | 2.2 | | 10 |
| planted faults | DAC fault on `model` at tt 304, logic fault 407, termination fault on four `return_loss` decks | | | | 750 | 711 and the decks |
| `divider`, `ctle`, `return_loss` decks | not printed (the `divider` deck took 31 to 51 CPU s a corner in `signoff sim` runs) | | | | 60 for `divider` | |
| `ring` (in `signoff/ring_osc.toml`) | DRC, LVS, extraction and four short ring decks, 4 s for its fault | | | | | |

The figures that the benches printed sum to 11,074 CPU s. The whole `.ci/run` (the tests, the layout and the IBIS-AMI build, then `signoff run` on both configurations with the four planted faults) took 11,515 CPU s of user and system time as `time` gave it, and 32 minutes 52 s of wall time on this machine, against the plan's 14,000 CPU s and 40 minutes. It passed: SIGNOFF PASS on the lane's configuration, with every row met and every planted fault caught (3 of 3), and SIGNOFF PASS on the ring's configuration with its layout fault caught. The `sampler` deck carries no row and did not run.

Three benches are over their own budget at some corners. The lane is over 1000 at tt (1001) and ff_cold, where its model half took 354 and 432 CPU s with the retries below. The `model` bench is over 300 at tt, ss_hot and ff_cold, and the `deser` bench at ss_hot by 8 s. Decks that failed and ran again are counted by each bench as `retries`. In this run they were the model's ring decks at tt (2), ss_hot (2) and ff_cold (3), in the `model` bench and again in the lane's model half, the `deser` slice at ss_hot (1) and the DAC fault's model run at tt (1). Each is the NaN in the self-heating of `rx_bias`'s reference HBT (R31 of the design review), which is not mended yet. A first CI run of this round's work (commit 1f5a4e7) failed `offset_residual`, because the offset bench's check of the latches' device names did not know the slaves' new single-instance pair, and read the CTLE boost with `cml_latch` in place of the samplers on the buffer (15.7 dB at ss_hot). Both were mended before the run above.

## Notes

- The channel is the project's own RLGC model fitted to 14 dB at 8 GHz. No compliance with a standard is claimed. Its insertion loss is plotted in `doc/channel_loss.png`.
- The Python packages are numpy, scipy, scikit-rf, matplotlib, pillow, pytest, cocotb and pyibis-ami, all from PyPI. The IBIS-AMI model needs g++ and the logic bench's plant a C compiler (`cc`), which `make setup` installs from apt (g++ brings gcc) where they are missing.
