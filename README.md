# athwart-lane

athwart-lane is a 16 Gb/s NRZ receiver lane on IHP SG13G2. It terminates the pads, equalises a 14 dB board trace with two CTLE stages, samples at half rate with its own 8 GHz quadrature ring, and delivers four 4 Gb/s streams that a CML 1:4 and a CMOS 1:8 turn into a 128-bit word at 125 MHz. The data path is npn13G2 CML on a 2.5 V supply (`vcc`). Bias, codes and the CMOS deserialiser use sg13_lv devices on 1.2 V (`vdd`).

Its offset is cancelled on live traffic. The same edge samples that the bang-bang phase detector reads are correlated with the direction of each transition: phase error leans them with the transition, offset leans them one way whatever the transition. The offset DAC is stepped until the edge samples at transitions split evenly, so the lane needs no calibration pattern, extra sampler or input short.

```
 pad ─ ESD ─ term ─ CTLE1 ─ CTLE2 ─ BUF (+offset DAC) ─┬─ D0 D1 samplers + slaves (I) ─ 1:2 ─┬─ four 4 Gb/s streams ─ 1:4 ─ CML→CMOS ─ 1:8 ─ word
                                                       └─ E0 E1 samplers + slaves (Q) ─ align ─ ÷16 decimator ─ edge triples ─┘
 ring (32 bands, 8-bit fine DAC) ─ I/Q clock buffers ─ samplers, ÷2 ÷2 ÷2 (4, 2, 1 GHz)
 bang-bang detector on the four slaves ─ proportional current ─ ring
```

## Results

Every figure below is from a simulation of the schematic (hand-written netlists with estimated wire loads) at the typical corner unless the row says otherwise. Nothing here comes from the model or an extracted layout, as neither exists yet. The run named in each row is a `signoff sim` of that bench.

RESULTS_TABLE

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

CPU_TABLE

## Notes

- The channel is the project's own RLGC model fitted to 14 dB at 8 GHz. No compliance with a standard is claimed. Its insertion loss is plotted in `doc/channel_loss.png`.
- A lane run compares a few hundred bits. That shows the lane works at that corner and says nothing about an error rate of 1e-12.
- The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest, all from PyPI.
