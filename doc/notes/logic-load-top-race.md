# The LOAD from the top of the range read the old lock

In the first CI run with both the rewritten gain unit and the pipelined datapath, the
logic bench's case load_24_to_15.5 failed 9 checks: no band search, band 27 kept, and a
check of the lock at 15.5 made while the sequencer was still searching (CI run of
2026-12-22 on commit 1e6c942). The same case passed on the gain unit alone.

## Cause

The case waited for lock straight after its LOAD. After an out-of-band LOAD, locked stays
set until the band test on the new word has run and band search starts, 2.3 us later,
unless the lock detector sees a slip first. Without the pipeline the new N reached mod at
once, the slip cleared locked 0.18 us after the LOAD, and the wait began from an unlocked
loop by a margin of 10 ns. With the pipeline the new N reaches mod 10 divider edges later,
the slip came at 0.44 us, and the wait returned at once on the lock to 24.0 (Icarus run of
the case alone on that run's fits, with a monitor on the sequencer's state).

## Fix

The case now waits for band search to start after the LOAD, checks there that locked is
clear, and then waits for the relock, so it no longer depends on when a slip is seen. All
of its other checks are kept. Run alone on the same fits, it passes its 43 checks.
