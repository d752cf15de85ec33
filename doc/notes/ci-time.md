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

## With the extracted pump

The CI run of 2026-12-21 on commit 98a42ee, the first with the extracted pump in every bench of the PLL's configuration, took 61 minutes: the rows 2839 s and the faults 645 s. The benches printed about 18,200 CPU s for the rows, and the loop bench took 1230 to 1500 s of wall time a corner. Its jobs are queued after every ring, model and pfdcp job, in the order of the rows, so they started 22 minutes into the run and set its end.

The ring bench, whose deck did not change, took 543 to 655 CPU s a corner in that run against 306 to 375 s in the run of commit e99ac97, so part of the growth lies with the host. The profile of the decks and the changes that followed are listed below. None changes what a deck simulates.

| Change | Effect, measured on the deck alone |
|---|---|
| KLU in place of Sparse for the loop's decks, the ring decks and ring-kick decks, and the pump's static and skew decks | loop whole deck 76% of the CPU time with output edges within 1e-5 ps; ring tuning deck 58% with frequencies within 0.2 ppm; kick deck 75%; static 79% and skew 85%. The charge session stopped at its first step under KLU (timestep too small at the trim code's source) and keeps Sparse, as do the settling and lone-pulse decks, which gained 3 to 5% |
| the loop bench's model comparison takes its pump figures and lone-pulse curves beside the settling and transistor runs, and only the model run after the settling run | 5 s after the settling run in place of 290 to 310 s |
| the model bench runs its pump decks two at a time and its ring decks of four points or more as two decks side by side | model bench at tt, idle host: ring and pump stage 95 s of wall time against 237 s |
| the pump's static, skew and charge-curve runs and the model's ring decks reuse the figures of an earlier run of the same decks in the same build (python/ullfracn/runcache.py) | the model, pfdcp and loop benches run the same static and skew decks at a corner, and the model's fault runs the same ring and pump decks as the clean run, since the filter is not in them |
| the pump's configuration runs beside the tests and the PLL's sign-off, its log printed after them | about 2.5 minutes off the end |

Reuse is keyed on the header (corner, seed), the init file less its source path, each deck without its include lines, the text of every subcircuit that the decks use, directly or through one another, and the source of the modules that write and read the decks. A fault planted in a cell that the decks use changes the key and runs them again. The cache lives in build/cache, so a clean clone starts without it. With the fault runs two corners at a time, the model fault ran tt and ss and then ff, 622 s of the 645 s.

The static sweep of the pump falls back to gmin stepping at every point under the init file that signoff gives ngspice (ngbehavior=hsa, doc/notes/pfdcp-static-sample-gmin.md). Node voltages from an operating point at the idle state, given as .nodeset, stop the gmin stepping and read the same currents within 1e-10 A, but each point still took about 1 s, 68 s against 92 s for the sweep at tt, so it was not kept once the sweep was reused between benches.

The CI run of 2026-12-22 on commit 75bf9b6 (`.ci/run` in a clean clone with an empty HOME) took 40 minutes: the rows 2118 s and the faults 221 s, with the pump's configuration beside them (its bench 418 s). The loop bench's jobs started 17 minutes into the rows, against 22 before, and took 926 to 1080 s of wall time. The model fault's three corner runs read the ring and pump figures of the clean runs and ran only their small-signal and transient decks. The CPU seconds that the benches printed are listed below.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 411 | 374 | 467 | |
| drift | 412 | 379 | 380 | |
| model | 587 | 549 | 805 | 439 to 497 (5 at tt) |
| pfdcp | 285 | 256 | 342 | 34 to 103 (24) |
| loop | 1656 | 1482 | 1836 | |

The loop bench's 1836 CPU s at ff meet the stretch row loop_cpu (2070 s). The row figures are those of the run of commit 98a42ee, except the settling run's lock error (3.95, 27.77 and 2.17 ppm against 3.94, 28.07 and 2.10), the fractional spur at ff (-31.21 against -31.23 dBc), and the A/B skew DN at ff (0.32 against 0.27 ps), which moved with KLU's rounding. The run is within the plan's budget of 45 minutes and over the specification's aim of 30, which stays listed as ci_time. The drift bench was then set to run at a lower priority, since it shares the end of the run with the loop bench's corners. In the CI run of 2026-12-22 on commit 1aeeceb, with that change and the flow scripts, the cold start and the datasheet added outside the configuration, the loop's held runs took 134 to 231 s against 235 to 351 s, the rows 2092 s and the faults 289 s, and the whole run 41 minutes with the same row figures; the loop bench took 1540, 1350 and 1745 CPU s.

## The ring's split bank and the logic's flow

The CI run of 2026-12-22 on commit 4483713 (`.ci/run` in a clean clone with an empty HOME) took 46 minutes 53 seconds and exited 0: the rows 2464 s and the faults 283 s, with the pump's configuration beside them (its bench 514 s). It is over the plan's budget of 45 minutes. The ring's band bank, split so that no band step passes 6.4% (doc/notes/ring-band-plan.md), and the filter of its reference took the loop deck from 814 to 866 devices, and the loop bench printed 1870, 1643 and 2229 CPU s against 1540, 1350 and 1745 s in the run of commit 1aeeceb, so the stretch row loop_cpu (2070 s at ff) is missed. The loop bench's corners started at the same place in the run, after every ring, model and pfdcp job, and set its end. The CPU seconds that the benches printed are listed below.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 616 | 542 | 676 | |
| drift | 575 | 424 | 529 | |
| model | 814 | 753 | 1019 | 510 to 699 (5 at tt) |
| pfdcp | 333 | 302 | 419 | 38 to 105 (24) |
| loop | 1870 | 1643 | 2229 | |

The logic's OpenROAD flow stays out of the configuration. One routed run of the flow took 5,930 CPU s on four threads (doc/blocks/logic.md Section 8.3), of which pin access took 660 to 770 s each of the three times it ran. Added to the about 15,000 CPU s above, that is more than 8 cores give in 45 minutes once the faults' 5 minutes follow the rows, whatever the order of the jobs. A run with the flow bench in the configuration was started on commit d27a0df and stopped partway through its rows for another cause (note "The pipelined datapath spoiled the model's spur reading from reset"), so no CI time with the flow was measured.

## Benches that share no results

The run cache was removed, so each run recomputes the decks its rows need in its own run folder, and a planted fault runs every deck again. The time was won back by dropping decks whose figures no row or printed figure reads, and by a faster static sweep:

| Change | Effect |
|---|---|
| the pfdcp bench's nominal run keeps the ring's gain, the charge session (offset and trim) and the spur deck, and drops the static sweep, skew deck and charge curves, which only the model reads | pfdcp at tt 81 to 115 CPU s against 285 to 333 before |
| the loop bench's pump figures take the static sweep and the skew deck alone, and the reset overlap from its lone-pulse deck, whose curves had overwritten those of its own curve session | one charge session less a corner |
| the static sweep starts from the idle state's operating point as its nodeset | 10.4 s against 29.7 s for the sweep at tt (doc/notes/pfdcp-static-sample-gmin.md) |

The transistor run of the loop bench now takes 50 steps a cycle of the target, as every frequency and power reading does, against 25 before. Its power moved from 4.62, 3.09 and 5.53 mW to 4.62, 3.17 and 5.53 mW, and the change of C1 over its ten cycles from -3.60, -5.62 and -3.73 mV to -3.56, -5.69 and -3.65 mV.

The order of the runs cannot be set from the configuration. signoff queues a bench's runs in the order of the rows that need them, and the rows of the included limits file come first, so the loop bench's corners (lock_typical, lock_corners) still queue behind the ring, model and pfdcp runs. signoff has no key for a bench's priority, and the limits file is locked.

The CI run of 2026-12-22 on commit fe2986c (`.ci/run` in a clean clone with an empty HOME, on an otherwise idle host) took 22 minutes 37 seconds and exited 0: pytest 686 passed, the PLL's rows 993 s and its three faults 324 s (SIGNOFF OPEN, every failure on pending), and the pump's configuration beside them (SIGNOFF PASS). The run used 148 CPU minutes in all. The CPU seconds that the benches printed are listed below.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 244 | 220 | 259 | |
| drift | 204 | 155 | 180 | |
| model | 337 | 323 | 442 | 220 to 274 (5 at tt) |
| pfdcp | 81 | 71 | 107 | 14 to 31 (24) |
| loop | 740 | 646 | 925 | |
| logic | 347 (232 in ngspice) | | | RTL on its own fits at tt |

The model fault's three corner runs took 268, 257 and 472 CPU s, now with their own ring and pump decks, and the logic fault 350 CPU s with its own fits. The loop bench meets the stretch row loop_cpu (925 s at ff against 2070 s). The same benches printed about 2.5 times as many CPU seconds in the run of commit 4483713 (loop 1870, 1643 and 2229 s), which took 47 minutes on a host under another load, so the wall time and the CPU seconds of this run are not a like-for-like measure of the change alone. The pfdcp bench's drop is the change's own, since its nominal run no longer holds the static, skew and curve decks.

## The lean logic and its flow in CI

The flow bench entered the configuration once the gain unit was rewritten and the
datapath pipelined (doc/blocks/logic.md Section 8). It builds in its run folder on four
threads, repairs antennas with diodes after global routing, so that detailed routing runs
once, and took 956 CPU s and 7.7 minutes of wall time in the run below, against 5,930
CPU s for the last routed run of the earlier logic.

The CI run of 2026-12-22 on commit ca1b5b3 (`.ci/run` in a clean clone with an empty
HOME) took 22 minutes 33 seconds and exited 0: the PLL's rows 1049 s (SIGNOFF OPEN, every
failure on pending) and its three faults 257 s, and the pump's configuration beside them
(SIGNOFF PASS). The CPU seconds that the benches printed are listed below.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 244 | 216 | 259 | |
| drift | 180 | 142 | 165 | |
| model | 343 | 321 | 435 | 197 to 286 (5 at tt) |
| pfdcp | 74 | 64 | 85 | 10 to 26 (24) |
| loop | 766 | 664 | 899 | |
| logic | 363 (243 in ngspice) | | | RTL on its own fits at tt |
| flow | 956 | | | its own slow and fast library corners |

The loop bench meets the stretch row loop_cpu (899 s at ff against 2070 s). The run stays
well inside 45 minutes, so ci_time is not on pending.

## With the retime pair in the offset bench

The CI run of 2026-12-23 on commit ddbe79f took 36 min 16 s: the PLL's rows 1762 s
(SIGNOFF OPEN, every failure on pending) and its three faults 348 s, with the pump's
configuration beside them (SIGNOFF PASS). The run before it, of commit 16f4b12 on
another host, took 62 min 21 s. The pfdcp bench now runs the calibration's ring decks
in every nominal and sample run, and a fourth set of eight samples for the row
offset_slow_cold. The CPU seconds that the benches printed are listed below.

| Bench | tt | ss | ff | Samples |
|---|---:|---:|---:|---|
| ring | 358 | 329 | 393 | |
| drift | 234 | 186 | 215 | |
| model | 451 | 406 | 597 | 246 to 344 (5 at tt) |
| pfdcp | 184 | 141 | 232 | 58 to 148 (32) |
| loop | 1009 | 902 | 1304 | |
| logic | 424 | | | RTL on its own fits at tt |
| flow | 1019 | | | its own slow and fast library corners |

The run is inside 45 minutes, so ci_time is not on pending.

The CI run of 2026-12-23 on commit 60372a3, where pfdcp runs its band search once,
took 42 min 42 s (rows 2078 s, faults 420 s) with the same figures. pfdcp took 129, 96
and 164 CPU s at tt, ss and ff and 74 to 177 s a sample, while the loop bench took
1411, 1222 and 1714 CPU s against 1009, 902 and 1304 in the run before, so the host
ran slower. The run stays inside 45 minutes.

## With the lone-pulse lines

The CI run of 2026-12-23 on commit f5a6e3a took 39 min 50 s: rows 1969 s and faults
364 s. The model comparison's lone-pulse deck now runs 52 reference cycles where it ran
19. The deck runs beside the settling and transistor runs. The loop bench took 1339, 1181
and 1695 CPU s at tt, ss and ff, against 1411, 1222 and 1714 in the run of 60372a3. The
other benches took:

| Bench | tt | ss | ff |
|---|---:|---:|---:|
| ring | 356 | 337 | 403 |
| drift | 301 | 227 | 271 |
| model | 447 | 409 | 605 |
| pfdcp | 141 | 110 | 157 |

The logic bench took 460 CPU s and the flow bench 1179. The run stays inside 45 minutes.

## With the offset bracket and the bias block's presets

The CI run of 2026-12-24 on commit 27d902c took 97 min 48 s on this host, with two
scratch ngspice runs beside it: rows 5038 s and faults 753 s. The run of commit 9cd4474
took 87 min 30 s here and 4360 s on the project's CI host. The pfdcp bench now reads
the bias block's preset levels in a transient and reads each offset on a bracket of two
phases, placed again until the zero settles, so a run takes 236 to 525 CPU s against
74 to 177 s a sample before. Every other bench took 1.5 to 2 times its CPU of the run
of f5a6e3a, so the host ran slower as well.

| Bench | tt | ss | ff |
|---|---:|---:|---:|
| ring | 596 | 552 | 667 |
| drift | 461 | 363 | 427 |
| model | 691 | 625 | 942 |
| pfdcp | 373 | 335 | 442 |
| loop | 2360 | 2102 | 2929 |

The logic bench took 946 CPU s and the flow bench 1963. The run misses 45 minutes,
and ci_time is back on pending.
