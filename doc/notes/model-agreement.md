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

The figures below come from the model against the settling run (schematic). Each model run was started from the saved waveforms of a loop bench run by calling model.compare_with_loop alone, with the tuning table rebuilt from that run's ring and held runs. With the code of attempt 1 this gave 142.86% at tt, the same as the bench.

| Corner | Settling run | Peak, loop and model (ps) | Peak time (us) | Settling time (us) | model_error_pct |
|---|---|---|---|---|---|
| tt | idle-host loop run of 2026-12-21 | -90.05, -88.03 | 0.32, 0.32 | 0.14, 0.12 | 14.29 |
| ss | /tmp/agreement/run1 | -95.91, -87.61 | 0.48, 0.38 | 0.18, 0.16 | 20.83 |

The change is kept. At tt the overshoot now agrees within 2.3 ps from 0.22 us on, and the figure is set by one reference cycle of settling time. At ss the miss is in the time of the peak, because the loop's overshoot is flat within 3 ps from 0.40 to 0.56 us.

In both runs the model still falls faster over the first ten cycles, by up to 70 ps at tt and 86 ps at ss. The phase error integrates to zero over the response in both runs (the filter returns to the preset), so a faster fall leaves a smaller overshoot area. At ss the positive area over the first 0.3 us is 81 ps·us in the model against 95 ps·us in the settling run, and the tail is shallower by the same share.
