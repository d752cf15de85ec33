# Loop: a corner run takes far longer than CI allows

The loop bench had never finished at ff in a sign-off run, and took 23 to
26 CPU minutes a corner at tt and ss. CI needs a corner in about 10 minutes
of wall time and 900 CPU seconds, two threads at most.

The bench now prints each stage's CPU and wall time to standard error. The
first complete ff run (`signoff sim signoff/ullfracn.toml loop --corner ff
--samples 0`, schematic, on a shared host with a load of 7 to 9) gave the
profile below. The stage CPU counts every ngspice run that ended in it.

| Stage                                 | CPU s | Wall s |
|---------------------------------------|------:|-------:|
| Ring search, 7 points in 4 decks      |   116 |     74 |
| Ring tune and the two held runs       |   828 |    475 |
| Alignment run, 67 ns of the whole deck|   341 |    353 |
| Settling runs, 2.5 us                 |   985 |   1000 |
| Transistor run beside the model       |  1504 |   1024 |
| Whole bench                           |  3773 |   2926 |

The held runs took 366 and 424 s each and the transistor run 1024 s. The
whole deck at ff takes about 13 ps a step and 58 ms a step on that host,
and each of its four runs spends about 64 s in the operating point (4621
iterations, dynamic gmin stepping fails before true gmin stepping
converges). The settling run took 49,000 time points, about 20 ms each.
The model comparison took 745 s wall, most of it in the pump's block figures.

The following changes keep every deck's text and so every figure:

- the two held runs start as soon as the band is known, beside each other
  and ahead of the ring's tuning points. The second preset is chosen from the
  band's search point at 0.85 V and checked against the tuned curve, and a
  wrong guess is run again;
- the ring's search and tuning points are split over two decks that run side
  by side;
- the model comparison runs by default beside the transistor run, so
  model_error_pct is printed at every corner (--no-model leaves it out).

The ring decks are the only ones whose text changed, by the split. At ff
the band (23) and vctl_ring_bench_v (0.8387 V) match a sequential run of the
same code, stopped during its held runs, and lock_ppm (4.234) matches the
CI run's settling run (4.2 ppm). The split costs about 14 CPU s a deck,
which is why the ring search rose from 88 to 116 CPU s.

These changes cut the wall time, not the CPU time. At ff the bench still
needs about four times the CPU budget, because the whole deck is slow at
that corner and the settling run costs as much as the transistor run. No
run was shortened, because every length is set by what its measurement needs
(80 ns for the bias to settle within 0.1% in a held run, two divider edges
in the alignment run, 2.5 us and ten reference cycles in the two loop runs).

## Model agreement at ff

model_error_pct was 70.6% at ff, against 20%. The step responses agree
closely: a peak of -104.7 ps against -110.3 ps, both at 0.26 us, and the
reference-edge phase errors of the two runs are within 60 ps of each other
over the whole response. The miss is in the settling time, 0.10 us in the
model against 0.34 us in the loop. The settling band is 10% of the first
error, 105.1 ps in the model and 105.7 ps in the loop, and the overshoot at
ff is 10.4% of the first error. The loop's overshoot crosses the band and
the model's stays 0.4 ps inside it, so the settling time jumps from the
first entry into the band to the end of the overshoot. The cause is that
settling figure, which is not continuous where the overshoot is near 10%
of the first error, and not the model or the run.
