# Trim code from the mean step overshoots with mismatch

The first trim code was 16 less the untrimmed offset over the mean trim step, the leak from code 0 to code 31 over 31 steps. In the pfdcp bench at tt with two mismatch samples, sample 2 read an untrimmed offset of -52.2 ps and a mean step of 6.80 ps, so the code was 24. The trimmed run read +20.4 ps, which misses the specification's 20 ps after trim.

The trim steps are binary groups of one 0.42 um unit (cells/cp.spice), and the group of 8 units that code 24 switches off carried about a third more than 8 mean steps in that sample. Narrow long devices match poorly, so a binary code cannot be trusted to the mean step.

The static run now reads the leak of each bit alone (the leak with that bit cleared, less the leak with every bit set), and the code is the one whose summed bit leaks best cancel the offset at the measured charge slope. The bench prints the predicted figure (offset_trim_expected_ps) beside the one the trimmed run reads. In the last full run (tt, ss and ff, eight samples each) every sample lies within 10.2 ps after trim. Part of the first miss was also the draw order of the mismatch, which the note on that subject describes.
