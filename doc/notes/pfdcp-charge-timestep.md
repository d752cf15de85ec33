# Detector and pump bench: net charge depends on the time step

The net charge of one reference cycle is a difference of two pulse charges of about 32 fC each, and the first charge runs read it with too coarse a step. The pfd bench deck at tt gave a static offset of 43.97 ps with trapezoidal integration and a 2 ps largest step, 43.8 ps at 5 ps, 45.4 ps at 10 ps, 39.1 ps at 20 ps and 12.1 ps at 50 ps. The slope over plus and minus 20 ps read 178 uA at 50 ps instead of 100 uA. The truncation error near the pulse edges lands in the charge, while the pulse widths stay within 2 ps.

Gear integration with a 10 ps largest step gave 44.08 ps in 53 CPU seconds, against 198 s for the 2 ps trapezoidal run. Gear at 20 ps gave 36.6 ps. A tighter trtol or reltol with a 100 ps largest step (42.4 ps and 42.7 ps), and breakpoints every 10 ps around the edges, were less accurate or slower.

Every transient of the pfdcp bench uses Gear with a 10 ps largest step, and the spur run, which reads millivolts of ripple rather than a small difference of charges, uses 20 ps.
