# Pump table indexing slip caught by the logic bench

The pump table was written with one value in all 16 entries, so a lookup of the wrong
entry read the same value and passed every case. The table is now written with a
distinct entry for each band pair (16 + 7p mod 16 for pair p), and each check reads the
entry that the band selects.

A slip was planted once, outside CI, in a copy of the logic: the sequencer read the
entry at band[3:0] in place of band[4:1]. The logic testbench, compiled against that copy
with the fits of a clean run of the bench at tt, gave 47 failed checks against the clean
run's 3, in 26 cases. The checks that caught it were the pump code against the rule on
the logic's own counts (check_lock and step_in_band), the pump code against the span
that each set states (every cold start), and table_code, where the code with gain
calibration off must equal the entry that the band selects.

The slip is not a [[fault]] of the sign-off configuration.
