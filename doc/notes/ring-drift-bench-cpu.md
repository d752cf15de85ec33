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
measured over all whole cycles after that.

- Each worker of the ring bench first runs bands 0, 16 and 31 as before and
  writes the operating point of band 0 at its vctl. The other 29 bands take
  it as a nodeset, which brings their operating point to the same solution
  (within 0.1 uV) in about 20 Newton iterations. A nodeset from a band with a
  switch off that the point turns on does not converge, so the reference band
  has every switch on.
- Their windows and steps are sized from the three measured bands, for 50 to
  53 steps a cycle and six to seven cycles at every corner.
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

Shorter settling was tried on the ff points of the new ring run. Four cycles
after 5 ns stay within 0.12% of the old frequencies, but starting the count
at 4 ns moves single points by up to 0.4%, so the 5 ns stays.

The figures below are from the schematic with the real next stages
(`signoff sim signoff/ullfracn.toml BENCH --corner X --samples 0`), the new
runs made with two workers on a host loaded to about 8.

| Figure              | Corner | Before (CI run 2026-12-20) | After |
|---------------------|--------|----------------------------|-------|
| f_low_ghz           | ff     | 0.524                      | 0.524 |
| f_high_ghz          | ff     | 2.183                      | 2.183 |
| overlap_pct         | ff     | 85.7                       | 85.56 |
| vctl_0g6_v          | ff     | 0.852                      | 0.8515 |
| vctl_1g2_v          | ff     | 0.840                      | 0.8398 |
| ring cpu_s          | ff     | 1773                       | 1017  |
| drift vctl_min_v    | tt     | 0.717                      | 0.7135 |
| drift vctl_max_v    | tt     | 1.009                      | 1.0051 |
| drift cpu_s         | tt     | 887 to 1097                | 741   |

Every new point of the ff ring run lies within -0.05% and +0.08% of the
tuning table of the old run (tests/cases/ring_tuning_ff.csv).

This is about 40% less CPU, not the half or more that the sign-off run needs.
Most of what is left is the 5 ns of settling and about six measured cycles at
50 steps a cycle, 500 to 700 time points a point at 15 to 20 ms each on a
loaded host.
