# Static offset of an ff sample above 80 ps, balanced at the out gates

Once the pfdcp bench read the offset correctly (note on the offset read low), ff
mismatch sample 1 read +81.1 ps and missed the specification's 80 ps before trim. The
nominal offsets were +41.6 ps (tt), +9.0 ps (ss) and +63.0 ps (ff), and the ff samples
spanned +28.9 to +81.1 ps (schematic, signoff sim of pfdcp at each corner, ff with eight
samples).

The cause is the charge that the bus gates of the pump put into the output as they
switch (note on the offset with mismatch). Every figure moves with their widths, so the
widths were chosen by runs. The scratch runs below used the bench's sample mode
(`python3 -m ullfracn.pfdcp --sample`, one charge session, nominal devices) on the
netlist of a signoff tt run with only the gate widths changed. The ss and ff headers
were built from the tt header with the kit's corner files, temperature and supply of
those corners. Each NMOS width applies to all four buses, A and B alike, and every PMOS
stays at 8 um.

| Out-gate NMOS (um) | Dump-gate NMOS (um) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| 4   | 4 | +41.6 | +9.0  | +63.0 |
| 6   | 6 | +93.4 |       |       |
| 6   | 4 | +0.6  | -25.2 | +35.9 |
| 4   | 6 | +135.6 | +93.1 | +109.4 |
| 5.5 | 4 | +10.7 | -15.4 | +41.5 |

The first row is the signoff run before the change and the 6/6 point a signoff tt run.
Widening the out gate lowers the offset by about 20 ps/um at tt (17 at ss, 14 at ff),
while widening the dump gate raises it by about 47 ps/um at tt. So the dump gates must
not follow the out gates, because the two moves cancel. They stay at 4 um. The bus then
drops about 10 mV less through its out gate than through its dump gate at 140 uA, and
this step is in the same direction for UP and DN, so its charges cancel to first order.
The replica's NMOS gate is already at the kit's least width (0.42 um, above one
sixteenth of either width) and is not changed.

Fix: the out-gate NMOS of every bus (xouan, xoubn, xodan, xodbn in the pump) is 5.5 um,
so that ss sits below zero and ff above it by about as much. In the second full run
(note on the offset with mismatch) the ss samples lay up to 42 ps from their nominal
offset and the ff samples up to 18 ps above theirs, so 5.5 um leaves a like margin at
both, where 6 um would favour ff. The signoff runs of the schematic with it (`signoff sim signoff/ullfracn.toml pfdcp
--samples 8 -j 1`, once at ff and once at tt and ss) are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| nominal offset before trim (ps) | +10.7 | -15.6 | +41.3 |
| sample offsets before trim (ps) | -41.9 to +32.5 | -73.9 to +18.7 | +7.3 to +59.2 |
| worst sample offset after trim (ps) | 9.1 | 3.2 | 8.7 |

Both offset rows are met at every corner and sample. The least margin is now ss sample
6 (-73.9 ps, 6 ps from the limit) against 21 ps at ff, so a slightly narrower out gate
(near 5.2 um by the slopes above) would balance the two, but it was not run with
samples. The other figures of the bench moved little: skew, overlap and Icp by under
1%, the charge deviation from a line at tt from 0.79 to 1.02%, and the reference spur
by 3 to 8 dB, still below -63 dBc.
