# Model against the settling run: settling time at the 10% band

The loop bench runs the model from the settling run's start and compares the peak phase error, its time and the time to settle within 10% of the first error. The row of at most 20% was missed in the loop bench runs on the schematic with the pump before the out-gate change: 142.9% at tt, 43.0% at ss and 70.6% at ff (signoff sim and its environment, 2026-12-21).

At tt and ff the two step responses agree closely (peaks of -92.6 and -102.8 ps at tt, -110.2 and -104.7 ps at ff, at the same times), but this loop overshoots by 9 to 10.4% of the first error. The 10% band sits at the overshoot, so a few ps decide whether the overshoot leaves the band, and the settling time jumps between 0.10 and 0.34 us. Read from the same waveforms with a 5% band, the error would be 5.0% at ff and 11.0% at tt. The band is the one the row names, so it is kept.

At ss the loop presets at 1.007 V, above the 0.7 to 1.0 V window over which the model's law was fitted, and the law ran 464 ppm fast there with 4.4% too much gain.

## Attempt 1: fit window that holds the preset

The comparison now fits the law over a window widened to 0.1 V beyond the loop's preset (model.comparison_window). In the CI run of 2026-12-21, with the pump's out gates at 5.5 um, the figures are 142.86% at tt, 144.44% at ss and 17.65% at ff. At ss the peaks now differ by 19% (-114.5 against -95.9 ps), the peak times by 21% (0.38 against 0.48 us) and the settling times by 144% (0.44 against 0.18 us), so the wider fit did not bring the model closer at ss. At tt the figure is again set by the settling time (0.34 against 0.14 us) with peaks within 12%.

The next step is to find where the model's overshoot differs at ss, from the model's own tuning against the held runs, before any change to the figure.

## Attempt 2: fit window centred on the preset

The wider window of attempt 1 still left the law off the tuning table at the preset. At tt the law fitted over 0.7 to 1.016 V gave 231 ppm less than the table at 0.9156 V, and the model saw that as a frequency step on top of the phase step. Its oscillator fell behind by about 4.6 ps a reference cycle until the filter had moved vctl by 0.5 mV, so the model fell faster than the settling run in the first cycles and overshot further (-100.5 against -90.1 ps). The sign agrees with the corners of the first note (slow at tt, fast at ss and ff).

The comparison now fits the law over 0.1 V either side of the preset (model.comparison_window). At tt the law then meets the table within 0.1 ppm at the preset, with a gain of 542.4 against 544.9 MHz/V.

The figures below come from the model against the settling run (schematic). Each model run was started from the saved waveforms of a loop bench run by calling model.compare_with_loop alone, with the tuning table rebuilt from that run's ring and held runs. With the code of attempt 1 this gave 142.86% at tt, the same as the bench. The same comparison is now `make agreement RUN=FOLDER`, with FOLDER a corner folder of a loop bench run. The settling runs are listed below.

| Corner | Settling run |
|---|---|
| tt | loop bench on the idle host, signoff sim of 2026-12-21 |
| ss | loop bench, signoff sim of 2026-12-21 (1152 CPU s, 931 s wall on the shared host) |
| ff | loop bench, signoff sim of 2026-12-21 with the code of this attempt (1737 CPU s, 1498 s wall on the shared host) |

Attempt 2 gave the figures below. The ff figure is the bench's own.

| Corner | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|
| tt | -90.05, -88.03 | 0.32, 0.32 | 0.14, 0.12 | 14.29 |
| ss | -95.91, -87.61 | 0.48, 0.38 | 0.18, 0.16 | 20.83 |
| ff | -111.4, -107.3 | 0.26, 0.26 | 0.34, 0.34 | 3.66 |

The change is kept. At tt the overshoot now agrees within 2.3 ps from 0.22 us on, and the figure is set by one reference cycle of settling time. At ss the miss is in the time of the peak, because the loop's overshoot stays within 3 ps of its peak from 0.40 to 0.50 us.

In every run the model still falls faster over the first ten cycles, by up to 70 ps at tt and 86 ps at ss. The phase error integrates to zero over the response in both runs (the filter returns to the preset), so a faster fall leaves a smaller overshoot area. At ss the positive area over the first 0.3 us is 81 ps·us in the model against 95 ps·us in the settling run, and the tail is shallower by the same share.

## Attempt 3: lone pulses into the loop filter, both sides

The faster fall comes from the pump's charge in the first cycles, where the divider leads by about 1 ns and every cell is on path A. Two effects were found:

- the model gave a lone DN pulse the shape of the UP charge curve, scaled by the DN cell currents. Into an output held at 0.9156 V at tt, a 1 ns DN pulse delivered 91 fC and a 1 ns UP pulse 97 fC;
- in the loop the pump drives the filter. During the first 1 ns DN pulse at tt, out falls 33 mV while dump lags, and the buses that reach out at the end of the pulse bring back about 7 fC from dump (the mechanism of the note "Pump charge remembered the previous cycle"). The settling run's first cycle delivered 83.3 fC, against 96.0 fC in the model of attempt 2.

These charges come from the pump current, rebuilt from the filter's node voltages with nominal R and C, in a rerun of the settling deck at tt to 0.8 us with cpout saved and in a model run with the filter nodes saved. The charges of lone pulses come from diagnostic runs of the detectors and pump alone (schematic). Into the filter, the same 1 ns DN pulse delivered 85.1 fC from rest and 88.1 and 90.5 fC in the next two cycles.

The comparison now runs one more deck (model.lone_pulse_deck): both detectors, the pump and its bias as in the pump bench, with the held output replaced by the loop filter behind a sense source (model.filter_load), every cell on path A, from the preset. It gives one reference cycle at each width from 0 to 1.6 ns in 0.2 ns steps on each side (model.pump_into_filter). The model's pump follows the UP curve for lone UP pulses and the DN curve for lone DN pulses (model.pump_text). Without a DN curve in the figures the pump text is unchanged, so the model bench is not affected. In this attempt the UP widths ran first, rising, and the DN widths after them, rising.

| Corner | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|
| tt | -90.05, -96.63 | 0.32, 0.32 | 0.14, 0.12 | 14.29 |
| ss | -95.91, -91.86 | 0.48, 0.50 | 0.18, 0.18 | 4.22 |
| ff | -111.39, -114.34 | 0.26, 0.32 | 0.34, 0.40 | 23.08 |

A check with both curves taken into a held output gave 14.29% at tt and 20.83% at ss, so at ss the gain comes from the filter, not from the DN curve alone. Attempt 3 was replaced by attempt 4.

## Attempt 4: DN curve from rest, widest first

The step itself starts from rest with its widest DN pulse, and the pulses then narrow. The first pulse from rest delivers about 3 fC less than the next one of the same width, so the DN widths now run first, the widest straight after the lead-in cycle and then falling. Two zero cycles follow, then the UP widths rising (model.lone_pulse_sequence). The deck of 19 cycles took 46 CPU s at tt on the shared host (load 9).

| Corner | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|
| tt | -90.05, -90.54 | 0.32, 0.32 | 0.14, 0.14 | 0.55 |
| ss | -95.91, -89.10 | 0.48, 0.40 | 0.18, 0.18 | 16.67 |
| ff | -111.39, -110.50 | 0.26, 0.32 | 0.34, 0.34 | 23.08 |

The loop bench at tt with this attempt (signoff sim of 2026-12-21, 1189 CPU s and 1005 s wall on the shared host, against 1154 CPU s and 873 s wall for the idle-host run of attempt 1) gave 0.38%, with a model peak of -90.39 ps at 0.32 us and settling at 0.14 us. The model run from the saved waveform gave 0.55% because it took the block figures of an earlier pump run, whose cell currents differ from the bench's by 20 ppm. The model comparison took 155 s wall in the bench.

A variant that ran the first DN cycle from rest at the step's own first width (990.8 ps at tt) brought the first cycles closer at tt, but its DN charge rose at 48 uA between 0.99 and 1.2 ns and at 121 uA between 1.2 and 1.4 ns, because its points followed different cycles. The model then overshot to -96.61 ps against -90.05 ps, and the figure at tt was 7.29%. It was tried at tt only and not kept.

The difference of the two phase errors over the first 1 us, cycle by cycle, is listed below for each attempt (root mean square, with the largest in parentheses, in ps).

| Corner | Attempt 2 | Attempt 3 | Attempt 4 |
|---|---|---|---|
| tt | 21.4 (70.4) | 17.8 (50.7) | 15.2 (52.8) |
| ss | 32.8 (85.7) | 13.9 (34.8) | 15.8 (37.3) |
| ff | 18.5 (65.1) | 14.3 (32.2) | 8.9 (32.2) |

Attempt 4 is kept, because it brings the two responses closest at every corner. The figure is still missed at ff, by the time of the peak.

The pump curves of this comparison are not those of the model bench, which still gives both sides the UP curve into a held output. model_error_pct therefore checks the model with the comparison's own pump curves, and the rows of the model bench do not yet take them.

## Analysis: the figure where the overshoot is near 10%

Two of the three terms of the figure jump by a reference cycle or more for a change of a few ps in the response.

The settling time is the first entry into the 10% band unless the overshoot leaves it, and then the end of the overshoot, two to three times later. The settling runs overshoot by 9.09% of the first error at tt, 8.95% at ss and 10.72% at ff, that is 9.0 and 11.3 ps inside the band and 7.5 ps outside it. Where the first entry decides, one reference cycle (20 ns) is 14% of the settling run's 0.14 us at tt and 11% of 0.18 us at ss, so a second cycle fails the row.

The time of the peak is read on an overshoot that stays within a few ps of its peak for several cycles, with a cycle-to-cycle ripple of 4 to 6 ps from the fractional residue. At ss the settling run stays within 3 ps of its peak (-95.91 ps at 0.48 us) from 0.40 to 0.50 us. At ff it reaches -111.39 ps at 0.26 us and -108.30 ps at 0.32 us, 3.1 ps apart and 23% of the peak time apart. The row allows 0.096 us at ss and 0.052 us at ff.

To hold the row at every corner the model must therefore follow the settling run's phase error within about 1.5 ps near the peak, 0.15% of the first error. That is 0.14 fC of charge in a cycle at 95 uA, against 2 to 6 fC of dump memory in the pump (5.8 fC in a zero cycle after a 1.6 ns UP pulse at tt, in the lone-pulse run of attempt 3) and the 3 fC difference between a first pulse from rest and the next. In attempts 2 to 4 each corner was met by some attempt, but no attempt met all three. Every miss is in the time of the peak, and in each the model's error at a time inside the row's limit lies within 1.7 ps of its peak (0.16 ps at ss in attempt 2, 1.7 ps at ff in attempt 3 and 1.2 ps at ff in attempt 4).

## In the CI run

The CI run of 2026-12-21 on commit 9d7b706 ran the loop bench with attempt 4 and with the model decks at a 200 ps largest step (doc/notes/model-time-step.md). The figures are listed below (model against settling run, schematic).

| Corner | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|
| tt | -91.05, -83.57 | 0.32, 0.32 | 0.14, 0.14 | 8.21 |
| ss | -95.31, -80.40 | 0.40, 0.50 | 0.18, 0.18 | 25.00 |
| ff | -110.3, -104.8 | 0.26, 0.32 | 0.34, 0.34 | 23.08 |

At ss the settling run of this commit, whose oscillator now has no output bridge, put its peak at 0.40 us in place of 0.48 us, on the same flat overshoot. Both misses are in the time of the peak, as the analysis above expects, and the row stays missed at ss and ff.

The CI run of 2026-12-21 on commit e99ac97, whose pump has pulse inverters twice as wide and no estimated wire loads (doc/notes/cp-extracted-pulse-wiring.md), gave the figures below.

| Corner | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|
| tt | -93.56, -83.04 | 0.32, 0.32 | 0.14, 0.14 | 11.24 |
| ss | -92.93, -80.43 | 0.40, 0.50 | 0.18, 0.18 | 25.00 |
| ff | -108.5, -100.9 | 0.26, 0.32 | 0.28, 0.12 | 57.14 |

At ff the model's settling time is its first entry into the 10% band (0.12 us), while the settling run's overshoot leaves the band again and its settling time is the end of that overshoot (0.28 us). That is the jump of the settling term that the analysis describes, and the row stays missed at ss and ff.

## With the extracted pump

With the extracted pump in the loop the row read 14.38, 25.00 and 23.53% at tt,
ss and ff (signoff run of 2026-12-21 on commit c075cd3, single-cell replica)
and 285.71, 19.05 and 177.78% once the replica was four cells wide (CI run of
2026-12-21 on commit 98a42ee). In the second run the model settles within 10%
of its first error in 1.08 us at tt and 0.54 us at ff, against the loop's 0.48
and 0.14 us, while the peaks agree within 13 ps. The model's pump follows the
lone-pulse charge curves of a deck in which the extracted pump drives the loop
filter, and there its replica loop rings at half the reference rate (note
"Extracted pump: the replica loop rings at half the reference rate"), so those
curves are the first suspect. The cause is not traced and no attempt was made
in this run.

## After the ring's output chain was rebuilt

The rebuild of the ring's output chain (commit 18287b1) moved the row from
16.41% to 41.18% at ss and from 108.33% to 308.7% at ff. The loop bench was run
again at ss and ff on worktrees of commits ca1b5b3 and 16f4b12 (signoff sim,
2026-12-23). These runs gave the CI figures to the last digit. The table below
lists them with the CI run of 2026-12-23 on commit 60372a3, whose figures are
those of commit ddbe79f. It gives the readings of the settling run (loop) and
the model, and the reading that sets the figure.

| Commit | Corner | Preset (V) | Loop: peak (ps), time, settle (us) | Model: peak (ps), time, settle (us) | Figure, set by |
|---|---|---|---|---|---|
| ca1b5b3 | ss | 0.9488 | -94.06, 0.42, 0.18 | -78.62, 0.40, 0.18 | 16.41%, peak |
| 16f4b12 | ss | 0.9887 | -98.24, 0.34, 0.18 | -82.69, 0.48, 0.18 | 41.18%, time of peak |
| 60372a3 | ss | 1.0113 | -103.3, 0.48, 0.20 | -94.3, 0.54, 0.22 | 12.50%, time of peak |
| ca1b5b3 | ff | 0.8377 | -145.1, 0.32, 0.48 | -171.6, 0.48, 1.00 | 108.33%, settling |
| 16f4b12 | ff | 0.8602 | -135.1, 0.30, 0.46 | -99.0, 0.32, 1.88 | 308.70%, settling |
| 60372a3 | ff | 0.8601 | -135.2, 0.30, 0.46 | -99.82, 0.32, 1.86 | 304.35%, settling |

At ss, the slower ring raised the preset in band 31 by 40 mV. Both overshoots
stayed flat:

- In the run of 16f4b12, the loop's error is -98.2, -95.1, -98.0 and -96.1 ps
  from 0.34 to 0.40 us.
- The model's error stays within 2 ps of its peak from 0.40 to 0.48 us.
- The two maxima fell at opposite ends of those spans. This is the jump of
  the time-of-peak term that the analysis above describes.

At ff, the settling term set the figure in every run, and its cause is in the
model. Through the fractional offset (0.5 MHz at N.F 23.99, a 2 us period),
the model's phase wanders slowly, and the loop's phase has no such wander:

| Run | Model's phase | Model outside the 10% band | Loop's largest error after 1 us |
|---|---|---|---|
| ca1b5b3 | -171.6 ps at 0.48 us | until 1.00 us | 45.8 ps |
| 16f4b12 | +119 ps at 1.68 us | from 1.44 to 1.86 us | 48.8 ps |

The wander comes from the model's lone-pulse curves. Each width was one cycle
of a 19-cycle deck in which the pump drives the filter. At ff the pump's
replica loop rings in that deck, so each cycle's charge carries the cycles
before it. Held for six cycles (scratch deck on the header of the CI run of
60372a3), these widths delivered:

- ff, 1.6 ns DN: 169, 186, 204, 209, 182 and 140 fC;
- tt, 1.2 ns DN: 106, 75, 126, 99, 82 and 133 fC.

The DN curve's steps from 0 to 1.6 ns, in fC a 0.2 ns step (about 24 is
nominal):

| Commit (ff) | Steps from 0 to 1.6 ns |
|---|---|
| ca1b5b3 | 28.6, 33.6, 31.2, 24.7, 21.9, 18.2, 9.2, 5.0 |
| 60372a3 | 9.5, 23.9, 37.0, 39.8, 27.7, 17.0, 8.0, 5.2 |

In lock, two paths sweep over each 100 cycles of the fractional sawtooth:

- path A's lone DN pulses shrink from 0.6 ns to zero;
- path B's lone UP pulses grow from 0.2 to 0.8 ns.

The model's memoryless pump gives each width its curve's charge, so a bend at
small widths leaves a residue that rides the sawtooth. The ring change moved
the ff preset by 22 mV. The ring's phase across the deck, and with it the
bends, moved too: steeper than nominal near zero width in one run and flatter
in the other. That turned the wander's sign and grew its size. At ss the steps
alternate from one cycle to the next and average out.

The loop's own readings at ff carry the same ring:

- Its error has a ripple of 30 to 40 ps with a period of six reference
  cycles in every run, and that ripple sets its peak.
- A scratch rerun of the settling deck of the CI run of 60372a3 at ff, to
  1.4 us, shows the replica loop in a limit cycle. vrep swings by 793 mV, vbn
  by 57 mV and dump by 29 mV, with the same six-cycle period.
- With 1 nF added on vbn, the replica loop is held and the ripple is gone:
  peak -97.8 ps at 0.28 us and settling at 0.12 us, against -120.4 ps at
  0.30 us and 0.34 us without it.

This is the ring listed as pump_replica_ring (note "Extracted pump: the
replica loop rings at half the reference rate").

## Attempt 5: straight lines through three cycles a width

model.pump_into_filter now runs each width for three cycles
(model.LONE_PULSE_REPEAT). The order is as before: DN widest first, then the
zero cycles, then UP. Each side's curve is now the least-squares line through
all its cycles, taken through zero charge at zero phase, and so holds one
charge per ps a side (model.lone_pulse_curves). The deck has 52 cycles
against 19.

Slopes in uA (UP, DN) from the scratch decks on the headers of the CI run of
60372a3 are listed below. The icp column is the pump's cell current.

| Corner | One cycle a width | Three | Six | icp |
|---|---|---|---|---|
| tt | 83.5, 79.0 | 85.9, 82.8 | 86.0, 83.0 | 95.0 |
| ss | 66.5, 65.3 | 67.0, 67.2 | 68.4, 68.4 | 76.2 |
| ff | 108.5, 120.2 | 107.4, 111.0 | 108.0, 112.1 | 119.7 |

Three cycles give slopes within 2.1% of six cycles, and one cycle gives
slopes up to 7.2% off. With curves made of the means of six cycles, and not
of lines, the figure moved from 9.7 to 130% at ff with the number of leading
cycles dropped, so those curves were not kept.

The comparison of this attempt was run by the product's code on the saved
corner folders of the CI run of 60372a3. The settling runs are the CI's own,
and only the model's decks ran again (scratch script that calls
agreement.main).

| Corner | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|
| tt | -99.67, -89.39 | 0.32, 0.32 | 0.14, 0.14 | 10.32 |
| ss | -103.3, -93.04 | 0.48, 0.48 | 0.20, 0.22 | 10.00 |
| ff | -135.2, -108.4 | 0.30, 0.32 | 0.46, 0.34 | 26.09 |

Over the first 1 us, the root mean square of the two errors' difference (with
its largest value in parentheses) and the model's largest error after 1 us
are listed below. Both columns come from the model's decks run again on those
folders: "before" with the code of 60372a3, which gave 18.75, 10.00 and 308.70%
run this way against the CI's 18.75, 12.50 and 304.35%.

| Corner | Difference, before | Difference, attempt 5 | Model after 1 us, before | Model after 1 us, attempt 5 |
|---|---|---|---|---|
| tt | 25.5 (73.7) ps | 10.9 (25.1) ps | 34.2 ps | 27.2 ps |
| ss | 14.0 (32.7) ps | 14.9 (35.6) ps | 54.2 ps | 53.2 ps |
| ff | 40.3 (83.0) ps | 26.3 (53.4) ps | 121.9 ps | 30.0 ps |

At ff the wander is gone. The remaining miss sits in the loop's ripple, which
the model has no part for:

- the loop's peak (-135.2 against -108.4 ps, 19.8%);
- its settling time (0.46 against 0.34 us, 26%).

The row stays on pending at ff until the replica loop is mended.

The CI run of 2026-12-23 on commit f5a6e3a gave 10.32, 10.00 and 26.09% with the same
readings, except for two model peaks: -92.99 ps at ss and -108.6 ps at ff. The loop
bench took 1339, 1181 and 1695 CPU s.
