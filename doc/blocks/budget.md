# Model bench: loop gain and noise budget

## 1. Design

The small-signal part of the model bench (python/ullfracn/budget.py) reads
the loop's bandwidth, peaking and integrated jitter from block simulations
made at the bench's own corner. Every figure is recomputed in the run folder
of that corner, and nothing is kept between runs. The ring is used through
the ring bench's decks (python/ullfracn/ringtune.py) and the pump through the
detector and pump block figures, so both follow a redesign of those blocks
without change here.

Random jitter and phase noise are estimates. ngspice devices are silent in
transient, so the ring's noise is built from its impulse sensitivity and from
device noise at frozen points of its cycle, and the bench says so in its
output.

## 2. Calibration rule

The model applies the logic's calibration rule to the ring as simulated at the
corner (python/ullfracn/calibration.py). The count a window gives is the whole
part of the number of divider periods at the word's mean ratio. The search
holds vctl at 0.85 V, counts over 256 reference cycles and steps up from band 0
until a count exceeds 256. Of that band and the one below, the count nearer
256 wins, and the upper band wins a tie. Gain calibration counts over 1024
reference cycles at 0.5, 0.85 and 1.2 V (c0, c1, c2) and fits

    b = (c2 - c0)/2,  a = (c2 + c0)/2 - c1,  x = (1024 - c1)/b,  s = (b + 2 a x)/0.35

in counts per volt. The pump code is round((T + 16) 307.2 / s) - 16, rounded
half up and clamped to 0 and 31, with T the pump table entry of the band
(reset value 16). The table is indexed by the top four bits of the band code.

The rule's outcomes are listed in the table below.

| Case | Result |
|---|---|
| no band count exceeds 256 | the top band |
| band 0 already exceeds 256 | band 0 |
| 1024 outside [c0, c2], or c2 not above c0 | cal_fail, no code |
| rounded code below 0 or above 31 | code 0 or 31, saturation flag set |

## 3. Loop gain

For each word the bench takes the band and pump code of the rule, the lock
vctl and the local Kvco from a quadratic fit of the band's tuning around the
target, and the pump current at that code and vctl with every cell on path A.
The filter's transimpedance Z(f), from pump current to vctl, comes from an AC
run of cells/filter.spice with the ring's control input on vctl, biased at the
lock vctl in the chosen band. The open loop is

    L(f) = Icp Z(f) Kvco / (N j2 pi f) exp(-j pi f / f_ref)

where the exponential is the detector's half-cycle sampling delay at 50 MHz.
The closed loop L/(1 + L) is the reference-to-output phase transfer over N.
Its -3 dB frequency is bw_mhz and its largest gain is peaking_db.

The figures printed for each word are listed below. The row figures
bw_mhz and peaking_db are the worst over 12.0, 18.3 and 24.0. For bandwidth
that is the value farthest from 2 MHz, for peaking the largest. Word 23.99 is
printed as well, because the noise budget uses its loop.

| Figure | Meaning |
|---|---|
| band_W, pump_code_W | band and pump code of the rule at word W |
| vctl_v_W, kvco_mhz_per_v_W | lock vctl and local gain of the ring |
| icp_ua_W | pump current at the code and the lock vctl |
| bw_mhz_W, peaking_db_W | -3 dB bandwidth and peaking at word W |
| pump_saturated_W | printed as 1 only when the code was clamped |

## 4. Noise budget

The budget is taken at two fractional words, N.F 23.99 (1.1995 GHz) and 18.3
(0.915 GHz), with cancellation, dither and DWA on. Each source is shaped by
its own transfer to the output, which is listed in the table below.

| Source | How it is obtained | Transfer to the output |
|---|---|---|
| ring | impulse sensitivity from charge kicks, device noise from .noise at 12 frozen points of the cycle | 1/(1 + L) |
| pump | .noise of the pump and bias with path A's UP and DN both on, times the share of the cycle a cell drives the filter | (2 pi N / Icp) L/(1 + L) |
| filter | .noise on vctl of the filter loaded by the ring, pump output open | (Kvco / f) / (1 + L) |
| quantization residue | error sequence of the bit-exact datapath reference over 2^17 reference cycles, cancellation on and off | 2 pi L/(1 + L) |

The ring's impulse sensitivity is read from one transient of the ring at the
lock vctl in its band. After 40 free cycles, 24 kicks of 1 fC (20 ps wide) are
injected into the first stage output, 5.38 cycles apart, so that their phases
spread over the cycle. The edges between two kicks are fitted by a line, and
a kick's timing shift is the step between the lines on its two sides. The
bias points are 12 evenly spaced instants of a free cycle. The kick run and
the noise run hold the ring without its next stages, which hang behind its
output chain: with them the kick run cost about 440 CPU seconds a
word at tt and the operating points of the noise run fell back on source
stepping. At each bias point the three
stage outputs are held at their transient voltages, and .noise (Sparse
solver) gives each device's noise current into the first and second stage
outputs. A device that reaches the second stage as strongly as the first is
shared by the stages (the bias network), and its noise adds in phase in all
three. Stage devices are counted three times as uncorrelated copies. The
phase spectrum near zero offset uses the cycle mean of sensitivity times the
signed noise amplitude (the sign of the stage current), and the terms near
the harmonics use the mean of sensitivity squared times the noise at the
carrier. The 1/f^3 corner is where the first part meets the second.

The ring's reference (ringref) is part of the noise run, and its devices
reach all three stages through the ring's current, so they are counted with
the bias network. The run fails when it gives no device of the ring or of
its reference.

The poly resistors are noisy in .noise with the model set that signoff
includes, but silent with the kit's .lib models. The bench fails when the
filter's noise on vctl below 100 kHz is under 2 nV/rtHz (R1 and R3 give
about 15 nV/rtHz), so a silent model set cannot pass unseen.

A pump cell drives the filter for the reset overlap plus r/16 of an
oscillator period on path A or 1 - r/16 on path B. Averaged over the
datapath's residues r this is about a third of a period, and the pump's noise
is scaled by that share of the reference cycle. The pump noise is taken with
UP and DN both on, which overstates the part of the cycle where only one is on.

Each term is integrated from 10 kHz to 25 MHz, with the spectrum taken as a
power law between points. Reference noise and DAC cell mismatch are not in the
budget.

The row figures are the worst over the two words, and every figure of the
budget is also printed for each word with the word appended (jitter_ps_23p99).
They are listed below.

| Figure | Meaning |
|---|---|
| jitter_ps | integrated jitter with cancellation on, all sources, estimate, the larger of the two words |
| cancel_gain_db | 20 log of jitter_off_ps over jitter_ps, the smaller of the two words |
| ring_l1m_dbc | free-running ring L(1 MHz) at 1.1995 GHz (word 23.99), estimate |
| ring_f3_corner_mhz | 1/f^3 corner of the free-running ring, the higher of the two words |
| jitter_off_ps_W | integrated jitter in classical mode |
| jitter_ring_ps, jitter_pump_ps, jitter_filter_ps, jitter_residue_on_ps, jitter_residue_off_ps | each source alone at the output |
| ring_isf_rms_fs_per_fc, ring_isf_mean_fs_per_fc | rms and mean timing advance per kick charge |
| ring_shared_devices, ring_local_devices | devices counted as shared and as stage devices |
| pump_duty_pct | share of the reference cycle a pump cell drives the filter |
| cpu_s | CPU seconds of the bench and every process it started |

The spectra of word 23.99 are left in phase_noise.npz in the run folder, and
`make noise-plot` draws them at tt (doc/plots/phase_noise_tt.png).

## 5. Results

The figures below come from the model bench (`signoff sim signoff/ullfracn.toml
model --corner C --samples 0`) on the schematic of the current-fed ring, with
the pfdcp bench's block figures at code 16 scaled to each calibrated code.
Phase noise and jitter are estimates.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_mhz | 2.33 (18.3) | 2.16 (12.0) | 2.43 (12.0) | 1.2 to 2.8 |
| peaking_db | 1.04 (24.0) | 0.86 (24.0) | 1.23 (24.0) | at most 2 |
| jitter_ps | 7.41 (18.3) | 7.54 (18.3) | 6.87 (18.3) | at most 12 |
| cancel_gain_db | 12.58 (23.99) | 10.83 (23.99) | 14.61 (23.99) | at least 6 |
| ring_l1m_dbc | -93.8 | -93.0 | -94.0 | plan -95 |
| ring_f3_corner_mhz | 5.43 | 5.78 | 5.68 | plan 5 |
| pump codes 12.0, 18.3, 24.0 | 8, 9, 7 | 11, 12, 12 | 6, 6, 6 | |

The sources at tt are listed below in ps.

| Source | 23.99 | 18.3 |
|---|---|---|
| ring | 4.46 | 4.77 |
| pump | 4.78 | 4.96 |
| filter | 1.23 | 1.17 |
| quantization, cancellation on | 1.78 | 2.49 |
| quantization, cancellation off | 28.54 | 39.71 |
| total, cancellation on | 6.89 | 7.41 |
| total, cancellation off | 29.30 | 40.32 |

The pump's share is near 5 ps at every corner, against the plan's 1.0 ps for
pump, filter and reference together. It comes from its replica DN source,
whose flicker reaches all 16 cells.

The figures above were made before the budget counted the ring's reference,
and before the ring's split band bank and the filtered reference. With both
and the reference counted, the bench's small-signal part at tt, run through
the bench's own code on the schematic of every block (the pump's included)
with the pump's runs one at a time, gave the figures below. ss and ff were
not run.

| Figure | tt | Limit |
|---|---|---|
| bw_mhz | 2.35 (24.0) | 1.2 to 2.8 |
| peaking_db | 1.02 (12.0) | at most 2 |
| jitter_ps | 7.38 (18.3) | at most 12 |
| cancel_gain_db | 13.08 (23.99) | at least 6 |
| ring_l1m_dbc | -91.15 | plan -95 |
| ring_f3_corner_mhz | 19.8 | plan 5 |
| pump codes 12.0, 18.3, 24.0 | 8, 8, 9 | |

Without the filter the same run gave -80.50 dBc/Hz, a corner of 87.0 MHz,
21.48 ps and 5.01 dB, so the reference's flicker missed the jitter and
cancellation rows. The note "Ring noise budget: the reference was left out"
gives the runs and the terms of each device.

## 6. Special cases

A run with SIGNOFF_SEED set serves the fractional spur row alone. The
small-signal figures are left to the nominal run of the corner, and signoff
judges the sampled row from the samples and the other rows from the nominal
run.

A word that sets cal_fail, or whose target lies outside its band's tuning,
is printed as cal_fail_W = 1 with its band, and the run goes on with the
other words. The worst bandwidth and peaking are printed only when every one
of 12.0, 18.3 and 24.0 has a loop, and the noise budget runs only when both
of its words have one. A figure that is not printed fails its row.

The pump current and reset overlap come from `pfdcp.block_figures` at code 16,
scaled to the calibrated code by (code + 16)/32, the same figures that the
transient model takes.
