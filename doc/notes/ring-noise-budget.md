# Ring noise budget: the reference was left out

The plan gives the ring L(1 MHz) of at most -95 dBc/Hz at 1.2 GHz and a
1/f^3 corner of at most 5 MHz. The model bench's noise budget gave -93.8
dBc/Hz and 5.2 to 5.4 MHz at tt. This note shows that those figures left out
the ring's reference, gives the figures with it, and records one attempt on
the reference's flicker. Every figure is an estimate of the noise budget on
the schematic at tt.

## 1. Runs

The runs are listed below. The model bench starts the pump's reference runs
beside the ring's, so it was not run whole. The scratch driver calls the
bench's own code for its small-signal part (model.Model with the pump's runs
one at a time, then budget.small_signal), on the header and netlist that
`signoff sim signoff/ullfracn.toml model --corner tt --samples 0 --schematic`
wrote, so that no more than two ngspice runs go at once. Its figures are
those that the bench prints.

| Run | What it is | CPU time |
|---|---|---|
| small before | scratch driver, ring of commit a235a62 (split band bank), the budget counting the reference | 503 s |
| small after | the same with the filtered reference of commit ca23fb6 | 380 s |
| per device | the budget's kick and noise decks at N.F 23.99 (band 27, 0.818 V), each device's term alone through noise.ring_phase_noise | about 30 s a run |
| start-up | the ringref bench's deck run to 3.2 us at tt, ss and ff, with and without the filter | a few s a run |
| benches | `signoff sim signoff/ullfracn.toml ring --corner C`, the same for drift, and `ring_start ringref --corner tt,ss,ff`, on commit ca23fb6 | Section 4 |

## 2. Cause

The noise deck holds the ring as xring and its reference as xring_ref, and
the budget kept only devices whose names hold ".xring.", so the reference's
devices were dropped. That has been so since the reference became a block of
its own. The ring's current is 2.6 times the sum of the vctl current and the
reference current of about 180 uA, so the reference's flicker moves every
stage in phase.

The terms at 1 MHz of the largest devices, each alone, are listed below for
N.F 23.99 with the ring of commit a235a62.

| Device | Block | Term at 1 MHz (dBc/Hz) |
|---|---|---|
| xm1 | ringref | -83.3 |
| xp1, xp2 | ringref | -87.9 each |
| xr | ringref | -94.4 |
| xout | ringref | -94.6 |
| xin1 (and its copies in stages 2 and 3) | ring | -96.1 |
| xip1 | ring | -99.6 |
| xdio | ring | -100.8 |
| xsrc | ring | -104.8 |

The budget now counts the reference with the ring's bias network, and fails
when its noise run gives no device of the ring or of the reference (commit
b46bc09). On the same raw files the budget read -93.66 dBc/Hz and 4.94 MHz at
N.F 23.99 without the reference.

## 3. Attempt 1, kept: the reference filtered at xout

xout takes its gate from node a through a 2.5 Mohm xhigh_po resistor, which
with xout's own 1.3 pF of gate puts a pole near 50 kHz. The resistor carries
no current, so the reference current is unchanged. Above the pole, of the
reference's devices only xout's own flicker reaches the ring. The pole would
take some 15 us to settle after pd release, against the sequencer's 128
reference cycles (2.56 us) before band search, so an lvt switch shorts the
resistor while pd is high and for about 0.6 us after it falls. A 1 Mohm
resistor discharging 0.9 pF times the window, and two inverters square its
edge. An earlier version with
13 pF of MOS capacitance at the gate and 270 kohm loaded node a while the
switch was on, so that the reference rang for about 1 us and the gate was
left 10% off.

The budget's figures at tt are listed below.

| Figure | Reference left out | Reference counted | Reference counted, filter | Limit |
|---|---|---|---|---|
| ring_l1m_dbc | -93.66 | -80.50 | -91.15 | plan -95 |
| ring_f3_corner_mhz (23.99, 18.3) | 4.94, not read | 86.5, 87.0 | 19.3, 19.8 | plan 5 |
| jitter_ps (23.99, 18.3) | | 20.70, 21.48 | 6.93, 7.38 | at most 12 |
| jitter_ring_ps (23.99, 18.3) | | 20.41, 21.12 | 5.99, 6.22 | |
| cancel_gain_db (23.99, 18.3) | | 5.01, 6.31 | 13.08, 14.59 | at least 6 |

With the reference counted and no filter, the jitter row (12 ps) and the
cancellation row (6 dB) are missed at tt. With the filter both are met at
tt. The ring's own terms now set the figure (-93.7 dBc/Hz alone, read from
the same raw files), with xout next at -95.0 dBc/Hz. The largest term of the
filtered reference after xout is xm1 at -108.5 dBc/Hz.

After pd release the reference current at 2.56 us lies 0.30%, 0.14% and
0.04% below its settled value at tt, ss and ff, from the switch's charge,
which the pole then removes.

The ring bench and the drift bench were run again at tt, ss and ff with the
filter, and ringref and ring_start at the three corners (Section 4).

## 4. Ring and drift with the filter

The ring and drift benches were run at tt, ss and ff on commit ca23fb6
(`signoff sim signoff/ullfracn.toml ring --corner C` and `drift --corner C`,
RING_WORKERS=2), and ring_start and ringref at the three corners. Their
figures are listed below beside those without the filter (commit a235a62).

| Figure | tt | ss | ff |
|---|---|---|---|
| Least overlap (%) | 82.19 (82.21) | 76.92 (76.94) | 85.03 (85.05) |
| Band and lock vctl of 0.6 GHz (V) | 9, 0.896 (9, 0.896) | 15, 0.903 (15, 0.903) | 0, 0.794 (0, 0.794) |
| Band and lock vctl of 1.2 GHz (V) | 27, 0.820 (27, 0.819) | 31, 0.898 (31, 0.898) | 18, 0.839 (18, 0.839) |
| Range (GHz) | 0.376 to 1.694 | 0.275 to 1.331 | 0.539 to 2.229 |
| Drift, lowest and highest vctl (V) | 0.711, 1.005 | 0.626, 0.956 | 0.699, 1.015 |
| Tenth edge after pd release, band 0 at 0.5 V (ns) | 17.5 (16.0) | 22.1 (20.8) | 10.7 (9.9) |
| Reference current at 1.71 V (uA) | 178.0 | 149.9 | 208.4 |
| Ring bench CPU time (s) | 526 | 528 | 552 |
| Drift bench CPU time (s) | 414 | 328 | 411 |

Every row of the ring and drift benches holds, and the reference's DC is
unchanged. The CPU times are higher than in the band-plan runs because the
host ran at a load of 8 to 9. Six tuning points at ss with and without the
filter, run side by side, took 59 and 57 CPU s.

## 5. Leads and what was not run

The plan's -95 dBc/Hz needs the ring's own terms lower as well. In a scratch
run of the kick and noise decks, lvt stage nfets (xin1 to xin3) took xin1's
term from -96.1 to -104.7 dBc/Hz and the ring's part to -96.2 dBc/Hz, but
they run the ring 6% faster at tt and move its rail, so the band plan would
have to be set again. xout with four times the area (w=16, l=4) took its term
to -96.1 dBc/Hz only and ran the ring 9% faster. Neither was kept.

The model bench was not run at ss and ff with the reference counted, so the
jitter, cancellation and ring noise figures there are not known. The loop,
pfdcp and logic benches were not run with the filter.
