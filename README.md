# athwart-lane

athwart-lane is a 16 Gb/s NRZ receiver lane on IHP SG13G2. It terminates the pads, equalises a 14 dB board trace with two CTLE stages, samples at half rate with its own 8 GHz quadrature ring, and delivers four 4 Gb/s streams that a CML 1:4 and a CMOS 1:8 turn into a 128-bit word at 125 MHz. The data path is npn13G2 CML on a 2.5 V supply (`vcc`). Bias, codes and the CMOS deserialiser use sg13_lv devices on 1.2 V (`vdd`).

Its offset is cancelled on live traffic. The same edge samples that the bang-bang phase detector reads are correlated with the direction of each transition: phase error leans them with the transition, offset leans them one way whatever the transition. The offset DAC is stepped until the edge samples at transitions split evenly, so the lane needs no calibration pattern, extra sampler or input short. The logic that runs this loop is not built yet, and the lane bench stands in for it with its own trim search on the front end and samplers.

```
 pad ─ ESD ─ term ─ CTLE1 ─ CTLE2 ─ BUF (+offset DAC) ─┬─ D0 D1 samplers + slaves (I) ─ 1:2 ─┬─ four 4 Gb/s streams ─ 1:4 ─ CML→CMOS ─ 1:8 ─ word
                                                       └─ E0 E1 samplers + slaves (Q) ─ align ─ ÷16 decimator ─ edge triples ─┘
 ring (32 bands, 8-bit fine DAC) ─ I/Q clock buffers ─ samplers, ÷2 ÷2 ÷2 (4, 2, 1 GHz)
 bang-bang detector on the four slaves ─ proportional current ─ ring
```

## Results

Every figure below is from a simulation of the schematic (hand-written netlists with estimated wire loads) at the typical corner unless the row says otherwise. Nothing here comes from the model or an extracted layout, as neither exists yet.

| Row (limit) | Result | Corners run | Run |
|---|---|---|---|
| Bit errors on the four streams, tt (0) | 0 errors in 540 compared bits | tt | `lane`, schematic |
| Bits compared (at least 500) | 540 | tt | `lane`, schematic |
| Edge triples wrong (0) | 0 of 33 decimated triples | tt | `lane`, schematic |
| Eye at the latch input (60 mVppd, 0.45 UI at the slow corners) | 164.6 mVppd, 0.607 UI at tt; not measured at ss_cold, where the offset trim stops the bench | tt | `lane`, schematic |
| Ring against its table (half the proportional step, 33 MHz) | -1.6 MHz | tt | `lane`, schematic |
| Energy (at most 8 pJ/bit) | 8.84 pJ/bit, missed (105.9 mW from vcc, 1.6 mW from vdd, 34.0 mW deserialiser) | tt | `lane`, schematic |
| CTLE boost at 8 GHz over DC (at least 14 dB, slow corners) | 20.11 dB at ss_hot, 17.52 dB at ss_cold (18.56 at tt, 15.64 at ff_cold) | all four | `ctle`, schematic |
| Differential return loss to 8 GHz (at least 8 dB) | 8.57 dB worst, at ss_hot (11.14 at tt) | all four | `return_loss`, schematic |
| Lowest band frequency (at most 7.5 GHz) | 6.67 GHz worst, at ff_cold | all four | `osc`, schematic |
| Highest band frequency (at least 8.5 GHz) | 8.94 GHz worst, at ss_hot | all four | `osc`, schematic |
| Band overlap (at least 10%) | 62.0% worst, at ss_hot | all four | `osc`, schematic |
| Band step (at most 60% of the fine range, our own row) | 37.7% worst, at ss_hot | all four | `osc`, schematic |
| Supply pushing of the ring | -248 MHz/V at tt, +107 MHz/V at ss_hot | all four | `osc`, schematic |
| Deserialiser word errors (0) | 0 errors at every corner (784 bits at tt, 760 at ss_hot, 912 at ss_cold and ff_cold) | all four | `deser`, schematic |
| Deserialiser power | 34.1 mW at tt, 28.6 at ss_hot, 26.7 at ss_cold, 40.9 at ff_cold | all four | `deser`, schematic |

The lane figures are from the lane bench at tt inside a whole `signoff run` on a clean clone, and the block figures from `signoff sim` runs of each bench at the corners named. The ring is a schematic, as its layout is not drawn yet. Where a row is shown as missed or not measured, the row is on the pending list with its reason. The eye seen at the latch input in that lane run is plotted in `doc/eye_tt.png`, and the channel's loss in `doc/channel_loss.png`.

Only `SIGNOFF PASS` from the `signoff` command counts as signed off. Rows still open, and every part not built yet, are listed in `signoff/pending` with their reasons.

## Set-up

The project needs the `signoff` command (the team's sign-off tool, installed on the design machines), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `make`. Two commands do all of the set-up and work on a fresh machine:

| command | what it does |
|---|---|
| `make lane` | installs the Python packages, then runs the whole transistor lane at the typical corner (`signoff sim signoff/athwart_lane.toml lane --corner tt`) |
| `make check` | installs what it uses (pip packages, and `patch` from apt where it is missing), runs the tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` calls `make check`. `make osc` and `make deser` run those benches at the typical corner.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, with `lane_top.sp` and `deser_top.sp` as hierarchy files |
| `channel/` | the board trace (RLGC ladder and lossless delay), its fitting script, the package network |
| `benches/` | ngspice decks (`ctle`, `return_loss`, `sampler`, `divider`) and command benches (`osc`, `deser`, `lane`) |
| `athwart/` | Python used by the benches: PRBS, driver, ngspice runner, measurements, device-limit check, ring search, deserialiser slices |
| `signoff/` | the configuration, the locked limits copied unchanged, and the list of open items |
| `tests/` | pytest cases, planted faults in `tests/faults/`, inputs we wrote in `tests/cases/` |
| `doc/` | design review table, design notes, plots |

## CPU time

CPU seconds of each bench for one corner, on this machine, from the runs above. A lane run simulates 992 UI of the whole transistor lane after its trim, table and start-up runs.

| bench | CPU at tt | notes |
|---|---|---|
| `lane` | 2370 s | trim search on the front end (6 to 8 short runs), ring table on the lane (about 9 runs of 1.4 ns), the lane itself, the deserialiser's power slice and a supply census |
| `deser` | 1965 s (2462 s at ff_cold) | four data slices and one edge slice, run in parallel |
| `osc` | 134 s (208 s at ff_cold) | seven fitted bands at both fine ends, the bands near 8 GHz, device limits at ss_hot and ff_cold |
| `ctle`, `return_loss` | a few seconds each | AC runs, with the device-limit check of the front end through a vcc ramp |

`signoff run` runs the lane and the deserialiser at all four corners, so a whole run takes about 300 CPU minutes, spread over the machine's cores. The `sampler` and `divider` decks carry no row, so `signoff run` does not run them and their CPU time was not recorded.

## Notes

- The channel is the project's own RLGC model fitted to 14 dB at 8 GHz. No compliance with a standard is claimed. Its insertion loss is plotted in `doc/channel_loss.png`.
- A lane run compares a few hundred bits. That shows the lane works at that corner and says nothing about an error rate of 1e-12.
- The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest, all from PyPI.
