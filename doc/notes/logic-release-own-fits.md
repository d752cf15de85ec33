# Release cases set lost_lock on the bench's own fits

The first run of the logic bench on fits made in its own run at tt failed three release
cases (release_at_-0.3ns, -2.8ns and -5.3ns). After the planted slip of three divider
periods, lost_lock was set, where one slip must leave it clear. The other five release
phases passed, and the same testbench on fits from the committed tt ring table passed
all eight. The two fits lock in the same band (22) with the same pump code (17), and
their band tables differ by about 0.01%.

## Cause

A trace of release_at_-0.3ns showed the slip read correctly as the first failure, the
detectors cleared for 4 cycles and path A released. The first lock window after that
release, which starts at the release, then counted more than one edge away from 1024 and
was judged as the second failure, so the sequencer set lost_lock and searched again. At
these phases the first divider edge after the request falls before the falling edge that
releases A, so path A starts almost a whole period behind, and the acquisition can cost
the window a second edge. Whether it does turns on a few picoseconds of the loop's phase,
so a table change of 0.01% moved it.

## Fix

The first window after a rearm holds the acquisition from an arbitrary phase and is no
longer judged (ullfracn_sequencer, flag acquiring). A loop that keeps slipping still fails
the next window and restarts band search with lost_lock set, one window (20.5 us) later
than before. The cold start after calibration and the release after a LOAD are unchanged.
With the mend, the testbench passed all 35 cases on the same run's include.
