# Extracted pump: lone pulses carry up to 37% more charge per ps

With the extracted pump (layout of commit "Pump: pulse inverters twice as wide", nominal
devices, tt, pump code 16, held output at 0.85 V), the charge curves that the model's
pump follows bend at short lone pulses. The table gives the charge per ps of lone-pulse
width against the static current of the 16 cells, from pfdcp.curve_figures run alone on
the netlist of each case (/tmp/lead/exp, 2026-12-21).

| Case | UP at 0 ps | UP at 0.21 ns | UP at 0.42 ns | DN at 0 ps | DN at 0.21 ns | DN at 0.42 ns |
|---|---|---|---|---|---|---|
| schematic, doubled pulse inverters, no wire estimate | 1.078 | 1.018 | 1.002 | 0.988 | 0.961 | 0.979 |
| extracted | 1.372 | 1.220 | 1.102 | 1.346 | 1.103 | 1.032 |
| extracted, every wiring capacitor removed | 1.069 | 1.013 | 1.001 | 0.989 | 0.962 | 0.979 |
| extracted, only the capacitors on the pulse nets | 1.190 | 1.084 | 1.008 | 1.065 | 0.983 | 0.997 |
| extracted, only the capacitors on the cell nodes | 1.161 | 1.086 | 1.037 | 1.039 | 0.965 | 0.995 |
| extracted, only the capacitors on the buses | 1.085 | 1.060 | 1.013 | 0.962 | 0.930 | 0.978 |
| extracted, out and dump gates of equal NMOS width | 1.287 | 1.162 | 1.074 | 1.319 | 1.090 | 1.037 |
| extracted, detector output inverters inv_4 | 1.184 | 1.111 | 1.044 | 1.055 | 1.017 | 1.009 |
| as above, no coupling within a pulse pair | 1.139 | 1.111 | 1.040 | 0.996 | 1.023 | 0.953 |
| as above, no capacitance on the cell nodes | 1.108 | 1.052 | 1.009 | 0.973 | 0.977 | 0.985 |

The waveforms of the extracted case show the cause. The detector's inv_2 now drives
about 14 fF of pulse wiring beside the gates, and up_a couples 5.3 fF to its own
complement upb_a, which falls as it rises. up_a takes about 450 ps to rise, against
about 150 ps on the schematic, so the bus gates stay half on for most of a short pulse.
The idle UP bus sits 182 mV above dump and the DN bus 93 mV below it, and during a
short pulse the UP bus climbs a further 100 mV, charging the bus and the 16 cell nodes.
A longer pulse lets that charge run on into out, so the first few hundred ps of lone
pulse width deliver more than the cells' current. The UP and DN buses do this by
different amounts, so a lone UP pulse on path B and a lone DN pulse on path A no longer
match.

With these curves the model bench at tt (signoff sim of 2026-12-21, extracted pump,
/tmp/lead/model_tt) gave a fractional spur of -21.39 dBc at N.F 23.99 and -23.38 dBc
at 12.01, against -30.52 and -34.26 dBc on the schematic with wire estimates. Its phase
step at 23.99 then did not settle within 10% of the first error, because the spur's
ripple alone is larger, and the bench stopped. The loop bench at tt (/tmp/lead/loop_tt)
gave a model error of 60% and stopped at its device budget: Magic extracts every finger
as a device, 469 in the pump against the schematic's 200 instance lines, so the whole
deck holds 1079 devices against the 850 of the design review's CPU budget (DR-8).

The extracted pump therefore stays out of the PLL's configuration for now, which
simulates the schematic pump (listed on signoff/pending). The cases above point to the
mend: a stronger detector output stage, a shield between each pulse net and its
complement, and shorter cell-node verticals, with the finger count of the non-matching
devices (follower tail, transmission gates, DAC and trim switches) cut so that the
deck stays under its budget.

## Trials toward the mend

Two trials were drawn on branches that are not merged, each on the extracted layout at tt with nominal devices (signoff sim of 2026-12-21).

Branch part/fingers redraws the devices whose size alone matters as single wide fingers and the DAC and trim units as eight-unit fingers. The extracted pump then has 229 device lines, and `signoff run signoff/pump.toml` still ends SIGNOFF PASS (mismatch 0.161, 0.136 and 0.160%). The area rose to 24697 um², the buses to 42.5 and 36.7 fF, the trim step to 5.97 ps against 7.25 ps on the schematic (cp bench), and the static offset to 41.7 ps (pfdcp bench). About 17 ps of that comes from the single-finger bus gates (note cp-layout-finger-count.md on that branch).

Branch part/pulse gives the detectors an inv_2 into inv_4 output stage, shields on both sides of every pulse spine, a free track between each pulse track and its complement, and narrower cell-node verticals. The UP and DN factors read 1.192, 1.172, 1.132 and 1.090 and 1.037, 1.018, 1.017 and 0.979 at 0, 0.10, 0.21 and 0.31 ns. The model bench then gave -25.35 dBc at N.F 23.99 and a phase step that settled at 2.48 us of its 2.5 us run. The pfdcp bench gave 46.4 ps of offset and -61.9 dBc of reference spur (note cp-pulse-edges.md on that branch). The kit inv_4 adds 16 transistors to the loop deck, so with the first branch's 229 the deck would hold about 855 devices. A detector output stage of two own devices would keep it under 850.

Neither trial brings the UP curve within 0.05 of the schematic, and the UP bus gates' own inverter in the pump is the next suspect, so neither is merged.

## Mend

The UP bus's own switching was the cause that the faster edges left (note "Extracted
pump: a stronger pulse drive alone left lone UP pulses 10% high"). Each bus now gets a second inverter on its complement, whose output turns
the dump PMOS off after the out PMOS is on, so the bus never floats at the start of a
pulse. The detector's output stage is a pair of standard-vt devices (8 and 4 um), the
pump's pulse inverters are 8 and 3 um and the second inverters 4 and 2 um, and every
pulse reaches the bus gates with edges of 51 to 88 ps through the extracted wiring
(note "Extracted pump: pulse edges over 100 ps at the bus gates"). The follower tail and the DAC and trim switches are drawn
with few fingers, which brought the extracted pump from 469 to 417 device lines.

The factors below come from pfdcp.curve_figures and pfdcp.static_run run alone from a
scratch script on the netlist of each case, with the tt header of a `signoff sim
signoff/ullfracn.toml pfdcp --corner tt` run (nominal devices, pump code 16, out held
at 0.85 V, 2026-12-21). The extracted cases are Magic's netlist of the drawing, written
by `signoff extract signoff/pump.toml cp`.

| Case | UP at 0 ns | UP at 0.21 ns | UP at 0.42 ns | DN at 0 ns | DN at 0.21 ns | DN at 0.42 ns |
|---|---|---|---|---|---|---|
| schematic before the mend | 1.078 | 1.018 | 1.002 | 0.988 | 0.961 | 0.979 |
| extracted before the mend | 1.372 | 1.220 | 1.102 | 1.346 | 1.103 | 1.032 |
| schematic after the mend | 1.008 | 0.994 | 0.990 | 0.999 | 0.965 | 0.981 |
| extracted after the mend | 1.033 | 1.017 | 0.997 | 0.990 | 0.967 | 0.978 |

The extracted pump now follows its schematic within 0.03 at every width, and lone UP
and DN pulses within 0.05 of each other. The A/B skew, offset and reference spur of the
pfdcp bench at tt (`signoff sim signoff/ullfracn.toml pfdcp --corner tt --samples 0`,
2026-12-21) are listed below.

| Figure at tt | Extracted before | Extracted after | Schematic after |
|---|---|---|---|
| Static offset | 18.91 ps | 0.95 ps | 2.01 ps |
| A/B skew, DN and UP | 1.92, 0.35 ps | 0.87, 0.20 ps | 0.69, -0.00 ps |
| Charge curve nonlinearity, UP and DN first | 2.95, 3.20% | 0.52, 0.28% | 0.17, 0.22% |
| Reference spur | -69.51 dBc | -85.58 dBc | -69.17 dBc |
| Least reset overlap | 398 ps | 431 ps | 410 ps |

With these curves the model bench at tt (`signoff sim signoff/ullfracn.toml model
--corner tt --samples 0`, extracted pump, 2026-12-21) completed. Its phase step of
100 ps at N.F 23.99 settled within 10% in 0.54 us, with a peak of -10.5 ps at 0.50 us.
The fractional spur read -35.69 dBc at 23.99 and -41.27 dBc at 12.01 (nominal devices,
no mismatch sample run). The loop bandwidth was 2.33 MHz, the peaking 1.04 dB, the
jitter 7.71 ps, the relock 3.68 us and the cancellation 12.26 dB.

The lone-pulse deck of the model (model.pump_into_filter, the pump driving the loop
filter from 0.85 V, same header and date) reads a different picture, because the
extracted pump's replica loop rings there (note "Extracted pump: the replica loop rings at half the reference rate"). Its factors are
listed below for widths of 0, 0.2 and 0.4 ns.

| Case | UP at 0 ns | UP at 0.2 ns | UP at 0.4 ns | DN at 0 ns | DN at 0.2 ns | DN at 0.4 ns |
|---|---|---|---|---|---|---|
| schematic before the mend | 1.012 | 0.992 | 0.960 | 1.005 | 1.020 | 1.040 |
| extracted before the mend | 1.379 | 1.149 | 1.052 | 1.319 | 1.045 | 0.951 |
| schematic after the mend | 0.970 | 0.963 | 0.943 | 1.009 | 1.028 | 1.053 |
| extracted after the mend | 1.120 | 0.902 | 0.903 | 1.075 | 0.859 | 0.877 |

The loop bench at ff with this drawing took 3770 CPU s against the 2070 s allowed with
Magic's netlist, so the PLL's benches take it with its parallel fingers merged (note
"Loop bench: the extracted pump's fingers nearly triple its CPU time").
