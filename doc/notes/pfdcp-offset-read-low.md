# Detector and pump bench: the static offset was read about 4 ps low

The pfdcp bench read the static offset from two steady cycles at -80 and +120 ps, with Gear integration and a 10 ps largest step, and drew a line between them. Both steps pull the result low. At tt with nominal devices (schematic, signoff sim of the bench before the change) it read +38.0 ps, and the trimmed run read +5.6 ps where the bit leaks predicted +2.8 ps. The block description put that gap down to a trim that moved the offset by only 0.92 of its prediction.

Scratch runs of the same offset deck at tt gave the net charges below. The charge curve is not straight over the bracket: the slope is 94.6 uA from -80 to 0 ps, 99.3 uA from 0 to 40 ps and 100.9 uA from 40 to 120 ps. The line through -80 and +120 ps therefore crosses zero about 2.3 ps before the curve does.

| Integration | Steps in the edge windows | Zero of the line through -80 and +120 ps |
|---|---|---|
| Gear | 10 ps everywhere (the bench) | 38.0 ps |
| Gear | 5 ps everywhere | 39.5 ps |
| Gear, paced | 2.2 ps median | 39.9 ps |
| Trapezoidal, paced | 3.3 ps median | 39.9 ps |

With the trapezoidal rule at 1.9 ps median steps the charges at 0 and 40 ps were -4.177 and -0.235 fC, which puts the zero at 42.4 ps. At 5.3 ps median steps they were -4.165 and -0.216 fC, within 0.02 fC (0.2 ps). Gear at the same step is about three times further off, because its damping delays each pulse edge by a share of the step.

Fix: the charge runs use the trapezoidal rule with steps near 5 ps around the edges (a pacer sine on a node of its own, see the note on the bench's CPU time), and the offset is found by secant steps from zero phase until the zero lies within 5 ps of a run phase. At tt the bench now reads +41.6 ps, and the trimmed run reads +0.50 ps against a prediction of +0.39 ps. At ss it reads +9.0 ps (was +4.8) and at ff +63.0 ps (was +60.8), both nominal.

The offset row with mismatch had met 80 ps at ff by 0.14 ps (sample 1, 79.86 ps). With every offset read 2 to 4 ps higher that margin is gone, so the imbalance of the out gates (see the note on the offset with mismatch) must be taken up in the pump.
