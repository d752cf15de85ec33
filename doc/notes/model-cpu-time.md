# Model: a corner run took over 40 minutes

In the CI run of 2026-12-20 no corner run of the model bench finished within its 40 minutes. The bench now prints the CPU and wall seconds of each stage on standard error. The first profiled run at tt (`signoff sim signoff/ullfracn.toml model --corner tt`, with the detectors and pump already simulated at one code) spent 22 CPU s building the verilated logic, 445 s on the ring (a 32-band search run twice, once for the model's fits and once for the loop gain, and seven tuning points in each of four bands), 555 s on the detectors and pump, and over 440 s on the noise budget's kick run of its first word alone before it was stopped.

The changes below were made, each for the cost named beside it.

| Change | Cost it cut |
|---|---|
| detectors and pump simulated at code 16 only, scaled to each calibrated code (doc/notes/model-pump-scaling.md) | about 555 CPU s for each further code, about five a corner |
| one band search for the whole run, from bands 0, 8, 16, 24 and 31 and the bands either side of each word's crossing | 32 search points twice, now 12 |
| the bands used tuned in one deck at 0.5, 0.7, 1.0 and 1.2 V, with the search point as 0.85 V | 7 points a band, now 4 |
| relock in the band of N.F 18.3, which the loop gain tunes anyway | one band of tuning |
| noise budget's kick run on the ring without its next stages, 24 kicks in place of 40 (doc/notes/noise-kick-loaded-ring.md) | 440 CPU s a word, now 188 s for both words with their noise runs |
| noise run on the ring without its next stages | operating points that fell back on source stepping |
| pump reference beside the ring runs, noise words, spur words, relock and step two at a time | wall time only |

The run at tt afterwards (same command) took 1613 CPU s and 1109 s of wall time on a host with a load of about 9 on 8 cores. Its stages are listed below in CPU seconds.

| Stage | CPU s |
|---|---|
| build of the verilated logic and the oscillator | 23 |
| ring search and tuning (24 points) beside the pump's block figures at code 16 (about 555) | 838 |
| loop gain | 5 |
| noise budget, two words | 188 |
| four spur runs, relock and phase step | 572 |

This is still over the 600 CPU s a corner that the CI budget leaves the bench. The pump's block figures are the largest part, and the spur runs take about 110 CPU s each (1.19 million time points for 5.2 us at 23.99, set by the 5 ps step limit). A sample run makes the ring runs of the spur words, the pump figures and the four spur runs, so it is also over its 300 CPU s.
