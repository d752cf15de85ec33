# Loop bench: lock_ppm is resolved to a few ppm

lock_ppm is the mean output frequency over the last 40 reference cycles of
the settling run against the target, so 1 ppm is 0.8 ps of output phase
gained or lost over that window. The settling run's output phase moves by
picoseconds when its start moves by a fraction of a picosecond or its time
grid changes, so lock_ppm moves by a few ppm for reasons that say nothing
about the loop.

## 1. Runs

The settling deck of the loop bench at tt (N.F 23.99, band 28, schematic)
was run with ngspice alone and read by the bench's own lock_figures. These
runs used ngspice's own start-up file, without the one that signoff writes
(which selects the hs compatibility mode, among others), so their figures
differ from those of the bench for the same deck. Each deck below was run
in two folders where a count is given twice, with the same result.

| Settling deck, standalone                                      | Time points | lock_ppm |
|----------------------------------------------------------------|------------:|---------:|
| Before the change: output bridge on                            |  46,192 (x2) |  3.006 |
| Bridge off, divider delay and reference start of before        |       28,936 |  5.787 |
| Bridge off, delay 0.15 ps shorter, reference start of before   |       28,926 |  2.293 |
| Bridge off, delay 0.15 ps shorter, start 0.15 ps earlier (after the change) | 28,962 (x2) | 7.666 |

The bench itself (`signoff sim signoff/ullfracn.toml loop --corner tt
--samples 0`) gave the figures below for the same two decks.

| Settling deck, in the bench             | Time points | lock_ppm |
|-----------------------------------------|------------:|---------:|
| Before the change (idle host, 2026-12-21) |    46,223 |    2.459 |
| After the change (two runs)             |      28,951 |    6.044 |

The last two standalone rows differ only by a reference start 0.15 ps
earlier, and their lock_ppm differs by 5.4 ppm. Over the first 0.5 us the
output edges of the deck with the bridge off lie within 2.3 ps of those of
the deck with the bridge on, and those of the deck with its longest step
raised from 200 to 400 ps lie within 1.3 ps. Runs of one deck in one
environment gave the same waveforms to the bit.

## 2. Reading

lock_ppm is resolved to a few ppm at tt, against the specification's limit
of 100 ppm, so a difference of a few ppm between two versions of the bench,
or between ngspice set up by signoff and ngspice alone, says nothing about
the loop. At ff the bench gave 4.9 ppm before the change (CI run of
2026-12-21) and 5.392 ppm after it (two runs). settle_vctl_v (0.9145 V at
tt) and the loop's settling time (0.14 us) did not move in any of these
runs, and the loop's peak phase error moved by about 1 ps (-90.05 ps before
and -91.05 ps after the change, in the bench).
