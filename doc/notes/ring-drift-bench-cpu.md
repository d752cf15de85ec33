# Ring and drift benches: operating points and windows cost most of the CPU

The sign-off run of 2026-12-20 stopped the ring bench at ff after its
20-minute limit. Run alone, the ring bench took 1773 CPU seconds at ff, 1171
at tt and 1051 at ss, and the drift bench 887 to 1097 a corner.

A profile of single tuning points at ff showed three costs. Every point's
operating point took 4 to 7 s, because Newton fails from its own start and
ngspice falls back on dynamic and then true gmin stepping. Each point's window
was sized from the tt fit of the bank with a margin for the slowest corner,
so at ff, where the bank runs 1.3 to 1.6 times the fit, it measured 11 to 14
cycles in place of six. At tt and ss the step was sized for ff and gave 60 to
80 steps a cycle in place of 50.

Fix, without a change to what a point measures: every point still starts
from its own operating point with the start clamps, settles for 5 ns and is
measured over the whole cycles after that.

- Each worker of the ring bench first runs bands 0, 16 and 31 as before and
  writes the operating point of band 0 at its vctl. The other 29 bands take
  it as a nodeset, which brings their operating point to the same solution
  (within 0.1 uV) in about 20 Newton iterations. A nodeset from a band with a
  switch off that the point turns on does not converge, so the reference band
  has every switch on.
- Their windows and steps are sized from the three measured bands, for about
  51 steps a cycle and six to seven cycles at every corner. Every point,
  whatever its window, counts at most six whole cycles after the 5 ns, so
  that a band measured with the loose window of the fit reads the same part
  of its settling as its neighbours.
- The lock vctl of 0.6 and 1.2 GHz now runs only the fine vctl values that
  the quadratic fit uses, two a band in place of four, and the vctl load runs
  beside them.
- The drift bench writes each box corner's operating point first and runs its
  coarse bands and the first windows of all three targets with it as a
  nodeset, one run each. The tuning of a chosen band at the opposite corner
  reuses the search point at 0.85 V where there is one, and all runs after
  the coarse bands are sized from that corner's measured bands.
- ringtune.lock_point searches the coarse bands and then near the crossing,
  which gives the band that the full 32-band search gave.

Shorter runs were tried on the ff and tt points. Counting from 4 ns in place
of 5 moves single points by up to 0.4%, so the 5 ns stays. Four measured
cycles in place of six kept every ff point within 0.12% of the old table,
but gave no clear saving on the loaded host and were dropped. Both tt runs
without the cap read the upper bands at 0.5 V up to 0.24% high against band
31, which kept the loose window and so averaged later cycles, and put the tt
overlap at 75.7% against 75.3%. The cap takes the same six cycles from the
loose runs, which gives 75.1% from the same waveforms.

The runs below are schematic runs with the real next stages
(`signoff sim signoff/ullfracn.toml BENCH --corner X --samples 0`), made with
two workers in place of three on a host loaded to about 8. Their CPU time
moves by 20% or more with that load (the tt ring bench took 877 s with four
measured cycles and 707 s with six). Runs marked (a) used a step margin of 1.06
in place of 1.03 and no cycle cap, runs marked (b) no cycle cap, and the
others the code as committed.

| Figure            | tt before | tt after   | ss before | ss after | ff before | ff after    |
|-------------------|-----------|------------|-----------|----------|-----------|-------------|
| f_low_ghz         | 0.372     | 0.3718 (b) | 0.276     | 0.2764   | 0.524     | 0.5241      |
| f_high_ghz        | 1.661     | 1.6605 (b) | 1.304     | 1.3044   | 2.183     | 2.1839      |
| overlap_pct       | 75.3      | 75.7 (b)   | 68.4      | 68.29    | 85.7      | 85.57       |
| vctl_0g6_v        | 0.845     | 0.8444 (b) | 0.891     | 0.889    | 0.852     | 0.8516      |
| vctl_1g2_v        | 0.914     | 0.9134 (b) | 0.953     | 0.954    | 0.840     | 0.8397      |
| ring cpu_s        | 1171      | 707 (b)    | 1051      | 652      | 1773      | 1017        |
| drift vctl_min_v  | 0.717     | 0.7135 (a) | 0.657     | 0.6579   | 0.708     | 0.7075 (b)  |
| drift vctl_max_v  | 1.009     | 1.0051 (a) | 0.993     | 0.9932   | 1.033     | 1.0288 (b)  |
| drift cpu_s       | 887-1097  | 741 (a)    | 887-1097  | 705      | 887-1097  | 620 (b)     |

The "before" figures are those of the sign-off run of 2026-12-20 and the CPU
times of the single runs that followed it. Every new frequency of the ss run
lies within -0.04% and +0.26% of the old tuning table
(tests/cases/ring_tuning_ss.csv).

This is 35 to 45% less CPU, not the half or more that the sign-off run
needs. Most of what is left is the 5 ns of settling and six measured cycles
at 50 steps a cycle, 500 to 700 time points a point at 15 to 20 ms each on a
loaded host. A start from a running snapshot of band 31 at the same vctl
(tran with uic from a wrnodev file) settled in three cycles in a trial at ff,
but read every band about 0.1% higher than the old runs and needs a
reference run for every vctl, so it was left out.
