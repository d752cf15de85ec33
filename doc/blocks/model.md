# Loop model

## 1. Design

The model is an ngspice loop built by python/ullfracn/model.py at each corner and mismatch sample. Every part of it is taken from a block simulation made in the same run folder:

- The oscillator is model/osc_turns.va with f = f0 + k1 (vctl - v0) + k2 (vctl - v0)^2 about v0 = 0.85 V, its phase carried in turns. The ring's own transients, with its real next stages, are run at 0.5, 0.7, 0.85, 1.0 and 1.2 V in the band that the band search picks for the word (ringtune on the corner's netlist). f0, k1 and k2 are fitted to the points from 0.7 to 1.0 V, where lock and the relock step lie, because the ring's curve bends more than a quadratic and a fit over the whole range puts the slope at 0.85 V about 10% low. The fit's error at 0.5 and 1.2 V, outside the window, is printed. A 90 fF load stands for the ring's control gate.
- The divider, the retime pair and the fractional datapath run in one verilated library through d_cosim (model/digital_model.sv around model/divider_model.sv and rtl/ullfracn_datapath.sv). The word and the modes come in on pins, so one build serves every word and a run can step the word.
- The two detectors are XSPICE flip-flops whose reset delay gives the measured overlap of the kit detector. div_b is delayed against div_a by the measured A/B skew.
- The split pump is one behavioural source. Each of the 16 cells carries its own measured UP and DN current on path A and on path B, and its sel line moves it between the paths. While one pulse of a detector is on alone, the current is bent by a table of the time since that pulse began, so that the charge of the pulse follows the measured net charge against phase (an ideal width-times-current detector would hide the spur that a nonlinear pump makes). The curve is measured for positive phase (UP alone), and DN-alone pulses use the same table.
- The filter is cells/filter.spice at the corner, with the kit's resistors and MIM capacitors. The pump output is clamped to the rails by a conductance of 10 mS past either rail, as the pump's compliance would hold it, so that vctl stays within 0 to VDD.
- The pump code is the one the gain calibration chooses for the word at that corner, from the divider counts over 1024 reference cycles that the ring's own frequencies at 0.5, 0.85 and 1.2 V give, with the pump-table entry at its reset value of 16.

The detector and pump figures (cell currents, overlap, skew, charge against phase) come from `pfdcp.block_figures`, the same code as the pfdcp bench, run on transistors once a run at pump code 16 and at the corner and sample of the run. The figures at a calibrated code are scaled from them by (code + 16)/32, the DAC's own ratio: cell currents, Icp and the charge curve are scaled, and skew, overlap and the phases of the charge curve are kept. Against block_figures run at codes 0 and 31 at tt, the scaled currents differ by at most 1.8% and the pulse shape factors by at most 2.5 points (doc/notes/model-pump-scaling.md). The small-signal part of the bench (bandwidth, peaking and the noise budget, doc/blocks/budget.md) takes its pump current and overlap from the same figures.

The ring's band search and tuning serve every word of the run. The search point (0.85 V) of bands 0, 8, 16, 24 and 31 is run first, then, for each word, the bands either side of the crossing on a log-frequency line, until both the ring's own rule and the logic's 256-cycle count rule can be applied. The bands used are then tuned in one deck, with the search point taken as their 0.85 V point. Bands not run take values between their run neighbours, which cannot change either rule's choice while the frequencies rise with band.

## 2. Logic interface

The verilated library (model/digital_model.sv) meets the rest of the deck on the XSPICE digital nets below, and `logic_datapath` in model.py writes its instance and the word sources. A wrapper of the whole logic top takes its place on the same nets, and adds band, pump, preset and the detector clears, which the deck would then read in place of the fitted band, the calibrated code and the held start.

| Net | Direction | Meaning |
|---|---|---|
| d_ref | in | reference, 1 ps edges |
| d_rst_n | in | reset, asserted from 0.2 to 1 ns |
| d_osc | in | oscillator output through its bridge |
| d_n4 ... d_n0, d_f19 ... d_f0 | in | frequency word, stepped by PWL sources |
| d_cancel, d_dither, d_dwa | in | modes, all on |
| d_sel15 ... d_sel0 | out | 1 puts the cell on path B |
| d_div_a, d_div_b | out | divider edge and the same edge one oscillator period later |

## 3. Runs

Each run starts in lock as far as the fit allows: vctl and both filter capacitors at the fit's voltage for the word, and the oscillator a quarter turn before its first rising edge. rst_n falls after time zero, because the verilated logic resets on the edge and not on a level. The datapath then runs the 10 divider edges of its pipeline's fill (LATENCY, 16 oscillator periods each) while the detectors' flops take no edge, as the chip holds its detectors clear long before release. The detectors are released halfway into the last of those intervals, and the first reference edge falls on the first divider edge that carries the word, later by the run's lead and by the residue that weights that edge (zero after the fill). The oscillator holds its start vctl through the fill, so those edge times are known before the run. The times below, and those of every waveform the runs return, count from the end of the fill, so that the first compared edge falls where the first divider edge fell before the pipeline. The reference reaches the detectors from a source with 1 ps edges on breakpoints, so it carries no bridge jitter. The runs of one corner are listed below.

| Run | Word | Length | Read |
|---|---|---|---|
| spur, one a word | 23.99, 12.01, 23.3125, 12.1875 | 5.2 us | output edges from 1.2 us on |
| relock | the band's frequencies at 0.7 V and 1.0 V, stepped at 0.5 us | 6 us | output edges after the step |
| phase step | 23.99, divider 100 ps ahead at the start | 2.5 us | output phase at each reference edge |

A sample run (SIGNOFF_SEED set) makes the spur runs alone, with only the bands and the pump figures that they need. The relock and phase-step runs use the band of 18.3 (one of the loop-gain words, so its tuning is run once) and of 23.99. The transient runs go two at a time, as do the noise budget's two words, and the pump's reference runs go one at a time beside the ring runs. The model takes no offset, so its pump figures are run without the offset search and the trim leaks.

## 4. Figures

The figures of the bench `model` are listed below. Every figure comes from the model.

| Figure | Meaning |
|---|---|
| spur_W_dbc, spur_W_offset_mhz | largest tone of word W (23p99 for 23.99) and its offset from the carrier |
| band_W, pump_code_W, pump_clamped_W | band and calibrated pump code of word W, and 1 where the code was clamped |
| frac_spur_dbc, frac_spur_word | the largest of the spur_W_dbc and its word |
| fit_BB_f0_ghz, fit_BB_k1_mhz_per_v, fit_BB_k2_mhz_per_v2, fit_BB_error_pct | oscillator fit of band BB and its largest error at 0.5 and 1.2 V |
| relock_us | time from the step until the output frequency stays within 100 ppm of the new target |
| relock_from, relock_to, relock_band | the step's two words and its band |
| relock_pump_before, relock_pump_after | pump code before the step and as recomputed for the new word |
| relock_vctl_v, relock_band_held | vctl over the last 0.32 us, and 1 when it lies inside 0.6 to 1.1 V |
| step_first_ps, step_peak_ps, step_peak_time_us, step_settle_us | output phase error at the first reference edge, its largest excursion of the opposite sign and that excursion's time, and the time to settle within 10% of the first error |

The bench exits non-zero when any simulation fails, when a run's vctl comes within 50 mV of a rail (a loop that ran away onto the clamp), when a reading cannot be made, when the gain calibration fails for a word (1024 outside the counts at 0.5 and 1.2 V), and when vctl settles outside the band's 0.6 to 1.1 V window after the relock step. A word that cannot be calibrated is not run, the other figures are still printed, and frac_spur_dbc is left out.

## 5. Measurements

The fractional spur is read from the output phase. The output's rising edges are taken from the oscillator's two states, where atan2(i, -q) passes a whole turn, and a straight line through the edge times is removed. The largest sine between 0.4 and 25 MHz is then found by a least-squares scan, fitted together with a quadratic trend that takes up the tail of the loop's settling, and refined between grid points. A phase tone of beta radians gives sidebands of 20 log(beta/2) dBc. Frequencies that the trend can take up (below about 1.6 cycles of the 4 us record) are left out, and a band that starts there is refused.

Relock is read from the mean output frequency over windows of 0.32 us (16 reference cycles) that hop by 0.08 us, each counted at its end. With the datapath alone co-simulated, the step is applied through the datapath's word pins and the band is held. The new word reaches mod 10 divider edges (about 0.2 us) after the step, as in the chip, and relock_us counts from the step. The calibration recomputes the pump code from its three counts scaled to the new word, and the model applies the new code at the step as a change of every cell's current by the nominal ratio of (code + 16). A step that leaves vctl outside the band's 0.6 to 1.1 V window counts as a band change, since the whole logic would restart band search there.

The phase step is read as the output phase at each reference edge against the word, less its mean over the last 20 reference edges.

## 6. Agreement with the loop bench

The loop bench runs the model from its settling run's start: the same vctl preset, N.F = 23.99, the same band and pump code 16, each after its own pre-run of the datapath. The oscillator's law is fitted to the settling run's own tuning table over 0.1 V either side of the preset (model.comparison_window). The divider starts as far ahead as the settling run's output phase shows at its first reference edge. Both responses are read as in the phase step. model_error_pct is the largest relative difference of the peak, its time and the settling time within 10%.

The comparison's pump takes its lone pulses from one more deck (model.pump_into_filter). The detectors, pump and bias drive the loop filter from the preset, with every cell on path A. After a lead-in cycle, each DN width from 1.6 ns down to zero runs three cycles, then each UP width up to 1.6 ns, in 0.2 ns steps. A lone UP pulse carries the least-squares slope of the UP cycles' charge against width, and a lone DN pulse that of the DN cycles. The pump's replica loop rings when the pump drives the filter (doc/notes/cp-replica-loop-ring.md), so one width's charge moves by up to 69 fC from cycle to cycle at ff. A curve through single cycles bent with it, and the bends made the model's phase wander at the fractional offset (doc/notes/model-agreement.md). The model bench keeps the held-output curves of its own pump decks.

The CI run of 2026-12-23 on commit f5a6e3a gave the figures below. The model is compared with the settling run, which holds the extracted pump.

| Corner | Peak, settling run and model (ps) | Peak time (us) | Settling time (us) | model_error_pct (limit 20) |
|---|---|---|---|---|
| tt | -99.67, -89.39 | 0.32, 0.32 | 0.14, 0.14 | 10.32 |
| ss | -103.3, -92.99 | 0.48, 0.48 | 0.20, 0.22 | 10.00 |
| ff | -135.2, -108.6 | 0.30, 0.32 | 0.46, 0.34 | **26.09** |

Both responses overshoot by about 10% of the first error, so the settling time within 10% is decided where the overshoot crosses that level. The trough is broad, so its time moves with a few ps of difference. Both figures are sensitive for that reason. At ff the settling run carries a ripple of 30 to 40 ps every six reference cycles from the replica loop's limit cycle, which the model has no part for.

`make spur-compare` runs N.F = 23.3125 in the settling run and in the model started the same way, and writes both spurs into doc/spur_compare.md. It is not part of CI. In its run at tt both readings fell on the lower edge of the band (1.2 MHz), where the tail of the settling from the 1 ns start still stands 1 us into a 2.5 us run, at -49.3 dBc in the settling run and -54.8 dBc in the model. Read from 2 MHz up on the same runs, the settling run holds a tone at 3.25 MHz (near 3.125 MHz, the repeat rate of the residue at this word) at -50.9 dBc, and the model -60.2 dBc at 2 MHz. The linear charge curve and the zero skew of the present block figures are the likely causes of the 9 dB between them, and the measured figures of the detector and pump bench are needed to tell.

## 7. Time step

The largest step of a model run is 200 ps. Two things would go wrong with a long step, and the model's oscillator file holds a device for each:

- The bridge from the oscillator into the verilated divider moves a divider edge to the first time point after the crossing. The oscillator therefore bounds each step so that a time point falls within 1e-4 turns after every rising edge (0.08 ps at 1.2 GHz), and the out node carries no capacitor that would delay the crossing behind that point.
- The charge of a detector pulse is misread when its lone part (UP or DN on alone) is crossed by a few long steps. A pacer on each path's UP and DN holds the step to 5 ps while the two differ by more than 10 mV. Both on, and both off, run at the long step.

The oscillator's phase is one integrator in turns. The two-integrator circle of model/osc.va runs (w h)^2/12 slow at a step h under trap, which at 20 ps moved the spur of 23.99 by 1.7 dB. At tt and ff the spurs moved by at most 0.31 dB (12.01 at ff), and the other row figures did not move (doc/notes/model-cpu-time.md). A spur run at 23.99 takes about 116 000 time points (1.19 million at the former 5 ps step).

## 8. Results

The figures below come from the model on the current-fed ring, with the pfdcp bench's block figures at code 16 scaled to each calibrated code. Each column is one run of `signoff sim signoff/ullfracn.toml model --corner CORNER --samples 0` on the schematic, on a host shared with other runs (a load of about 9 on 8 cores).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| spur_23p99_dbc | -33.88 | -34.72 | -37.29 | |
| spur_12p01_dbc | -34.98 | -35.84 | -40.79 | |
| spur_23p3125_dbc | -56.28 | -59.10 | -55.52 | |
| spur_12p1875_dbc | -49.09 | -51.05 | -49.48 | |
| frac_spur_dbc | -33.88 (23.99) | -34.72 (23.99) | -37.29 (23.99) | at most -35 |
| bands 23.99, 12.01, 23.3125, 12.1875 | 28, 13, 28, 13 | 31, 20, 31, 21 | 23, 0, 22, 1 | |
| pump codes 23.99, 12.01, 23.3125, 12.1875 | 7, 8, 8, 7 | 12, 11, 12, 12 | 6, 6, 6, 6 | |
| relock step and band | 17.52 to 19.96, band 24 | 17.39 to 19.41, band 28 | 17.19 to 19.88, band 16 | |
| relock pump code before and after | 10, 6 | 14, 11 | 8, 4 | |
| relock_us | 3.76 | 4.64 | 2.88 | at most 15 |
| relock_vctl_v | 1.00 | 1.00 | 1.00 | 0.6 to 1.1 |
| step_first_ps | 94.97 | 95.84 | 95.45 | |
| step_peak_ps | -20.15 | -18.19 | -22.36 | |
| step_peak_time_us | 0.50 | 0.52 | 0.32 | |
| step_settle_us | 2.04 | 2.04 | 1.56 | |
| fit error at 0.5 and 1.2 V, largest band | 1.96% | 1.50% | 2.55% | |
| cpu_s | 1613 | 1710 | 1681 | |
| wall_s | 1109 | 1155 | 984 | |

The fractional spur misses the specification's -35 dBc at tt and ss. At every corner the largest spur is the tone of the near-integer words at F times 50 MHz (0.51 MHz), inside the loop bandwidth (doc/notes/model-frac-spur-tt.md). The words whose F is a multiple of 1/16 read 14 to 24 dB lower. The bandwidth, peaking and noise figures of the same runs are listed in doc/blocks/budget.md.

No mismatch sample of the present bench was run, so the frac_spur row's five samples at tt are still to be run.

## 9. Sign-off run

In the CI run of 2026-12-20, with the current-fed ring and the pfdcp bench's block figures, no corner run finished within its 40 minutes, because the detectors and pump were simulated at every calibrated pump code. With one reference code, shared ring runs and the noise budget's kick runs on the bare ring (doc/notes/model-cpu-time.md), a corner run at tt took 1613 CPU s and 1109 s of wall time on a loaded host, and the bench is back in the sign-off run under the name `model` with a limit of 55 minutes. The pump's block figures at code 16 are about 555 CPU s of that, and the four spur runs about 110 CPU s each.

The fault `filter_c1_bank_short` (tests/faults/filter_c1_bank_short.patch) gives C1's MIM bank 6 units in place of 66. On a patched copy at tt (`signoff sim signoff/ullfracn.toml model --corner tt --samples 0`, 1657 CPU s) the bench read 9.51 dB of peaking and a bandwidth of 3.28 MHz, against 1.04 dB and 2.33 MHz on the clean design, so the peaking row fails.

