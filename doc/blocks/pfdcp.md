# Detector and pump bench (pfdcp)

## 1. Design

The bench `pfdcp` (python/ullfracn/pfdcp.py) measures the two detectors and the split
pump with its bias on transistors, at one corner and one mismatch sample. It prints the
static phase offset before and after trim, the integer-mode reference spur, and the
figures that the model takes from the blocks. The same code, `block_figures`, gives the
model bench its figures at the model's own corner and sample, so every block figure is
measured once.

The reference and both divider inputs are PWL sources with 80 ps edges, each driven
through 50 ohm into a kit inv_2 and inv_4, as in the loop bench. Divider B follows
divider A by one oscillator period (833 ps at 1.2 GHz), so detector B switches its
buses at the time it does in the loop. Both detectors are held by clr through the
operating point and released 2 ns before the first reference edge. Unless stated
otherwise, the pump code is 16, the trim code is 16 (no leak), every cell is on path A
(sel low) and the pump output is held at 0.85 V.

The runs of one nominal pass are listed below.

| Run | Circuit | Gives |
|---|---|---|
| static | pump and bias, output held, operating points | each cell's UP and DN current on each path, Icp of path A, trim leak of each bit |
| curve | detectors, pump and bias, output held | net charge per reference cycle from -80 ps to one oscillator period, reset overlap, offset |
| trimmed | as curve, at the computed trim code | offset after trim |
| skew | divider at M = 24, ullfracn_edge, buffer, detectors, pump and bias | A/B skew |
| ring | ring bench decks of python/ullfracn/ringtune.py | Kvco near 1.2 GHz |
| spur | ullfracn_core with its filter, vctl loaded by 90 fF for the ring's control gate | vctl ripple in integer mode |

A mismatch sample (signoff sets SIGNOFF_SEED) runs the trim operating points, the
offset at -80 ps and +120 ps, and the trimmed check, and prints the offset and trim
figures only. signoff accepts such a run for the rows offset and offset_trimmed, whose
samples need no other figure.

## 2. Measurements

The phase error is the delay of divider A's source edge after the reference's, so a
late divider is positive. The two source paths are the same, so the detectors see the
same difference. The net charge of a cycle is the current into the held output,
integrated over one reference period from 2 ns before the reference edge. Every run
repeats its first phase once and drops that cycle, which starts from the operating
point.

| Figure | Method |
|---|---|
| offset | zero of the net charge, by linear interpolation between the two neighbouring phases whose charges differ in sign. If no pair brackets it, up to two more runs are made at 20 ps either side of the zero of a line fitted through the points. |
| trim code | the code whose leak against code 16 best cancels the offset at the charge slope, from the leak of each bit (the leak with that bit alone cleared, less the leak with every bit set) |
| trimmed offset | net charge at zero phase at the trim code, over the untrimmed slope, because the trim shifts the charge curve without tilting it |
| trim step | mean leak of one step, (leak at code 0 - leak at code 31)/31, times the reference period over the charge slope |
| overlap | time both UP and DN are above VDD/2 at the pump pins, least over every cycle of the curve run and both detectors |
| skew | B's delay from its oscillator edge to the middle of its two bus gate drives (dn_b rising and the pump's dnb_b falling), less A's, read on the first divider edge pair after release |
| charge slope and linearity | least-squares line over 0 to 833 ps and the largest deviation from it, as a share of the charge span |
| reference spur | ripple amplitude V_k of vctl at each harmonic f_k of 50 MHz (k = 1 to 10) over three whole cycles after two, less the ramp left by any net charge, as 20 log10(Kvco V_k / (2 f_k)), worst of all k |

The offset is positive when DN gives more charge at zero phase, so the divider must lag
to balance it. Kvco is the slope of the ring bench's tuning in the band that
ringtune.lock_point chooses for 1.2 GHz at the corner, taken at the vctl that meets it.
The spur run places divider A at the untrimmed offset in every cycle, with the trim at
16 and sel static.

Every transient uses Gear integration with a 10 ps largest step, and the spur run
20 ps. The charge of a cycle is a small difference of two pulse charges, and coarser
trapezoidal steps moved the offset by several ps (see the note on the charge time step).

## 3. Figures

The bench prints the figures below.

| Figure | Unit | Meaning |
|---|---|---|
| offset_ps, offset_signed_ps | ps | static phase offset before trim, magnitude and sign |
| offset_slope_ua | uA | charge slope between the two phases around the offset |
| trim_step_ps | ps | mean trim step |
| trim_code | | trim code computed from the untrimmed offset |
| offset_trim_expected_ps | ps | offset left at that code, predicted from the bit leaks |
| offset_trim_ps, offset_trim_signed_ps | ps | offset after trim, from the trimmed run |
| skew_ps | ps | A/B skew, positive when B is late |
| overlap_ps | ps | least reset overlap |
| icp_a_ua | uA | UP current of path A with all 16 cells on it |
| cell_up_a_min_ua .. cell_dn_b_max_ua | uA | least and greatest current of a single cell, UP and DN, on each path |
| charge_slope_ua, charge_nl_pct | uA, % | slope of the charge curve and its deviation from a line |
| ring_band, ring_vctl_v, kvco_mhz_per_v | | band, vctl and gain of the ring near 1.2 GHz |
| ref_spur_dbc, ref_spur_harmonic | dBc | worst reference spur and its harmonic |
| cpu_s | s | CPU seconds of every ngspice run of the bench |

The charge curve is written to charge_curve.csv in the run folder (phase in ps, charge
in fC).

`block_figures(folder, header, netlist, vdd, pump_code, vctl, period_s)` returns the
arrays cell_up_a, cell_dn_a, cell_up_b and cell_dn_b (16 currents in A), overlap_s,
skew_s, phase_s and charge_c (the curve from 0 to period_s), offset_s, offset_slope_a,
icp_a and trim_a (mean step and bit leaks in A).
