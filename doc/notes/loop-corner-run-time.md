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

## Second pass: the settling and transistor runs side by side

The idle-host run at tt of 2026-12-21 (`signoff sim signoff/ullfracn.toml
loop --corner tt --samples 0`, schematic) took 1154 CPU s and 873 s of wall
time. Its stages ran one after the other: ring search, held runs, a 67 ns
alignment run, the settling run, and the transistor run beside the model.
Each whole-deck run spends 15 to 17 s reading and expanding the kit's
subcircuits and 2 to 4 s in its operating point (471 Newton iterations with
dynamic gmin stepping), measured with `rusage all` on a copy of the held
run at 0.85 V. A nodeset written from a band 0 operating point brought that
operating point to 86 iterations and saved 1.5 s a run, which is too little
to keep.

The bench now runs as follows:

- the divider's delay is read from the held run at 0.85 V. The alignment
  run at the vctl preset gave 156.2 ps and the held run 156.0 ps, so the
  settling run can start as soon as the law is known;
- the settling run has no output bridge on the oscillator. Its ramps set
  most of the time steps, and the run now takes 28,951 time points instead
  of 46,223. The oscillator's edges are dumped from its event node
  (eprvcd) and v(vco) is drawn from them as the bridge drew it;
- the transistor run starts at the vctl preset, with the filter at the same
  voltage and the divider 1 ns ahead, exactly as the settling run starts.
  The settled state it started from before differed from the preset by
  1.1 mV on vctl and 0.1 mV on C1 at tt. It no longer waits for the
  settling run, so the two go side by side;
- the transistor run is its own alignment run. It runs in an ngspice
  session that pauses at the first divider edge after the reset, starts the
  reference 1 ns after that edge (alter of the source) and runs on for ten
  reference cycles. At the first pause ngspice-45 prints "Too many
  iterations without convergence" ahead of "tran simulation interrupted",
  in the runs at tt and ff alike. The run resumes from the paused point and
  gave the same counts, power and C1 sign as before, but the cause of that
  message was not looked into;
- its step limit is 25 steps an output cycle instead of 50. The run reads
  no frequency, and the truncation error sets most of its steps. On the
  idle-host deck this cut 16,171 time points to 13,814 and moved the C1
  change from -3.284 to -3.348 mV and the power from 4.625 to 4.626 mW;
- the model comparison follows both runs, because the pump figures inside
  it run two decks at once. Before, it ran beside the transistor run and so
  made three ngspice processes for part of the time.

Raising the settling run's longest step from 200 to 400 ps saved nothing
(9,228 and 8,713 time points over the first 0.5 us, 66 and 70 CPU s), so
that limit is kept.

The stages of the bench before the change are listed below, from the
idle-host run at tt of 2026-12-21.

| Stage                                 | CPU s | Wall s |
|---------------------------------------|------:|-------:|
| Ring search                           |    45 |     26 |
| Ring tune and the two held runs       |   293 |    147 |
| Alignment run, 67 ns of the whole deck|   100 |    100 |
| Settling runs, 2.5 us                 |   310 |    312 |
| Transistor run beside the model       |   406 |    287 |
| Whole bench                           |  1154 |    873 |

The stages after the change are listed below, from `signoff sim
signoff/ullfracn.toml loop --samples 0` at tt and at ff on the shared host,
at a load of 6 to 10 on 8 cores. Their CPU and wall times are high by a
factor that the load set and that is not known. The held runs are the same
decks before and after, and took 280 CPU s at tt against 293 on the idle
host, while the model comparison took 152 CPU s against about 100.

| Stage                                   | tt CPU s | tt wall s | ff CPU s | ff wall s |
|-----------------------------------------|---------:|----------:|---------:|----------:|
| Ring search                             |       57 |        36 |       38 |        22 |
| Ring tune and the two held runs         |      280 |       145 |      498 |       257 |
| Settling and transistor runs, side by side |   669 |       422 |     1018 |       583 |
| Model comparison                        |      152 |       103 |      239 |       168 |
| Whole bench                             |     1158 |       705 |     1792 |      1029 |

Because the load hides the saving in these totals, the changed runs were
also run beside the runs of before, with ngspice alone, so that each pair
shared one load (around 5 to 6 on 8 cores). The decks of before are copies
of those of the idle-host run and the decks of after are those of the tt
run of this change. These runs, and the trials of the step limits and the
bridge above, used ngspice's own start-up file rather than the one signoff
writes, the same for both sides of each pair. The pairs are listed below.

| Run                                      | Time points | CPU s | Wall s |
|------------------------------------------|------------:|------:|-------:|
| Settling run before, output bridge on    |      46,192 |   282 |    285 |
| Settling run after, output bridge off    |      28,962 |   240 |    242 |
| Alignment run before, 67 ns              |       4,705 |    96 |     96 |
| Transistor run before, 50 steps a cycle  |      16,172 |   326 |    328 |
| Transistor run after, with its alignment |      13,715 |   351 |    352 |

The settling run costs 15% less and the transistor run with its alignment
17% less. The bridge takes 37% of the settling run's time points but less
of its CPU, because the points that are left need more Newton iterations.
Applied to the idle-host run, these give about 1040 CPU s for the bench at
tt, 10% less than before, and about 590 s of wall time (26 s for the ring
search, 147 s for the held runs, 330 s for the transistor run, which is now
longer than the settling run beside it, and 82 s for the model), 33% less.
Neither reaches 800 CPU s and 9 minutes. What is left is in the held runs
(2 x 130 CPU s), the transistor run (about 330 CPU s, of which about 20 s
reading the kit), the settling run (about 265 CPU s) and the model
comparison (about 100 CPU s).

## Figures before and after the change

Every figure that the bench prints is listed below for tt, all from the
schematic. Before is the idle-host run of 2026-12-21 and after is the run
of this change above.

| Figure                 |  Before |   After |
|------------------------|--------:|--------:|
| band                   |      28 |      28 |
| vctl_ring_bench_v      |  0.9127 |  0.9127 |
| held_0_v, held_0_ghz   | 0.8463, 1.16252 | 0.8463, 1.16252 |
| held_1_v, held_1_ghz   | 1.1997, 1.35563 | 1.1997, 1.35563 |
| vctl_preset_v          |  0.9156 |  0.9156 |
| kvco_mhz_per_v         |   544.9 |   544.9 |
| device_count           |     810 |     810 |
| divider_delay_ps       |   156.2 |   156.0 |
| lock_ppm               |   2.459 |   6.044 |
| settle_vctl_v          |  0.9145 |  0.9145 |
| count_errors, intervals_checked | 0 of 9 | 0 of 9 |
| correction_mv          |  -3.284 |  -3.389 |
| power_mw               |   4.625 |   4.626 |
| loop_peak_ps, loop_peak_time_us, loop_settle_us | -90.05, 0.32, 0.14 | -91.05, 0.32, 0.14 |
| model_peak_ps, model_peak_time_us, model_settle_us | -100.6, 0.28, 0.34 | -100.7, 0.32, 0.34 |
| model_error_pct        |  142.86 |  142.86 |
| sel_edges              |    1036 |    1036 |
| sel_margin_ns          |   8.263 |   8.251 |

At ff the CI run of 2026-12-21 gave 4.9 ppm, a C1 change of -3.21 mV,
5.51 mW, 8.27 ns of sel margin and 17.7% of model error, at 0.836 V in band
23. The run of this change gave 5.392 ppm, -3.353 mV, 5.507 mW, 8.262 ns
and 17.65%, with settle_vctl_v at 0.8356 V and vctl_preset_v at 0.8364 V in
band 23.

lock_ppm moved by 3.6 ppm at tt and about 0.5 ppm at ff, which is within
the resolution of the figure (doc/notes/loop-lock-ppm-resolution.md). The
C1 change keeps its sign, the counts and the power are unchanged, and vctl
moves by less than 1 mV. The loop's peak moved by 1 ps. The model's peak
time moved from 0.28 to 0.32 us, because its response is flat near the
peak (-100.6 and -100.7 ps), and model_error_pct is unchanged.
