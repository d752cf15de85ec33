# Loop bench: the extracted pump's fingers nearly triple its CPU time

The loop bench's CPU time at ff, its longest corner, may grow by at most 15%
(to 2070 s from about 1800 s) when the extracted pump replaces the pump's
schematic. Magic extracts every finger and every unit of an `m=` as a device
of its own, so the pump's 197 transistor lines became 469, and the loop bench
at ff outgrew that bound by far. The runs below are `signoff sim
signoff/ullfracn.toml loop --corner ff` of 2026-12-21 on a host that ran
other ngspice jobs beside them.

| Pump in the loop | Transistor lines | Loop devices | CPU s | Wall s | lock_ppm | model_error_pct |
|---|---:|---:|---:|---:|---:|---:|
| extracted, drawing of commit 7effaeb | 464 | 1079 | 4736 | 2962 | 112.56 | 50 |
| extracted, pulse-drive mend, tail and switches with few fingers | 412 | 1019 | 3770 | 2257 | 2.37 | 23.53 |

The first run's stages were the held runs (331 and 340 s each), the settling
run (1568 s), the transistor run (1441 s) and the model comparison (974 s).
Its lock error comes from the lone-pulse charge of that drawing (note
"Extracted pump: lone pulses carry up to 37% more charge per ps").

## 1. Where the time goes

The settling deck of the first run was cut to 0.5 us and run alone with
three pumps, then again with the mended drawing (ngspice 45, one thread, the
three decks of a row side by side).

| Pump in the 0.5 us settling deck | First drawing, CPU s | Mended drawing, CPU s |
|---|---:|---:|
| schematic | 149 | 125 |
| extracted, parallel fingers of one size merged into one device | 155 | 130 |
| extracted as Magic writes it | 223 | 181 |

The wiring capacitors cost about 4% and the fingers the rest. Drawing the
devices whose size alone matters with few fingers cut 52 lines, but the DAC,
trim and mirror units (126 lines), the bus gates (48) and the cell sources
(32) are unit devices drawn for matching.

## 2. Fix

The PLL's benches take the extracted netlist with its parallel fingers merged
(`make extracted`, python/ullfracn/netmerge.py). Fingers of one model, width
and length on the same four nets become one device with `m` equal to their
count, the mean of their junction areas and perimeters, and the kit's `mult`
set to the same count, because the kit scales its threshold mismatch by
1/sqrt(l w mult). Every wiring capacitor stays. The cp bench at tt gave the
same figures to the last printed digit with both netlists (mismatch
0.11517%, trim step 7.252 ps) in 49 s against 131 s.

The bench's CPU time also moves with the host's load (tt took 1265 CPU s in
the CI run of commit e99ac97 and 2095 s in `make loop` from a fresh clone at
a load of about 4), so the bound is printed as the stretch row loop_cpu and
does not gate CI.

## 3. Result

With the KLU solver for the loop's decks and the model's pump figures beside the settling and transistor runs (doc/notes/ci-time.md), the loop bench took 1656, 1482 and 1836 CPU s at tt, ss and ff in the CI run of commit 75bf9b6, so the stretch row loop_cpu is met at ff.
