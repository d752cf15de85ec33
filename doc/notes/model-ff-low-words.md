# Model: at ff the low words cannot be calibrated

The model bench at ff (`signoff sim signoff/ullfracn.toml model --corner ff`)
stopped on N.F = 12.01: the gain calibration counted 1131 divider edges at
0.5 V and 1504 at 1.2 V, so the target of 1024 lies outside the band and the
calibration fails, as the logic would flag with cal_fail.

Cause: the ring's lowest band starts at about 0.663 GHz at ff, above the
600.5 MHz of 12.01 (and the 609.4 MHz of 12.1875). It is the range_low miss
of the ring bench, seen through the model.

Fix in the bench: a word that the calibration refuses is not run, the bench
prints every other figure, leaves frac_spur_dbc out and exits non-zero, so
frac_spur_corners stays unmet at ff until the ring covers 0.6 GHz there. No
fix in the model itself.
