# Model: the spur reading took the settling tail for a tone

The first spur reading fitted a sine with an offset and a slope over 3 us of
output phase and searched from 0.3 MHz up. On a synthetic record with a
single 3 ps tone at 0.5 MHz it returned 7.7 ps at 0.3 MHz, 8 dB too high, and
in a 1 us model run at 23.99 it returned -25 dBc at 0.3 MHz, which was the
tail of the loop's settling.

Cause: below about 1.5 cycles in the record a sine is nearly a low-order
polynomial, so once the trend is removed the fit divides a small residue by a
small basis and its amplitude means nothing.

Fix: the record is 4 us after 1.2 us of settling, the trend is quadratic, and
a frequency is left out of the search when the trend takes up more than half
of its sine. The band starts at 0.4 MHz (1.6 cycles), below the 0.5 MHz of
23.99 and 12.01, and a band that starts lower than the record can read is
refused. The test cases in tests/test_model.py hold a tone at 0.5 MHz under a
40 ppm frequency offset and an 8 ps decaying tail to within 0.3 dB.
