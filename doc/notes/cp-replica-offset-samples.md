# Extracted pump: the single-cell replica set the offset of the mismatch samples

With the extracted pump after the pulse-drive mend in every bench of the PLL's
configuration (`signoff run signoff/ullfracn.toml` of 2026-12-21 on commit
c075cd3, netlist with parallel fingers merged), the offset row was missed. The
worst of the eight mismatch samples read 90.44 ps at ss (sample 4), 77.65 ps at
tt and 60.65 ps at ff, against 73.6, 38.1 and 63.3 ps with the pump's schematic
in the CI run of commit e99ac97. At ff sample 8 the offset search stopped with
"net charge does not rise as the divider lags", so that sample gave no figure.

The offset of a sample is its UP/DN current mismatch times the reset overlap,
plus the small timing terms. The new detector output stage lengthened the
overlap at ss from 488 to 590 ps, and the replica branch sets the DN current of
all 16 cells from one UP source and one DN source. Their own threshold mismatch
against the cells' mean is the largest term of a path's UP/DN mismatch (the
review of the corners and the drawn pump measured up to 8% from it).

## Attempts

Each attempt ran `signoff sim signoff/ullfracn.toml pfdcp` with the offset
row's eight samples, on a copy of the tree.

| Attempt | Overlap at ss | Worst offset, tt / ss / ff | Kept |
|---|---:|---|---|
| first detector inverters as own standard-vt devices (3/1.5 um) in place of the kit inv_1, to shorten the overlap | 483 ps | ss only: 184.92 ps (sample 4, 69.73 ps after trim) | no |
| replica branch four cells wide, every replica device drawn as four fingers | 590 ps | 36.17 / 58.64 / 53.99 ps | yes |

The first attempt shortened the overlap as intended, but the samples' draws move
with any change of the detector's devices, and one of them then read 184.92 ps,
outside the trim's range. The second halves the replica's own mismatch and
leaves the operating point of every device as it was (each replica device
carries four cells' current through four cells' width). All 24 samples then
gave a figure, the worst trimmed offset was 7.99 ps (tt sample 1), and
signoff/pump.toml still ended SIGNOFF PASS with the same area (17878 um²) and
mismatch (0.116, 0.091 and 0.129% at tt, ss and ff). The plan's budget, a path's
UP/DN standard deviation of at most 0.5%, is not yet shown, and the replica loop's
ring on the extracted wiring was not run again with the wider replica.

## Effect on the model's rows

In the CI run of 2026-12-21 on commit 98a42ee the wider replica moved the model
bench's rows as listed below, against the signoff run of commit c075cd3 with the
single-cell replica (both with the extracted pump, nominal devices unless said).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---:|---:|---:|---:|---:|---:|
| Fractional spur (dBc) | -35.69 | -34.56 | -42.07 | -42.81 | -37.71 | -31.23 |
| Integrated jitter (ps, estimate) | 7.71 | 6.21 | 7.83 | 6.32 | 7.11 | 5.55 |
| Cancellation gain (dB, estimate) | 12.26 | 14.17 | 10.50 | 12.15 | 14.30 | 16.27 |
| Worst of five mismatch samples at tt (dBc) | -26.20 | -27.49 | | | | |

The jitter falls because the replica's DN source, whose flicker reaches all 16
cells, is now four devices wide. The spur at ff rose by 6.5 dB, and that move is
not traced yet. The replica loop's ring on the extracted wiring is the first
suspect, since the four-cell replica changes that loop's gain.
