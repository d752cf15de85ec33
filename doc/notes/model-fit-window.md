# Model: a quadratic over the whole control range misses the lock slope

The loop bench at tt (`signoff sim signoff/ullfracn.toml loop --corner tt`)
gave model_error_pct = 22.7 against the row's limit of 20%. The model's
overshoot was 114 ps against 110 ps in the settling run, and it settled within
10% at 0.54 us against 0.44 us.

Cause: the model's oscillator law was a least-squares quadratic over the
tuning table from 0.5 to 1.2 V. The ring's curve bends more than a quadratic,
so the fit's slope at the lock point (0.854 V) was 438 MHz/V against 481 MHz/V
in the table, and the model's loop gain was 9% low. With the model started
from the settling run's measured lead (1.042 ns, not the nominal 1 ns) the
figure stayed at 22.7%.

Fix: the law is fitted over 0.7 to 1.0 V only, where lock and the relock step
lie (slope 475 MHz/V), and its largest error over 0.6 to 1.1 V is printed. The
gain calibration reads the ring's own frequencies at 0.5, 0.85 and 1.2 V rather
than the fit. The loop bench at tt then gave a model peak of 104.3 ps at 0.38 us and
settling at 0.40 us, against 109.9 ps at 0.38 us and 0.44 us in the settling
run, so model_error_pct = 9.1.
