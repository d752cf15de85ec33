# CI: 95 minutes against a budget of 45

The CI run of 2026-12-21 on commit 8bb58d7 took about 95 minutes: 64 for the sign-off's rows and 27 for its three faults, of which the model fault reran the whole model bench at tt, ss and ff. The benches' CPU time, about 21,000 s, was more than 8 cores can give in 45 minutes, and the loop bench, the longest job at 33 to 40 minutes a corner, started only after the ring, model and pfdcp jobs.

## Fix

Each bench was cut without a change to what it measures. The notes of the benches hold the profiles and the runs that checked the figures.

| Bench | Change | Note |
|---|---|---|
| model | model decks at a 200 ps largest step with the oscillator carried in turns and 5 ps steps only in lone detector pulses; pump figures without the offset search; ring noise in a deck of its own | model-cpu-time.md, model-time-step.md |
| loop | settling and transistor runs side by side, the divider delay from the held run at 0.85 V, the alignment made inside the transistor run's session, the model comparison beside the transistor run | loop-corner-run-time.md |
| ring, drift | tuning points in ngspice sessions that load the kit once, with KLU and device bypass, and close band choices run again without bypass | ring-drift-sessions.md |
| divider_seq | a clock source without breakpoints, 330 periods, KLU and bypass | divider-seq-cpu.md |

## Result

The CI run of 2026-12-21 on commit 9d7b706 (`.ci/run` in a clean clone with an empty HOME) took 34 minutes: set-up, tests and build about 1.5, the rows 1541 s and the faults 451 s. The CPU seconds that the benches printed are listed below. The divider_seq deck prints none.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 312 | 297 | 334 | |
| drift | 249 | 230 | 216 | |
| model | 436 | 434 | 651 | 347 to 421 (5 at tt) |
| pfdcp | 246 | 203 | 298 | 22 to 40 (24) |
| loop | 1140 | 1004 | 1345 | |

The loop bench took 707, 642 and 810 s of wall time and started about 13 minutes into the run, so it sets the end of the rows. The model fault's three corner runs took 308 to 440 CPU s and read a peaking of 8.24 to 11.05 dB against the 2 dB limit.

The run is within the plan's budget of 45 minutes and over the specification's aim of 30, which stays listed as ci_time.

## With the drawn pump

The CI run of 2026-12-21 on commit e99ac97 also builds the pump's layout and runs its own configuration (DRC, LVS, extraction, the pump bench at three corners and the layout fault, about 2.5 minutes). It took 41 minutes: the PLL's rows 1841 s, its faults 468 s. The CPU seconds that the benches printed are listed below.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 333 | 306 | 375 | |
| drift | 279 | 261 | 264 | |
| model | 471 | 467 | 679 | 372 to 444 (5 at tt) |
| pfdcp | 254 | 226 | 330 | 23 to 39 (24) |
| loop | 1410 | 1265 | 1697 | |

The loop bench took 847, 826 and 1043 s of wall time, against 707, 642 and 810 s in the run before. Its deck changed only in the pump's pulse inverters and the pump's missing wire estimates. The cause of the rise was not measured, and the host's load was not recorded in either run. The run stays within the budget of 45 minutes, with less margin than before.
