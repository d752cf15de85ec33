# Ring and drift benches: sessions, solver options and early stops

The ring and drift benches now run their tuning points in ngspice sessions
that keep the circuit loaded. One deck first writes the reference band's
operating point at each sweep vctl (ring) or each corner of the supply and
temperature box (drift). The ring bench then opens one session a sweep vctl
and the drift bench one session a box corner, each with its operating point
as the nodeset of every point. The ring bench starts ngspice 4 times in
place of 8, and the drift bench 5 times in place of 17 to 19. The fine
points of the lock vctl run in the session nearest to them in vctl, and the
vctl load step runs last in the 0.85 V session.

Each point still starts from its own operating point with the start clamps,
settles for 5 ns and is measured over at most six whole cycles after that.
Three things change how a point is simulated:

- The sessions use the KLU solver and save only v(out), i(vddr) and i(vctl).
  A point at band 29 and 0.85 V at tt, rerun from the deck of run 1, gave
  the same frequency as the default solver within 1e-11.
- Device bypass is on, which skips a transistor whose terminal voltages
  moved less than the tolerances since its last evaluation. Against the
  runs before, every point of the ring tables moved by -0.012% to +0.081%
  at tt (mean +0.034%) and by -0.022% to +0.089% at ff (mean +0.041%), and
  the ring power by at most 0.15%. The vctl load step is run without
  bypass, because bypass read it as 57.3 fF against 56.4 fF.
- A measure stops each run under autostop at the eighth rising edge after
  5 ns, one past the last edge that is counted. Points sized from measured
  neighbours end before it. The calibration and coarse points, whose
  windows come from the tt fit with its margins, end early on the same
  waveform. In a trial session on the circuit of run 1, bands 0 and 31 at
  0.85 V took 603 and 971 time points in place of 712 and 1037 and read the
  same frequency within 4e-8.

In the drift bench, the coarse bands 8, 16 and 24 are now sized from bands
0 and 31 of the same corner, which are still run with the windows of the
fit.

## 1. Close band choices

The first drift run with bypass on every point (run 6 below) chose band 12
in place of 13 for 0.6 GHz at 1.89 V and 125 C. The runs before had read
bands 12 and 13 at 590.610 and 609.349 MHz, so 0.6 GHz lay 0.007% nearer
to band 13, far less than the error of bypass. The rule itself is not
changed. Where the two bands that the rule compares are within 0.3% of the
target of a tie, both are run again without bypass and the rule is applied
to those values. In the drift run at tt this happened once at 1.71 V and
125 C and once at 1.89 V and 125 C, and every band matched the run before.
The ring bench applies the same check to the 0.85 V column for 0.6 and
1.2 GHz. It did not trigger at tt or ff.

## 2. Attempts not taken

A coarser time step during the 5 ns of settling was tried on band 29 at
0.85 V at tt, on the circuit of run 1 for 12 ns. The rail vring, averaged over 4 to 5 ns, read 0.26 mV high
with 25 steps a cycle and 0.86 mV high with 17, against the 50 steps a
cycle of the bench. The frequency follows vring by about 0.23% a mV, so
these would read the point 0.06% and 0.2% high. ngspice keeps one maximum
step for a whole run, so the settling and the measured cycles would have
to be two runs, with every node of the first carried into the second. This
was not taken.

## 3. Results

The runs are schematic runs with the real next stages
(`signoff sim signoff/ullfracn.toml BENCH --corner C --samples 0`), each
bench with one worker in place of the two or three of the configuration.
Runs are numbered in the order they were made, on a host whose load was
between 5 and 11 on 8 cores. The CPU time of one run moved by half with
that load: the drift code as committed took 161 CPU s in run 10 and, with
two workers, 236 in run 26, with the same time points and figures. Each old run below was
therefore made side by side with the new one it is compared with. The old
figures come from the code before this change, the new ones from the code
as committed.

| Figure            | tt old (27) | tt new (28) | ff old (11) | ff new (12) |
|-------------------|-------------|-------------|-------------|-------------|
| f_low_ghz         | 0.3718      | 0.3719      | 0.5241      | 0.5243      |
| f_high_ghz        | 1.6604      | 1.6602      | 2.1839      | 2.1834      |
| overlap_pct       | 74.97       | 75.06       | 85.57       | 85.54       |
| band_0g6          | 13          | 13          | 0           | 0           |
| vctl_0g6_v        | 0.8443      | 0.8430      | 0.8516      | 0.8498      |
| band_1g2          | 28          | 28          | 23          | 23          |
| vctl_1g2_v        | 0.9134      | 0.9133      | 0.8397      | 0.8393      |
| vctl_cap_ff       | 56.4        | 56.4        | 55.4        | 55.4        |
| ngspice starts    | 8           | 4           | 8           | 4           |
| ring cpu_s        | 425         | 287         | 437         | 252         |

| Figure            | tt old (29) | tt new (30) | ff old (14) | ff new (15) |
|-------------------|-------------|-------------|-------------|-------------|
| vctl_min_v        | 0.7134      | 0.7124      | 0.7075      | 0.7064      |
| vctl_max_v        | 1.0052      | 1.0053      | 1.0289      | 1.0293      |
| bands, 12 rows    | -           | all same    | -           | all same    |
| ngspice starts    | 19          | 5           | 17          | 5           |
| drift cpu_s       | 336         | 199         | 272         | 170         |

The ring bench is cut by 32% at tt (runs 27 and 28), just short of a third,
and by 42% at ff. The drift bench is cut by 41% at tt and 38% at ff. Two
more side-by-side pairs at tt show the spread. Run 8, the ring bench with
bypass on every point but no tie check or early stop, took 207 CPU s beside
old run 7 at 307 (33% less), with the figures of run 28. Run 32 also sized
the 0.5 and 1.2 V calibration bands from the 0.85 V ones and took 248 CPU s
beside old run 31 at 339 (27% less). That sizing saved only 1.7% of the
time points and moved f_high by -0.08% and the overlap by +0.16 points, so
it was not kept. Runs 1 and 2 measured the benches first, at tt with two
workers. The ring bench took 369 CPU s and the drift bench 311, with the
figures of runs 27 and 29. Run 6 was the drift bench with bypass on every
point and no tie check, with the band change of section 1. In the twelve
drift rows the largest move of a needed vctl was 1.8 mV at tt (0.7196 to
0.7178 V, 1.2 GHz chosen at 1.71 V and 125 C) and 2.1 mV at ff (0.8755 to
0.8733 V, 0.9 GHz chosen at 1.71 V and -40 C). At ff one close choice was
run again without bypass, at 1.71 V and -40 C.
