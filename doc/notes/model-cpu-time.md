# Model: CPU time of a corner run

A corner run of the model bench now takes 260 to 285 CPU s at tt and 400 at ff, and a mismatch sample at tt 227 to 322, on a host that other runs kept at a load of 7 to 10 on 8 cores. Every run below is `signoff sim signoff/ullfracn.toml model` on the schematic, and every figure comes from the model. No run was made on an idle host.

## 1. Profile

The bench prints the CPU and wall seconds of each stage on standard error. The stages of a tt run before and after the changes of section 2 are listed below in CPU seconds (`--corner tt --samples 0`, the same host).

| Stage | Before | After |
|---|---|---|
| build of the verilated logic and the oscillator | 14 | 8 |
| ring search and tuning (24 points) beside the pump's block figures at code 16 | 221 | 157 |
| loop gain | 3 | 2 |
| noise budget, two words | 111 | 39 |
| four spur runs, relock and phase step | 383 | 55 |
| whole run, CPU (wall) | 725 (401 s) | 259 (169 s) |

The ff runs (`--corner ff --samples 0`) took 771 CPU s (460 s of wall time) before and 401 CPU s (266 s) after. At ff the pump's static sweep falls back to gmin stepping at every point, and the ring and pump stage takes 268 and 281 CPU s in the two runs. The noise budget went from 109 to 44 CPU s and the transient runs from 376 to 59.

A mismatch sample runs the ring for the four spur words, the pump's block figures and the four spur runs. Its stages are listed below in CPU seconds (`--corner tt --samples 2`, sample 1). The run before was stopped after sample 1, so sample 2 was run after the changes only.

| Stage | Sample 1 before | Sample 1 after | Sample 2 after |
|---|---|---|---|
| build | 10 | 10 | 11 |
| ring search and tuning beside the pump's block figures | 271 | 242 | 227 |
| four spur runs | 298 | 44 | 46 |
| whole run, CPU (wall) | 578 (300 s) | 295 (181 s) | 284 |

Sample 1 tuned four bands (16 points) where sample 2 tuned three. In both the pump's static sweep fell back to gmin stepping at every point (doc/notes/pfdcp-static-sample-gmin.md), which took 55 s of wall time in sample 1 against about 5 s at tt nominal. An earlier run of the two samples with the same step change read 322 and 227 CPU s. The same run of `--samples 2` read 284 CPU s at tt nominal.

## 2. Changes

The changes below were made, each for the cost named beside it.

| Change | Cost it cut |
|---|---|
| model decks at a 200 ps largest step, with the oscillator's phase carried in turns, a time point placed after each rising edge and 5 ps steps in the lone part of each detector pulse (doc/notes/model-time-step.md) | a spur run at 23.99 from 1.19 million time points and 78 s of analysis to 116 000 points and 8 s |
| ring noise in a deck of its own, without the pump's 16 cells | the noise deck of a word from 25 s to 1.2 s (ring) and 1.7 s (pump and filter) |
| pump figures of the model without the offset search and the trim leaks, which the model does not take | one DC sweep and two or more one-cycle runs |
| logic library compiled without optimization | 12.9 s of build to 8.2 s, with no slower spur run (7.1 and 8.0 CPU s for the 23.99 deck with the two libraries) |
| pump's block runs one at a time beside the ring runs | no CPU time, but two ngspice runs at most where there were three |

The separate ring noise deck gives the same device spectra as the joint one to 0.18% of the total ring noise at any bias point, and every noise figure of the bench moved by at most one unit in its fourth digit.

## 3. Figures

The figures that moved at tt are listed below (before and after as in section 1). The bandwidth, peaking, relock time, jitter, cancellation and every band, pump code and fit are unchanged to the printed digits.

| Figure | Before | After |
|---|---|---|
| spur_23p99_dbc | -31.15 | -31.23 |
| spur_12p01_dbc | -33.44 | -33.57 |
| spur_23p3125_dbc | -54.25 | -54.26 |
| spur_12p1875_dbc | -48.02 | -47.93 |
| relock_vctl_v | 1.000 | 0.9998 |
| ring_f3_corner_mhz_23p99 | 5.187 | 5.188 |
| step_first_ps | 93.86 | 96.09 |
| step_peak_ps (time) | -19.13 (0.32 us) | -17.30 (1.52 us) |

The figures that moved at ff are listed below. Again the bandwidth (2.432 MHz), peaking (1.227 dB), relock time (2.88 us), jitter (6.88 ps), cancellation (14.6 dB), bands, pump codes and fits are unchanged.

| Figure | Before | After |
|---|---|---|
| spur_23p99_dbc | -39.76 | -39.70 |
| spur_12p01_dbc | -39.74 | -39.43 |
| spur_23p3125_dbc | -56.76 | -56.68 |
| spur_12p1875_dbc | -49.11 | -49.13 |
| frac_spur_dbc | -39.74 (12.01) | -39.43 (12.01) |
| relock_vctl_v | 1.000 | 0.9997 |
| step_first_ps | 95.84 | 98.33 |
| step_peak_ps (time) | -22.56 (0.32 us) | -16.13 (0.50 us) |

At sample 1 (tt) the spurs read -25.25, -28.63, -49.26 and -44.13 dBc before and -25.30, -28.67, -49.26 and -44.18 dBc after (23.99, 12.01, 23.3125, 12.1875), and frac_spur_dbc -25.25 and -25.30 dBc. Sample 2 read -21.48 dBc after the change.

The phase step's first error gained about 2 ps with the former lag of the oscillator output removed. Its peak was not settled in the step at the former deck: the ff phase-step deck of the run before, rerun by ngspice at a 2.5 ps step, read -17.61 ps at 0.50 us, against -22.56 ps at 5 ps, and the deck of the run after read -16.19 ps at a 5 ps step and -16.13 ps at 200 ps (doc/notes/model-time-step.md). The phase step is not a row of the specification.

## 4. Earlier cut

The first profiled run, in the CI run of 2026-12-20, spent 555 CPU s on the detectors and pump at each calibrated code and 445 s on the ring. Those were cut to one pump code scaled to each calibrated code (doc/notes/model-pump-scaling.md), one band search and tuning deck for the whole run, and the noise budget's kick runs on the bare ring (doc/notes/noise-kick-loaded-ring.md). A run at tt then took 1613 CPU s on a host with a load of about 9.

## 5. Left

The ring's 20 to 26 points (about 4 CPU s each on the loaded host, and about 2.5 s to load the cells in each of its three decks) and the pump's static, skew and curve runs are now most of a run. A mismatch sample is still near 300 CPU s on the loaded host, and its static sweep alone took 55 s of wall time. One ngspice session for all the ring decks of a run would save two loads. It was not tried here, since ringtune serves the ring, drift, loop and pfdcp benches as well.

The loop bench's model comparison and `make spur-compare` run the same model decks, so model_error_pct and the spur comparison will move with this change. Neither was rerun here.
