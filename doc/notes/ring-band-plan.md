# Ring band plan: overlap and lock placement at ss

The plan asks for 70% overlap of adjacent bands and for band search to place
lock within 0.1 V of 0.85 V. With one binary bank of 31 units of 1.95 um
square and a fixed capacitor of 3.4 um square on each node, the ring bench at
ss gave 68.26% and placed 1.2 GHz in band 31 at 0.956 V. This note gives the
cause and the attempt that meets both at tt, ss and ff.

## 1. Cause

The step of a binary bank is one unit of capacitance at every code, so its
step of frequency is the unit over the node's load. At ss it ran from 2.4%
at band 0 to 8.3% at band 31, while a band spans about 26% from vctl 0.5 to
1.2 V, which leaves 68% for the top pair. The largest steps fall in the top
bands, which only ss uses for 1.2 GHz. The bank's total ratio is set by the
corners. ff must place 0.6 GHz in band 0 no lower than 0.75 V, ss must reach
1.2 GHz in band 31 no higher than 0.95 V, and in a uniform bank the top
step is the total ratio less one, divided by 31. The ring bench's tables give band 31 at
ss 1.155 GHz at 0.85 V, so 1.2 GHz lay beyond the top band's search point.

## 2. Runs

The runs are listed below. Every figure is from the schematic with junction
areas and wire estimates. The ring and drift benches ran with RING_WORKERS=2,
so two ngspice sessions at a time, and their CPU time is the one they print.

| Run | Command | CPU time |
|---|---|---|
| before | `signoff sim signoff/ullfracn.toml ring --corner ss --out build/signoff/base_ss` (commit 344b62d) | 354 s |
| ring, attempt 1 | `signoff sim signoff/ullfracn.toml ring --corner C --out build/signoff/a1_ring_C`, C each of tt, ss and ff | 413, 353 and 391 s |
| drift, attempt 1 | `signoff sim signoff/ullfracn.toml drift --corner C --out build/signoff/a1_drift_C` | 324, 229 and 280 s |
| start-up, attempt 1 | `signoff sim signoff/ullfracn.toml ring_start --corner tt,ss,ff -j 1` | not printed |
| scratch | ringtune.simulate on the ring bench's ss header and on tt and ff headers written from it, single points at 0.85 V and the ends of vctl | 15 to 51 s a run |

## 3. Attempt 1, kept: a second bank below band 16

The bank is split so that its step follows the node's load. A binary bank of
15 units switches on band3 to band0, a second binary bank of the same 15
units follows band3 to band0 only while band4 is low (through a NOR with
band4), and band4 switches 17 units. The bands below 16 then take steps of
two units, and the step from 15 to 16 is two units at the load of band 16.
The unit is 1.55 um square (about 5.8 fF at tt), and the switches keep the
width per fF of the old bank, so the load of the top band and the switches'
Q are as before. The bank holds 47 units against the old 31 of a larger
size, so its total ratio is nearly unchanged (3.82 at ss against 3.72).

The scratch runs set the fixed capacitor. With 3.4 um, band 31 at ss ran
1.156 GHz and the top step fell to 5.8%. 3.2 um gave 1.190 GHz at ss and
band 0 at ff 0.618 GHz, and 3.25 um gave 1.181 and 0.617 GHz. 3.25 um leaves
both ends of the range about 0.05 V inside their 0.1 V.

The ring bench figures of attempt 1 are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency of the continuous range (GHz) | 0.376 | 0.275 | 0.540 |
| Highest frequency of the continuous range (GHz) | 1.694 | 1.331 | 2.229 |
| Least overlap of adjacent bands in 0.6 to 1.2 GHz (%) | 82.21 | 76.94 | 85.05 |
| Band and lock vctl of 0.6 GHz (V) | 9, 0.896 | 15, 0.903 | 0, 0.794 |
| Band and lock vctl of 1.2 GHz (V) | 27, 0.819 | 31, 0.898 | 18, 0.839 |
| Largest step of adjacent bands at 0.85 V (%) | 5.86 | 6.39 | 5.27 |
| Ring and reference power at 1.2 GHz (mW) | 1.68 | 1.39 | 2.08 |

Before the change, ss read 68.26%, band 20 at 0.889 V for 0.6 GHz and band
31 at 0.956 V for 1.2 GHz, with a largest step of 8.26%. The least overlap
is now 76.9% or more at every corner, and every lock lies within 0.056 V
of 0.85 V.

The drift bench figures are listed below, with those before the change from
the ring's datasheet in brackets.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest vctl needed at the opposite corner (V) | 0.711 (0.717) | 0.626 (0.657) | 0.699 (0.708) |
| Highest vctl needed at the opposite corner (V) | 1.005 (1.009) | 0.957 (0.993) | 1.015 (1.033) |
| Largest move at fixed band and vctl 0.85 V (%) | 4.69 | 5.81 | 6.41 |

The ring starts at every corner. The tenth edge after pd release comes at
16.0, 20.8 and 9.9 ns at band 0 and vctl 0.5 V, and at 6.1, 6.7 and 4.2 ns
at band 31 and vctl 1.2 V, at tt, ss and ff.

The ring holds 113 kit devices, 40 more than before: four capacitors and
four switches more on each node, and the four NOR gates. The ring bench's CPU time did not grow (354 s at ss
before, 353 s after). The ringtune fit that sizes each run's time step
follows the new bank.

The ring and drift benches were run again at every corner after the ring's
reference was given its output filter (commit ca23fb6, note "Ring noise
budget: the reference was left out"). Every overlap and lock vctl moved by
0.02% and 0.001 V or less, and the drift bench's vctl by 0.001 V or less.

Attempts 2 and 3 were not made, because attempt 1 meets the plan at tt, ss
and ff.

The skewed corners sf and fs are not in the configuration, so the bank was
looked at there only in scratch runs (headers of tt with the sf and fs
transistor models, all 32 bands at 0.85 V and both ends of the range). The
steps ran from 3.1 to 6.0% at sf and 2.9 to 5.6% at fs, the range from
0.357 to 1.720 GHz and from 0.394 to 1.664 GHz, and the search rule took
bands 10 and 27 at sf and 9 and 27 at fs, each within 1.6% of its target
at 0.85 V. These are not figures of the ring bench.

## 4. Not run

The loop and pfdcp benches were not run with the new bank, and the model
bench only in its small-signal part at tt (note "Ring noise budget: the
reference was left out"). The logic testbench's band tables were made again
from the ring bench's tables of commit ca23fb6, and the logic bench
(`signoff sim signoff/ullfracn.toml logic`) passed its 29 cases with 393
checks in 200 CPU s. Its case write_orders_top had checked the search rule's
band after a LOAD from 23.5 to 24.0. With the finer top bands that LOAD now
stays in band 26 (lock at 0.920 V), where the rule gives 27, and the logic
keeps the band as it must, so the case now checks the held band when no
band search runs. The ring and drift benches were not run at sf and fs,
which are listed as skewed_corners.
