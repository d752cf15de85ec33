# Model: fractional spur over -35 dBc

The fractional spur is read from the output phase of the model, whose detectors and pump follow the pfdcp bench's block figures (skew, overlap, each cell's UP and DN current, the charge curves). The row is missed at tt with nominal devices, in every mismatch sample and at ss. This note gives the causes and the three attempts made on them.

## 1. Runs

Every figure below comes from the model on schematic block figures, unless it is marked as a transistor run. The runs, all of 2026-12-21, are listed below.

| Run | What it is |
|---|---|
| run1 | `signoff sim signoff/ullfracn.toml model --corner tt --samples 5 --out /tmp/spur/run1`, after attempt 1 |
| run2, run3 | the same at ss and at ff with nominal devices (`--samples 0`, /tmp/spur/run2 and run3), after attempt 1 |
| run4 | the same as run1 after the UP skew was added to the model (Section 4.3, /tmp/spur/run4) |
| scratch | the model's own functions (model.Model, scaled_pump, model_deck, spur_dbc, pfdcp.block_figures) on the header and netlist of a signoff run folder, one change at a time to the block figures, in /tmp/spur/d_* |

Note that the bench's mismatch draws follow the .spiceinit that signoff gives ngspice as well as the seed. The scratch runs in /tmp/spur/d_s1 to d_s5 were made without it, so their draws are other chips than the bench's samples 1 to 5 and are called draws 1 to 5 here. The block figures of the bench's own samples were read back from run1's pump16 folders (/tmp/spur/official.py).

## 2. Readings

The readings of run4, the state of the model after both of its mends, are listed below. The worst word is 23.99 in every case, with its tone at 0.51 to 0.53 MHz, inside the 2.3 MHz loop bandwidth.

| tt | 23.99 | 12.01 | 23.3125 | 12.1875 |
|---|---|---|---|---|
| nominal devices | -30.53 dBc | -34.33 dBc | -55.07 dBc | -49.51 dBc |
| sample 1 | -27.30 dBc | -31.38 dBc | -48.31 dBc | -46.30 dBc |
| sample 2 | -20.04 dBc | -23.53 dBc | -40.83 dBc | -42.58 dBc |
| sample 3 | -31.27 dBc | -33.07 dBc | -55.00 dBc | -47.95 dBc |
| sample 4 | -24.74 dBc | -25.42 dBc | -51.12 dBc | -44.84 dBc |
| sample 5 | -28.37 dBc | -32.70 dBc | -44.51 dBc | -52.26 dBc |

Before the mends the scratch run read -31.20 dBc at 23.99 with nominal devices, and the CI run of 2026-12-21 read -25.21, -21.44, -33.66, -26.09 and -29.45 dBc in its samples.

The nominal corners of run2 and run3 read as listed below. ss misses the row by 1.5 dB and ff meets it. They were not run again after the UP skew was added, which is 0.00 ps at tt with nominal devices.

| Corner | 23.99 | 12.01 | 23.3125 | 12.1875 |
|---|---|---|---|---|
| ss | -33.45 dBc | -38.22 dBc | -59.53 dBc | -53.48 dBc |
| ff | -42.64 dBc | -41.40 dBc | -58.53 dBc | -50.66 dBc |

## 3. One change at a time

Each scratch run below changed one figure of the block figures and ran the word 23.99 again, before attempt 1. A straight charge curve is the least-squares line through the measured points, matched cells take each side's mean, and UP equal to DN copies every cell's UP current to its DN current.

| Run | Change | Spur | Tone |
|---|---|---|---|
| tt nominal | none | -31.20 dBc | 0.506 MHz |
| tt nominal | straight charge curve | -44.85 dBc | 2.008 MHz |
| tt nominal | zero skew and UP equal to DN | -31.45 dBc | 0.505 MHz |
| draw 2 | none | -21.54 dBc | 0.515 MHz |
| draw 2 | zero skew | -27.86 dBc | 0.400 MHz |
| draw 2 | UP equal to DN | -21.15 dBc | 0.513 MHz |
| draw 2 | matched cells | -21.57 dBc | 0.516 MHz |
| draw 2 | straight charge curve | -24.55 dBc | 0.518 MHz |
| draw 2 | all four | -44.31 dBc | 2.002 MHz |

Matched cells change nothing, so DWA shapes the cell mismatch as intended. With ideal blocks the cancellation holds, so the residue reaches the right path with the right sign and in the right cycle, and the spur falls to -44 dBc at 2.0 MHz (50 MHz over 25).

The residue's 1/16 truncation does not explain that floor. In the bit-exact datapath reference (noise.residue_errors over 16384 cycles at 23.99, a Python check and not a model run) the error left after the residue weighting holds 0.11 ps at 2.0 MHz and 0.01 ps at 0.5 MHz, that is -67 dBc or less. The floor's cause was not found, and the oscillator's bridge, which places an edge within one 5 ps step, is one candidate. It lies 9 dB below the specification's limit.

## 4. Causes

### 4.1 Lone DN pulses carry less charge per ps than lone UP pulses

The charge curve of the block figures was taken with the divider lagging, so its lone pulse is UP. In the split pump the lone pulse of path A is always DN and that of path B always UP, so cancellation needs both to carry the same charge per ps of width. The curves of both polarities at pump code 16 are listed below, with the static UP current of path B over the static DN current of path A.

| tt | UP curve | DN curve | UP over DN, curves | UP over DN, static |
|---|---|---|---|---|
| nominal devices | 96.36 uA | 92.41 uA | +4.3% | -0.13% |
| sample 1 | 100.14 uA | 98.51 uA | +1.7% | -2.77% |
| sample 2 | 91.88 uA | 82.14 uA | +11.9% | +6.32% |
| sample 3 | 101.46 uA | 96.52 uA | +5.1% | +1.40% |
| sample 4 | 95.13 uA | 84.21 uA | +13.0% | +8.13% |
| sample 5 | 97.71 uA | 91.07 uA | +7.3% | +2.77% |

A lone DN pulse delivers about 4.4% less charge per ps than a lone UP pulse beyond what the static currents say, in every sample alike. Its cause inside the pump was not found. On top of it the replica adds up to 8% of static mismatch, because one replica UP device and one replica DN device set the DN current of all 16 cells. A difference d gives 20 log(d/pi), which is -37 dBc for the nominal 4.3% and -28 dBc for the 13% of sample 4, against the plan's 2%.

The UP curve also bends by 0.75 to 1.22% of its span, while the DN curve stays within 0.17 to 0.40%. The two orders of the UP curve at nominal agreed within 0.2 fC, so the bend is not carried from cycle to cycle. With the mean slopes made equal, the measured bend alone gives 5.0 ps of fundamental by the charge balance of each residue, which is -34.5 dBc.

A transistor run of the split pump at the cancelling phase of each residue (cells 0 to r-1 on path B, divider A leading by r/16 of a period, tt nominal, /tmp/spur/d_tt/dac_up.txt) moved its net charge by 15.8 ps of phase over the 16 residues, with a fundamental of 7.96 ps. That is -30.5 dBc once the loop follows it, as the model reads after attempt 1.

### 4.2 A/B skew with mismatch

The skew of the block figures splits at the retime outputs and the detector outputs as listed below (skew.raw of each sample's block run in run1).

| tt | Retime pair | Detectors | Pump drivers | Skew |
|---|---|---|---|---|
| nominal devices | 0.71 ps | 0.08 ps | -0.06 ps | 0.73 ps |
| sample 1 | 8.01 ps | 1.42 ps | 5.11 ps | 14.54 ps |
| sample 2 | 19.72 ps | 14.15 ps | 2.23 ps | 36.11 ps |
| sample 3 | -1.57 ps | 2.99 ps | -2.40 ps | -0.98 ps |
| sample 4 | 3.10 ps | 9.90 ps | -0.30 ps | 12.71 ps |
| sample 5 | -32.48 ps | -4.61 ps | -7.32 ps | -44.41 ps |

Against the plan's 8 ps, a skew dt gives 20 log(f0 dt), which is -25.5 dBc for the 44.4 ps of sample 5. The five scratch draws read 33.8, 46.2, -60.7, 25.9 and -10.9 ps, with up to 45 ps from the retime pair and 21 ps from the detectors. The retime flops are minimum-size TSPC flops clocked by the oscillator node, whose edge takes 320 ps from 10 to 90% in the skew deck, so the threshold mismatch of their clocked devices moves their delay by tens of ps. The detectors' flops are the kit's dfrtp_1.

Until the UP skew was added (Section 4.3), the bench measured the skew of the DN pulses only. The UP pulses of the two detectors start from one reference edge through two other flops and drivers, and only the difference of the two skews moves the cancellation. A scratch copy of the skew deck with one reference edge after both DN pulses (/tmp/spur/upskew.py, with signoff's .spiceinit, so on the bench's own samples) read the UP skews listed below.

| tt | DN skew | UP skew | DN less UP |
|---|---|---|---|
| nominal devices | 0.73 ps | 0.00 ps | 0.73 ps |
| sample 1 | 14.54 ps | 0.85 ps | 13.69 ps |
| sample 2 | 36.11 ps | -10.14 ps | 46.25 ps |
| sample 3 | -0.98 ps | -1.49 ps | 0.51 ps |
| sample 4 | 12.71 ps | 4.20 ps | 8.51 ps |
| sample 5 | -44.41 ps | -14.87 ps | -29.54 ps |

### 4.3 The model's own errors

The model bent both lone pulses with the UP curve, which attempt 1 mends. At tt nominal the two errors nearly cancelled: by the charge balance of each residue, the UP curve on both paths gives 7.0 ps of fundamental and the two measured curves 7.4 ps.

The model also left out the UP skew of Section 4.2. The skew deck of the pfdcp bench now sends one reference edge at 22 ns, after both DN pulses have started, and block_figures returns the UP skew beside the DN skew (pfdcp.up_skew). The model delays the reference into detector B's UP flop by it, as it delays div_b by the DN skew.

With it, run4 read the figures of Section 2. Against run1, made before it, sample 2 moved from -21.19 to -20.04 dBc and sample 5 from -25.61 to -28.37 dBc, as the difference of the two skews in Section 4.2 says, and the nominal figure stayed at -30.5 dBc.

## 5. Attempts

### Attempt 1: lone DN pulses follow the DN curve (kept)

pfdcp.charge_figures also runs the charge curve with the divider leading (minus one period to 0), and model.shape_table and model.pump_text shape each lone pulse from the curve of its own polarity. run1 read -30.50 dBc at tt with nominal devices against -31.20 dBc before, and -27.06, -21.19, -31.76, -24.23 and -25.61 dBc in samples 1 to 5, each at 23.99. run2 and run3 are made with it. It mends the model and changes no circuit, so the row stays missed.

### Attempt 2: a shared clock buffer for the retime pair (not kept)

A scratch copy of the edge block drove the three retime clocks from the oscillator node through a kit inv_1 and inv_4, so that the flops see a fast edge and the buffer's own mismatch is common to both. pfdcp.skew_run on the scratch draws (/tmp/spur/d_*/skew_edge_inv14) gave the figures below.

| Run | Retime pair | Skew |
|---|---|---|
| tt nominal | -17.65 ps | -18.24 ps |
| draw 1 | -11.80 ps | -12.53 ps |
| draw 2 | -24.06 ps | -21.27 ps |
| draw 3 | -4.77 ps | -20.82 ps |
| draw 4 | 4.04 ps | 7.00 ps |
| draw 5 | -1.61 ps | 5.24 ps |

The largest skew fell from 60.7 to 21.3 ps, but the nominal skew moved to -18 ps, because flop 1 and flop 2 then see their data at different times before the edge. The buffer also changes the netlist order, so each draw is another draw of the retime devices, and the detectors' 21 ps of draw 3 is untouched. With about 20 ps left (-32 dBc), a buffer that moves flop 1's hold margin and the ring's load was not kept, and the model was not run on it.

### Attempt 3: four times the dump capacitor (not kept)

A lone pulse of one polarity moves the dump node by up to 16 mV, and the idle bus of the other polarity carries that step into the output when it switches. With the dump capacitor at 24 pF (xcdm m=12) in a scratch netlist at tt nominal, the DN curve's slope rose from 92.4 to about 94.0 uA and the UP curve stayed. The split pump at the cancelling phases (/tmp/spur/d_tt_dump/dac_up.txt, transistor run) moved by 15.4 ps over the residues with a fundamental of 7.94 ps, the same -30.5 dBc as before. The dump node is therefore not what sets the split pump's residue, and the change was not kept. The model and the pfdcp rows were not run on it.

## 6. In the CI run

The CI run of 2026-12-21 on commit 9d7b706 (model bench, schematic pump figures, with both charge curves and both skews) read -30.52 dBc at tt, -33.45 dBc at ss and -41.0 dBc at ff with nominal devices, and -27.32, -20.07, -31.18, -24.70 and -28.29 dBc in the five mismatch samples at tt. Every tt reading is worst at N.F 23.99, and the ff reading at 12.01.

## 7. Left open

The frac_spur and frac_spur_corners rows stay missed. The work left lies in the circuits, in this order of size: equal charge per ps for lone UP and DN pulses with a replica that holds them within 2% (Section 4.1), at most 8 ps of A/B skew with mismatch from the retime pair and the detectors (Section 4.2), and a straighter UP curve (Section 4.1). Raising the DN current by the measured 4.4% would leave -34.5 dBc at tt nominal by the analysis above, so it alone does not meet the row, and it was not run. The charge curves are read with steps near 11 ps. At tt nominal a run with 5 ps steps (/tmp/spur/o_tt/curves_fine.txt) moved the UP slope by 0.02 uA and the DN slope by 0.05 uA, so the step does not make the 4.4%.
