# Model: a long time step for the spur, relock and step runs

The model's transient runs were held to a 5 ps largest step, and a spur run at N.F 23.99 took 1.19 million time points and 78 s of transient analysis (run `signoff sim signoff/ullfracn.toml model --corner tt --samples 0`, model, before the change). The step is now 200 ps, and the same run takes about 116 000 points and 8 s. Every figure below comes from the model.

## 1. Attempts

The 23.99 spur deck of that run was rerun by ngspice with only the step and the oscillator changed. The readings are listed below.

| Deck | Largest step | Time points | Spur at 23.99 |
|---|---|---|---|
| as built, two-integrator oscillator (model/osc.va) | 5 ps | 1 185 614 | -31.15 dBc |
| as built | 10 ps | 706 655 | -30.70 dBc |
| as built | 20 ps | 464 512 | -29.48 dBc |
| phase carried in turns | 5 ps | 1 186 524 | -31.28 dBc |
| phase carried in turns | 20 ps | 463 774 | -31.18 dBc |
| phase in turns, a time point after each rising edge | 50 ps | 151 367 | -32.38 dBc |
| the same with 5 ps steps in the lone part of each detector pulse | 50 ps | 185 870 | -31.24 dBc |
| the same | 200 ps | 115 911 | -31.23 dBc |

The first attempt, a longer step alone, moved the spur by 0.44 dB at 10 ps and 1.7 dB at 20 ps. Under trap the two-integrator circle runs (w h)^2/12 slow, 120 ppm at 5 ps and 1.8e-3 at 20 ps at 1.17 GHz, and the shortened steps around each detector pulse change that error from cycle to cycle.

The second attempt carried the phase in turns by one integrator, which trap integrates exactly while the frequency changes linearly. The spur then held to 0.1 dB at 20 ps, but the bridge into the divider still moved each divider edge to the next time point. At 50 ps the divider edges fell anywhere within 0.019 turns of the oscillator's edge (16 ps), against 0.0019 turns at 5 ps.

The third attempt bounded the step from the oscillator so that a time point falls within 1e-4 turns after each rising edge, with the 5 fF capacitor on the oscillator output removed so that the bridge sees the crossing at that point. The divider edges then fell within 5e-6 turns of the oscillator's edge at 5 ps and at 50 ps alike, but the spur read 1.1 dB low at 50 ps. The rest of the error was in the charge of the detector pulses.

The fourth attempt added a pacer on each path's UP and DN that holds the step to 5 ps while the two differ by more than 10 mV, that is in the lone part of a pulse. The spur then read -31.24 dBc at 50 ps and -31.23 dBc at 200 ps. Pacing the whole pulse (both on as well) read the same and cost 7% more points. Replacing the four 16-term weight sources of the pump by linear controlled sources saved no measurable time and was not kept.

## 2. Result

The oscillator and the pacer are in model/osc_turns.va, and the model decks run at a 200 ps largest step. A time point falls within 1e-4 turns (0.08 ps at 1.2 GHz) after each rising edge, and a turn of the phase is never crossed by more than 0.24 turns at 1.2 GHz, so the output edges are read as before. The figures of the whole bench are compared in doc/notes/model-cpu-time.md. Note that the phase step's peak moved (step_peak_ps from -19.13 to -17.30 ps at tt and from -22.56 to -16.13 ps at ff), because the former deck had not settled it in the step. The ff phase-step deck of the run before the change, rerun by ngspice at a 2.5 ps step, read -17.61 ps at 0.50 us in place of -22.56 ps at 0.32 us, while the deck after the change read -16.19 ps at 5 ps and -16.13 ps at 200 ps. The phase step is not a row of the specification.
