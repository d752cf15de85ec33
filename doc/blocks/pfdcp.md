# Detector and pump bench (pfdcp)

## 1. Design

The bench `pfdcp` (python/ullfracn/pfdcp.py) measures the two detectors and the split
pump with its bias on transistors, at one corner and one mismatch sample. It prints the
static phase offset before and after trim, the integer-mode reference spur, and the
figures that the model takes from the blocks. The same code, `block_figures`, gives the
model bench its figures at the model's own corner and sample, so every block figure is
measured once.

The reference is a PWL source with 80 ps edges, driven through 50 ohm into a kit
inv_2 and inv_4, as in the loop bench. In the offset's charge session the retime
pair (ullfracn_edge) drives both divider inputs, as in the chip: its clock is a
1.2 GHz PWL source through 50 ohm, a kit inv_2 and inv_4, loaded by 32 fF for the
divider, the buffer and the wire on the oscillator node, and its D input is the
divider's first-cell pulse, one oscillator period high from 0.6 period before the
edge that retimes it, through a kit inv_1. The clock runs three periods either side of
each divider edge, since the retime pair reads only the edges about its first-cell
pulse. In the other runs both divider inputs are
PWL sources driven as the reference is. Either way divider B follows divider A by one
oscillator period (833 ps at 1.2 GHz), so detector B switches its buses at the time
it does in the loop. Both detectors are held by clr through the operating point and
released 2 ns before the first reference edge. Unless stated otherwise, the trim code
is 16 (no leak), every cell is on path A (sel low) and the pump output is held at
0.85 V. The offset runs at the pump code that band search and gain calibration give
for N.F 24.0 at the corner and sample, with the ring counted at the preset levels that
the sample's bias block drives (calibrated_code); the other runs at code 16.

The runs of one nominal pass are listed below. They run two at a time, each ngspice
process on one thread.

| Run | Circuit | Gives |
|---|---|---|
| static | pump and bias, output held, one DC sweep over 66 operating points | each cell's UP and DN current on each path, Icp of path A |
| presets | ullfracn_core with its filter, detectors cleared, pump idle, presets 10, 11 and 01 held 600 ns each from 0.85 V | the three preset levels |
| cal | ring bench decks of python/ullfracn/ringtune.py: the band search (the coarse bands and those near the crossing at preset 10's level), then the chosen band at the levels of presets 01 and 11 | band and calibrated pump code for N.F 24.0 |
| front | ullfracn_edge, detectors, pump and bias, output held, one ngspice session | trim leak of each bit (DC sweep), offset and charge slope, trimmed offset |
| charge | detectors, pump and bias, output held, PWL divider inputs, one ngspice session | charge curve and reset overlap, for the model |
| skew | divider at M = 24, ullfracn_edge, buffer, detectors, pump and bias | A/B skew |
| ring | ring bench decks of python/ullfracn/ringtune.py, in the band of the cal run's search | Kvco near 1.2 GHz |
| spur | ullfracn_core with its filter, vctl loaded by 90 fF for the ring's control gate | vctl ripple in integer mode |

The charge session loads the circuit once and sets the clock edges, the trim code
and the pacer of each transient with `alter`, since the next phase of the offset
reading depends on the last. A mismatch sample (signoff sets SIGNOFF_SEED) runs the
presets, the calibration's ring decks and the front session, and prints the preset,
offset and trim figures only.
signoff accepts such a run for the rows offset and offset_trimmed, whose samples
need no other figure.

The band search (ringtune.searched_band) runs once, in the cal run: the coarse bands
and then the bands near the crossing. The calibration takes its band and counts, and
ringtune.lock_point takes the same band for the ring's vctl and Kvco near 1.2 GHz. Its
tuning runs only the vctl points that could be among the three nearest the target.
The search point at preset 10's level counts among them only where it lies on the
tuning grid. Off the grid it only guides the tuning, because next to a grid point it
can leave all three fitted points on one side of the target.

A preset level is the mean of vctl over the last 50 ns of its hold, and it must lie
within 0.5 mV of the mean over the 50 ns before. The levels are read in a transient
because a DC sweep of the same circuit settled up to 18 mV away at the solver's
tolerances.

## 2. Measurements

The phase error is the delay of divider A's edge after the reference's at the
detector inputs, each at its VDD/2 crossing, so a late divider is positive. The
offset reading steps the phase of the retime pair's clock and first pulse, and div_a
follows it by the pair's delay. The net charge of a cycle is the current into the
held output, integrated over one reference period from 2 ns before the reference
edge. Each charge run starts from the operating point. An offset run holds its phase
for three cycles and reads the last.

| Figure | Method |
|---|---|
| offset | zero net charge on the line through two runs 80 ps apart placed about the zero, placed again until the zero moves by under 0.5 ps, or from the third placement by under 2 ps, where it is the mean of the last two (the charge scatters by about 0.05 fC at low codes). The first placement comes from one cycle at zero phase at a slope of 2770 trim steps at pump code 16, in proportion to 16 + code elsewhere (the pump and the trim both mirror ibias). Six placements at most. |
| charge slope at the offset | slope of the last placement's line |
| trim code | the code whose leak against code 16 best cancels the offset at the charge slope, from the leak of each bit (the leak with that bit alone cleared, less the leak with every bit set) |
| trimmed offset | the phase read less the net charge over the untrimmed slope, in one run of three cycles at the trim code placed near zero phase, because the trim shifts the charge curve without tilting it |
| trim step | mean leak of one step, (leak at code 0 - leak at code 31)/31, times the reference period over the charge slope |
| overlap | time both UP and DN are above VDD/2 at the pump pins, least over every cycle of the curve run and both detectors |
| skew | B's delay from its oscillator edge to the middle of its two bus gate drives (dn_b rising and the pump's dnb_b falling), less A's, read on the first divider edge pair after 19 ns |
| charge slope and linearity | least-squares line over 0 to 833 ps and the largest deviation from it, as a share of the charge span |
| reference spur | ripple amplitude V_k of vctl at each harmonic f_k of 50 MHz (k = 1 to 10) over three whole cycles after two, less the ramp left by any net charge, as 20 log10(Kvco V_k / (2 f_k)), worst of all k |

The offset is positive when DN gives more charge at zero phase, so the divider must lag
to balance it. The charge curve bends near zero phase (94.6 uA from -80 to 0 ps and
99.3 uA from 0 to 40 ps at tt with the first out gates), so a line through points
far from the zero reads it low. Kvco is the slope of the ring bench's tuning in the
band that the band search rule chooses for 1.2 GHz at the corner, taken at the vctl
that meets it. The spur run places divider A at the untrimmed offset in every cycle,
with the trim at 16 and sel static.

Every transient uses the trapezoidal rule with a 200 ps largest step. ngspice keeps
one largest step for a whole run, so a pacer paces the edges: a sine on a node of its
own, switched on in a window from 0.2 ns before the earlier of the reference and
divider A edges to 1.2 ns after divider B's edge, whose truncation error holds the
step near 5 ps there (25 GHz). The curve and the spur runs pace at 12 GHz (steps
near 11 ps) and the skew run paces from 19 ns, before the divider's first edge, with
a 50 ps largest step before it. Each run checks the largest step in its windows
(10 ps at 25 GHz, in proportion at 12 GHz) and fails above it. The charge of a cycle
is a small difference of two pulse charges, and the note on the offset read low
gives the steps that it needs.

## 3. Figures

The bench prints the figures below.

| Figure | Unit | Meaning |
|---|---|---|
| offset_ps, offset_signed_ps | ps | static phase offset before trim, magnitude and sign |
| cal_preset1_v, cal_preset2_v, cal_preset3_v | V | levels of presets 01, 10 and 11 |
| offset_slope_ua | uA | charge slope over the last 80 ps placement |
| offset_band, offset_pump_code | | band and pump code of the calibration for N.F 24.0, at which the offset runs |
| trim_step_ps | ps | mean trim step |
| trim_code | | trim code computed from the untrimmed offset |
| offset_trim_expected_ps | ps | offset left at that code, predicted from the bit leaks |
| offset_trim_ps, offset_trim_signed_ps | ps | offset after trim, from the trimmed run |
| ring_band, ring_vctl_v, kvco_mhz_per_v | | band, vctl and gain of the ring near 1.2 GHz |
| ref_spur_dbc, ref_spur_harmonic | dBc | worst reference spur and its harmonic |
| cpu_s | s | CPU seconds of every ngspice run of the bench, both threads |

The bench runs no deck that none of its figures reads. The pump's static sweep,
skew deck and charge curves belong to the model's figures, and the model and loop
benches run them in their own run folders. The model bench prints skew_ps,
skew_up_ps, overlap_ps and icp_a_ua from them.

`block_figures(folder, header, netlist, vdd, pump_code, vctl, period_s, curves,
offset)` runs the static and skew runs and a charge session, two at a time, and
returns the arrays cell_up_a, cell_dn_a, cell_up_b and cell_dn_b (16 currents in A),
skew_s, skew_up_s and icp_a, with phase_s, charge_c (the curve from 0 to period_s)
and overlap_s unless curves is false, and offset_s, offset_slope_a and trim_a (mean
step and bit leaks in A) where offset is true. The static sweep starts from the idle
state's operating point, given as its nodeset. Without it the sweep falls back to gmin
stepping at every point under the sign-off's init file, and at tt it took 29.7 s
against 10.4 s with the same currents within 1 pA (ngspice on the model bench's static
deck at tt, 2026-12-22).

## 4. Results

The figures below are from the CI run of 2026-12-24 on commit 27d902c (`signoff run`
of signoff/ullfracn.toml, extracted pump, schematic of every other block), which runs
the nominal devices and eight mismatch samples at tt, ss and ff, and eight samples at
ss devices, 1.71 V and -40 C for the row offset_slow_cold. The nominal figures at each
corner are listed first.

| Figure | tt | ss | ff |
|---|---|---|---|
| preset levels 1, 2 and 3 (V) | 0.4996, 0.8492, 1.2014 | 0.4778, 0.8079, 1.1420 | 0.5230, 0.8906, 1.2605 |
| offset before trim, signed (ps) | -9.91 | -1.39 | +37.72 |
| calibrated band and pump code | 27, 8 | 31, 12 | 17, 4 |
| charge slope at the offset (uA) | 71.6 | 65.5 | 75.7 |
| trim code, offset after trim (ps) | 17, +0.75 | 16, -1.68 | 13, +3.25 |
| reference spur at code 16 (dBc) | -76.46 | -72.00 | -64.78 |
| CPU (s) | 373 | 335 | 442 |

The mismatch samples are summarised below. The specification's limits are 80 ps
before trim and 20 ps after trim (the latter a stretch row).

| Figure | tt | ss | ff | ss, -40 C |
|---|---|---|---|---|
| offset before trim, signed range (ps) | -32.27 to +38.90 | -13.58 to +38.35 | -10.57 to +86.24 | -57.55 to +32.30 |
| pump codes of the samples | 6 to 10 | 9 to 15 | 4 to 9 | 2 to 11 |
| offset after trim, worst magnitude (ps) | 4.67 | 4.78 | 6.89 | 6.25 |
| CPU of a sample (s) | 236 to 422 | 268 to 415 | 380 to 525 | 359 to 520 |

The offset row fails at ff, in sample 6 (+86.24 ps at band 17 and pump code 4), and
holds at the other corners and samples. The pump's DN charge leads its UP charge at
ff and lags it at ss devices, 1.71 V and -40 C (nominal -42.57 ps at code 6 in a
signoff sim of 2026-12-24 on the tree of commit 9cd4474 before its 2 ps stop rule, as
the sampled row runs no nominal case). The note on the offset at ff from the pump's
own charge term gives the cause and the variants tried.

## 5. Limits of the bench

- vctl is loaded in the spur run by 90 fF for the ring's control gate, as in the loop
  bench's settling run, and not by the ring itself.
- The skew is read on one divider edge pair with the reference held low, at nominal
  devices only. The spine's clkbuf_16 behind the output buffer is left out of the skew
  run, and its 300 fF wire is kept.
- Every figure but the offset and trim is taken at pump code 16, and every figure with
  the output at 0.85 V.
- The calibration counts the ring at the preset levels held on the filter with the
  detectors cleared and the pump idle at code 16, and the ring decks carry mismatch
  draws of their own, not the sample's ring.
- A row with samples at a temperature of its own, as offset_slow_cold, runs no nominal
  devices there, so the nominal figures at that point come from signoff sim alone.
- Mismatch samples print the offset and trim figures only. The cell currents, skew and
  charge curve of a sample come from `block_figures` when the model bench calls it.
- At ff (-40 C) no point of the static DC sweep converges from the one before, so
  each falls back to gmin stepping and the sweep costs about 2.5 times its tt time.
