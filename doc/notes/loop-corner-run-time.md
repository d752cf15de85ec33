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

The ring decks are the only ones whose text changed, by the split. The
seven tuning points of band 28 at tt gave the same frequencies to the last
bit from the two split decks as from one deck, so every later deck, and
every figure, is unchanged. The split costs about 14 CPU s a deck, which is
why the ring search at ff rose from 88 to 116 CPU s. At ff lock_ppm (4.234)
matches the CI run's settling run (4.2 ppm), and at tt (7.721) its 7.7 ppm.

These changes cut the wall time, not the CPU time. At ff the bench still
needs about four times the CPU budget, because the whole deck is slow at
that corner and the settling run costs as much as the transistor run. No
run was shortened, because every length is set by what its measurement needs
(80 ns for the bias to settle within 0.1% in a held run, two divider edges
in the alignment run, 2.5 us and ten reference cycles in the two loop runs).

## Model agreement

model_error_pct was 70.6% at ff, 142.9% at tt and 43.0% at ss, against
20%. At ff and tt the step responses agree closely, as the table shows. The phase
errors at the reference edges of the two runs lie within 60 ps of each
other over the whole response.

| Figure                   | ff loop | ff model | tt loop | tt model |
|--------------------------|--------:|---------:|--------:|---------:|
| First error (ps)         |  1056.9 |   1051.4 |  1011.3 |   1007.2 |
| Peak (ps)                |  -110.2 |   -104.7 |   -92.6 |   -102.8 |
| Time of the peak (us)    |    0.26 |     0.26 |    0.32 |     0.32 |
| Settling time (us)       |    0.34 |     0.10 |    0.14 |     0.34 |

The miss is in the settling time. Its band is 10% of the first error, and
the overshoot of this loop is 9 to 10.4% of the first error at both
corners, so whether the overshoot leaves the band is decided by a few ps.
Where it does, the settling time is the end of the overshoot (0.34 us),
and where it does not, the first entry into the band (0.10 to 0.14 us). At
ff the loop's overshoot leaves its 105.7 ps band and the model's stays
0.4 ps inside its own; at tt it is the other way round. Read from the same
waveforms with a band of 5% the figure would be 5.0% at ff and 11.0% at tt,
and with 20% it would be 5.0% and 16.7%. The cause is the settling figure,
which jumps where the overshoot is near the band, and not the model or
the runs. The runs are python/ullfracn/loop.py at ff (signoff sim) and tt
(the same script with the same header, one run at a time).

At ss the peak differs: -56.1 ps in the model at 0.38 us against -98.5 ps
in the loop at 0.48 us. The model starts at the loop's vctl preset, 1.007 V,
outside the 0.7 to 1.0 V over which its oscillator law is fitted, and there
the law runs 464 ppm faster than the loop's tuning table, with a gain 4.4%
high. The model therefore sees a frequency step on top of the phase step,
which pushes the phase ahead and roughly halves the overshoot. The sign
holds at every corner: the law is 215 ppm slow at tt (model peak larger)
and 72 ppm fast at ff (model peak smaller). The cause at ss is the model's
oscillator fit at a lock point outside its window.
