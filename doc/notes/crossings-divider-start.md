# Divider bench at slow and cold: count read during start-up

`make crossings` of 2026-12-21 ran the divider bench at ss, 1.71 V and -40 C and read 23 for M = 31 at 0.6 GHz, where every other crossing read 31. The divider chain has no reset, and its last cell can power up in an unused state. A scratch run of the same deck with 13 output edges showed intervals of 7.9, 11, 15 and 15 input periods before the count settled at 31 from the fifth edge on. The bench took its count between edges 4 and 6, which it had sized for up to three short intervals, so it averaged one start-up interval of 15 with one of 31.

The loop does not depend on the first intervals after power-up, because band search counts over 256 reference cycles after the sequencer starts. The bench now counts between edges 6 and 8 and runs two intervals longer. The same crossing run also left the toggle ladder's tl4 unmeasured at ss with low R and C (the divider stopped at one of the ladder's steps above the high clock, which the bench allows); the crossings script now keeps such a value as "none" in place of failing to read it.

The mended bench was run again at slow_cold and fast_hot_low (make crossings --only divider, 2026-12-21) and read every modulus right at both clocks, 31 for M = 31 at 0.6 GHz at slow_cold. Its runs at ss_rc_low and ff_rc_high were stopped before they finished, so doc/crossings.md holds the earlier bench's figures there (counts between edges 4 and 6, which read right at both).
