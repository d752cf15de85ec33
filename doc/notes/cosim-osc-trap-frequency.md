# Oscillator model runs slow under trap

With vctl at v0 and f0 = 1.2 GHz, model/osc.va ran at 1.198405 GHz when the step was held at 16.7 ps (50 steps a cycle), 1330 ppm low (scratch deck, trap).

The trapezoidal rule keeps the amplitude of a two-integrator oscillator but shortens its phase advance per step, which lowers the frequency by about (2 pi f h)^2 / 12 for a step h. That is 1300 ppm at 50 steps a cycle, 120 ppm at 5 ps and 5 ppm at 1 ps near 1.2 GHz.

The model is left exact in continuous time. Decks that read frequency from the model hold the step at 5 ps or less. A closed loop takes up the error in vctl, about 0.4 mV at 5 ps with k1 = 360 MHz/V. The frequency test in tests/test_build.py runs at 1 ps and holds the law to 2e-4.

The model bench now runs model/osc_turns.va, whose phase in turns has no such error, at a 200 ps largest step (doc/notes/model-time-step.md).
