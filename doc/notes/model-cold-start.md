# Model: cold start with the whole logic

The cold start runs the ngspice loop model from reset with the whole logic (ullfracn_ctrl: registers, sequencer, band search, gain calibration, lock detection, watchdog and datapath) verilated beside the behavioural divider and retime pair in one library (model/ctrl_model.sv). The user's register writes come in on the register bus from the deck, and the logic's outputs drive the model. Every figure below comes from the model, not from the schematic or an extracted layout. The runs of Sections 3 to 5 were made before the ring's band bank was split and before the timing changes of the logic's edge counter, word hand-off and watchdog. The cold start was run again after them (Section 7); the relock was not.

## 1. Deck

The deck is written by python/ullfracn/cold_start.py from the model's own ring runs and pump figures at the corner (class Model). The table below lists what each logic output drives.

| Logic output | Model |
|---|---|
| band[4:0] | selects the oscillator's fit; every band the search visits has its own fit from the model's ring runs |
| preset[1:0] | holds vctl at 0.5, 0.85 or 1.2 V (section 4) |
| pump[4:0] | scales every cell's current by (16 + code)/32 from the figures at code 16 |
| pd | turns the pump off |
| clr_a, clr_b | hold detector A and detector B clear |
| sel[15:0] | splits the cells between path A and path B |
| mod[4:0] | sets the divider modulus, inside the library |
| trim[4:0] | recorded only, because the model's pump figures leave the offset and trim out |
| locked, lost_lock, cal_fail | recorded |

The oscillator (model/osc_rate.va) carries its phase in turns as osc_turns does, and reads its frequency from a node that the deck computes from the band code and vctl. The deck keeps the model's time step rules: 200 ps largest step, a point just after each rising edge and 5 ps steps in the lone part of each detector pulse.

The run starts with the loop filter discharged (vctl at 0 V). The deck pulls rst_n low from 0.2 ns to 1 ns. From the third reference cycle on, three writes are made, one a cycle, in this order: N, F, and CTRL with enable, cancel, dither, DWA, gain calibration and LOAD set (0x6F).

## 2. Bound

A run lasts exactly as long as the bound, and lock must be declared inside it. The bound is counted from the sequencer's own cycle counts, with the number of bands searched taken from the model's ring runs at 0.85 V (up to the first band whose 256-cycle count passes 256). The terms are listed below in reference cycles.

| Term | Cycles |
|---|---|
| register writes and start | 5 |
| power-up | 128 |
| band search, per band searched | 16 + 256 |
| gain calibration, three presets | 3 x (128 + 1024) |
| gain fit | 256 |
| park at 0.85 V | 512 |
| two lock windows, one spare window and a new release | 3 x 1024 + 4 |

## 3. Results

The run was `python3 -m ullfracn.cold_start --header H --netlist C --folder /tmp/cold_run --words 23.99 12.37`, where H and C are header.spice and cells.spice of the run `signoff sim signoff/ullfracn.toml model --corner tt --samples 0 --out /tmp/cold_base` (tt, 1.8 V, 27 °C, schematic cells). `make cold-start` makes the same two calls under build/. The figures are listed below, each step time from time zero.

| Figure | N.F 12.37 | N.F 23.99 |
|---|---|---|
| bands searched | 15 | 30 |
| band search done (us) | 84.26 | 165.9 |
| gain calibration done (us) | 153.4 | 235.0 |
| release on path A (us) | 166.2 | 247.8 |
| cells shared (us) | 186.7 | 268.3 |
| lock declared (us) | 207.2 | 288.8 |
| bound (us) | 230.3 | 311.9 |
| band chosen | 14 | 28 |
| pump code | 6 | 6 |
| frequency error over the last 4 us (ppm) | -0.34 | -0.39 |
| vctl over the last 4 us (V) | 0.839 | 0.914 |
| cal_fail, lost_lock | never set | never set |

Both words lock inside their bound, and the command exited with 0. Band search ends where the preset leaves 0.85 V for 0.5 V, calibration where it returns to 0.85 V from 1.2 V, release where clr_a falls, sharing where clr_b falls, and lock where locked rises. The fits of bands 0 to 29 lie within 2.11% of the ring over 0.5 to 1.2 V.

## 4. CPU time

The CPU time of the run is listed below, on a host kept at a load of about 10 on 8 cores by other runs. The two words ran side by side, one ngspice process each.

| Stage | CPU s |
|---|---|
| build of the logic library and the oscillators | 23 |
| ring search and tuning, 150 points of bands 0 to 29 (an earlier run of the same decks, reused) | 902 |
| detectors and pump at code 16 (an earlier run, reused) | 173 |
| transient at 12.37, 3.11 million time points | 480 |
| transient at 23.99, 3.71 million time points | 700 |
| whole run with the ring and pump reused (wall) | 1209 (727 s) |

## 5. Relock in band

The relock run continues a cold start with two LOADs on the register bus, so the whole logic takes each new word as a user's write would give it (python/ullfracn/relock_logic.py). The cold start runs at N.F 18.3, the word whose band sets the model bench's relock step. The two new words are read from the fit of the band that the logic's search rule picks for 18.3 from the model's ring runs, at vctl 0.7 V and 1.0 V, as the model bench chooses its step. Each LOAD is three writes on consecutive reference cycles: N, F and CTRL at 0x6F. The first LOAD, to the 0.7 V word, starts at the cold start's bound, and the second, to the 1.0 V word, one relock bound later. The second is the model bench's step, from the band's 0.7 V word to its 1.0 V word.

The relock bound is counted from the first write of a LOAD, with the terms listed below in reference cycles. A step can spoil the lock window it falls in and the next one, and a failed window costs a rearm and two good windows before lock is declared again.

| Term | Cycles |
|---|---|
| register writes and word hand-off | 5 |
| lock window under the step and the next | 2 x 1024 |
| rearm | 4 |
| two lock windows | 2 x 1024 |
| bound | 4105 (82.1 us) |

The relock time is read as model.relock_us is. It runs from the reference edge that takes the CTRL write to the point after which the mean frequency over every later window of 0.32 us, hopping by a quarter window, stays within 100 ppm of the loaded word. Band, pump code and locked are read from the logic's outputs at that edge and at the end of the bound. A LOAD fails the run if locked is low at its edge, the band code moves at any point up to the end of its bound, cal_fail or lost_lock is set, locked is low at the end of the bound, or the relock time is over the specification's limit, which is read from the limits file. The cold start up to the first LOAD is judged as in Section 3.

The run was `make relock-logic` at tt, which runs `signoff sim signoff/ullfracn.toml pfdcp --corner tt --samples 0 --out build/signoff/relock_base` and then `python3 -m ullfracn.relock_logic` with the header.spice and cells.spice of that run (tt, 1.8 V, 27 °C, the extracted pump and the schematic of every other cell). The pfdcp bench holds the same cells as the model bench. It supplies the header here because it runs two ngspice processes at a time, where the model bench runs four during its ring and pump stage. The figures are listed below, each time from the LOAD's reference edge unless marked from reset. Only N.F 18.3 was run.

| Figure | Cold start | LOAD to 0.7 V word | LOAD to 1.0 V word |
|---|---|---|---|
| word | 18.3 | 17.519482 | 19.955710 |
| LOAD from reset (us) | | 284.7 | 366.8 |
| lock declared from reset (us) | 261.6 | | |
| bound from reset (us) | 284.7 | 366.8 | 448.9 |
| band before, after | 24 | 24, 24 | 24, 24 |
| pump code before, after | 6 | 6, 7 | 7, 5 |
| locked | declared | stayed | stayed |
| relock time to 100 ppm (us) | | 3.20 | 3.84 |
| vctl over the last 4 us (V) | 0.803 | 0.700 | 1.000 |
| frequency error over the last 4 us (ppm) | -1.14 | | |
| cal_fail, lost_lock | never set | never set | never set |

The run was made on the logic before the timing changes of its edge counter, word hand-off and watchdog, each of which adds one cycle of latency (a divider edge for the hand-off and the watchdog, a reference cycle for the count), and it was not run again. The band code stayed at 24 through both LOADs, locked stayed high, and both relock times are within the specification's 15 us, so the command exited with 0. The sequencer judged each new word in band from its stored counts and gave the pump its recomputed code, 7 at the 0.7 V word and 5 at the 1.0 V word. The step to the 1.0 V word is the one to set against the model bench's relock_us at tt (4.00 us in the CI run of 2026-12-22 on commit 75bf9b6), where the band is held and the pump code is stepped by its nominal ratio.

The CPU time of the recorded run is listed below, on a host shared with other runs. The ring's search and tuning and the detectors and pump at code 16 came through the run cache from a first run of the same command outside make, which took 2126 CPU s, 1246 s of them in the transient. The pfdcp bench likewise reused the runs of its own first run (381 CPU s). The first run's deck was the same, but its readings stopped on the time points that ngspice repeats at each bus write, and the edge reader now skips them.

| Stage | CPU s |
|---|---|
| pfdcp bench for the header and netlist | 293 |
| build of the logic library and the oscillators, and the readings | 35 |
| transient from reset to 448.9 us, 7.87 million time points | 1367 |
| whole `make relock-logic`, with the netlists and the pump's extraction (wall) | 1712 (27 min) |

## 6. Limits

The vctl preset is behavioural: a transconductance of 10 mS to the preset level, limited to 240 uA (ten times ibias, as the bias block's driver). In a 1 us trial deck (placeholder fits of four bands, nominal pump figures) the bias block's transistors held vctl at 0.847 V at preset 2. The first cold-start run held vctl through them, but it reached only 16.8 us of the 230 us run at 12.37 in about 4 minutes, which puts the whole run near an hour, so it was stopped. The deck still takes the bias block with `--bias transistor`. The behavioural driver held 0.849 V 3 us after power-up from 0 V in the same trial deck.

The oscillator's law is a fit over 0.7 to 1.0 V, so the frequency while vctl rises from 0 V during power-up is an extrapolation. No count is taken in that time.

The model bench run that supplied the header failed its own row frac_spur_corners at tt (-34.56 dBc, the specification's limit is -35 dBc). `make cold-start` does not take that exit code, because that row is judged by CI, and the cold start fails by itself when the header or netlist is missing.

The relock run was made at tt alone, from one cold-start word. Review case R3-6 concerns ss, where a band search costs 110 to 184 us, and the relock with the whole logic has not been run at ss or ff. There the model bench's relock row still stands for it, with the band held and a settled vctl outside 0.6 to 1.1 V taken as a band change.

## 7. Cold start on the split band bank and the retimed logic

`make cold-start` was run again at tt on commit 39fc4d7, with the ring's split band bank, its filtered reference and the logic's retimed edge counter, word hand-off and watchdog. Both words locked within their bounds, and the command exited with 0. The figures are listed below (model, behavioural vctl preset).

| Figure | N.F 12.37 | N.F 23.99 |
|---|---|---|
| bands searched | 12 | 28 |
| band search done (us) | 67.94 | 155.0 |
| calibration done (us) | 137.1 | 224.1 |
| release (us) | 149.9 | 237.0 |
| sharing (us) | 170.4 | 257.5 |
| lock declared (us) | 190.8 | 277.9 |
| bound (us) | 214 | 301 |
| band chosen | 10 | 27 |
| pump code | 6 | 6 |
| frequency error over the last 4 us (ppm) | 0.62 | -0.04 |
| vctl at the end (V) | 0.869 | 0.818 |

The transients took 434 and 626 CPU s, and the whole command 2271 CPU s (1307 s of wall time) with the ring's search and tuning run afresh (994 CPU s).

