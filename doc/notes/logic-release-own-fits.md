# Release cases set lost_lock on the bench's own fits

The first run of the logic bench on fits made in its own run at tt failed three release
cases (release_at_-0.3ns, -2.8ns and -5.3ns). After the planted slip of three divider
periods, lost_lock was set, where one slip must leave it clear. The other five release
phases passed, and the same testbench on fits from the committed tt ring table passed
all eight.

The two runs locked in the same band (22) with the same pump code (17), and the
calibration counts differed by one edge (892 against 893 at preset 1). Putting the
committed table's pump current, preset levels or filter into the run's include, one at a
time, left the failure in place, so the difference lies in the band tables. The cause
inside the lock detector's window sequence after the release was not found.

The three cases stay in the bench as listed misses, and logic.failures reads 3 until
they are mended.
