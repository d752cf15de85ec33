# Gain unit rewritten on one accumulator

The gain calibration took 6,654 of the logic's 9,526 cells and 58,308 of its 89,080 um2
before sizing (Yosys onto sky130_fd_sc_hd at tt, 914 flip-flops), for a 5-bit code from
12-bit counts. It evaluated the rule as one exact quotient: a 68-bit divide, 60-bit
products and a 55 by 26 shift-and-add multiplier. It is now one sequenced unit on an
18-bit accumulator (880 cells, 6,919 um2, 89 flip-flops), whose rule calrule.py follows
step for step (logic block page, Section 4). The lock detector's window was merged into
the sequencer's at the same time.

## What moved

The old rule was the exact rational one, so the old codes are those of
calrule.exact_quotient rounded half up. On the test vectors of gaincalc_tb the new rule
moves the following against it.

| Vectors | Codes moved | slope_bad set where the old rule gave a code | in_band moved, a code in both |
|---|---|---|---|
| 400 random fits | 1 (10 to 9) | 56 | 0 |
| 80 unit paths | 1 (30 to 31) | 14 | 0 |
| 16 band edges | 0 | 0 | 5 |

The two codes moved because the exact quotients, 25.642 and 46.162, lie within the new
rule's error of a half (about 0.03 code steps at calibration, 0.08 after a LOAD). The
error after a LOAD comes mostly from the target, which is taken in whole half counts.

Of the 70 fits now out of reach, 7 path vectors have spans of 1,024 counts or more, which
the unit refuses. The other 63 have a bend or a target offset with more bits than their
span: counts with c1 outside [c0, c2], or a target far outside the span. No monotone ring
gives such counts at calibration, and a target in band never needs them. The exact rule
gave them codes from the straight-line estimate x = (T - c1)/b far outside the fit. Five
of the 400 random fits were in band by the old rule, and all five have c1 outside
[c0, c2].

The band edges are built so that the target lies exactly on the edge or one unit of
49 d2 - 25 a2 outside it, in the new rule's half counts. The old rule sees the target
in whole counts scaled by the exact word ratio, so it puts five of them on the other side.

## Logic bench

Both the pump-code checks of check_lock and step_in_band read the rule with a tolerance
of 0.001 around a half, which the new rule's 0.03 to 0.08 steps would exceed. The testbench
now carries the integer rule and checks the code exactly. With it, the logic bench passed
all 37 cases on its own fits, and the sequence needed no change for the new unit.
