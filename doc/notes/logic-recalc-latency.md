# Pump code checked before the in-band recomputation ended

After the fit arithmetic was moved onto one serial multiplier, the logic bench case
write_orders_top failed twice: after each in-band LOAD the pump code was the one of the
previous word (14 against 12 at N.F 23.5, 12 against 14 at 24.0).

The logic was right. The band test and the new code now take about 130 reference cycles
(2.6 us) instead of 16, and locked stays set meanwhile, so the bench read the code while
the sequencer was still in RECALC. The bench now waits for RECALC to end before it checks
a locked loop. The loop runs on the old code for those 2.6 us after an in-band LOAD, which
the relock time in the model includes when the whole logic is co-simulated.
