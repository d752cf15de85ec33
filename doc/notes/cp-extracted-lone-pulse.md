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
