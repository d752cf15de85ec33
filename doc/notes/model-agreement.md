# Model against the settling run: settling time at the 10% band

The loop bench runs the model from the settling run's start and compares the peak phase error, its time and the time to settle within 10% of the first error. The row of at most 20% was missed in the loop bench runs on the schematic with the pump before the out-gate change: 142.9% at tt, 43.0% at ss and 70.6% at ff (signoff sim and its environment, 2026-12-21).

At tt and ff the two step responses agree closely (peaks of -92.6 and -102.8 ps at tt, -110.2 and -104.7 ps at ff, at the same times), but this loop overshoots by 9 to 10.4% of the first error. The 10% band sits at the overshoot, so a few ps decide whether the overshoot leaves the band, and the settling time jumps between 0.10 and 0.34 us. Read from the same waveforms with a 5% band, the error would be 5.0% at ff and 11.0% at tt. The band is the one the row names, so it is kept.

At ss the loop presets at 1.007 V, above the 0.7 to 1.0 V window over which the model's law was fitted, and the law ran 464 ppm fast there with 4.4% too much gain.

## Attempt 1: fit window that holds the preset

The comparison now fits the law over a window widened to 0.1 V beyond the loop's preset (model.comparison_window). In the CI run of 2026-12-21, with the pump's out gates at 5.5 um, the figures are 142.86% at tt, 144.44% at ss and 17.65% at ff. At ss the peaks now differ by 19% (-114.5 against -95.9 ps), the peak times by 21% (0.38 against 0.48 us) and the settling times by 144% (0.44 against 0.18 us), so the wider fit did not bring the model closer at ss. At tt the figure is again set by the settling time (0.34 against 0.14 us) with peaks within 12%.

The next step is to find where the model's overshoot differs at ss, from the model's own tuning against the held runs, before any change to the figure.
