# Mean modulus over 4096 cycles misses 1e-4

The mean of M over 4096 divider cycles was required to equal N.F within 1e-4. At N.F = 12.03 in cancel mode the reference model gave 12.029785 against 12.029999, an error of 2.1e-4, so the check failed (pytest, test_mean_modulus_equals_ratio, first run).

The datapath was not at fault. The sum of M over K cycles differs from K times N.F by the phase left at the end of the window, which is the residue plus the MASH error and can approach one period. The error of the mean is therefore bounded by 1/K, which is 2.4e-4 for K = 4096.

The test now checks 1e-4 over 16384 cycles (bound 6.1e-5) and the bound 1/4096 over 4096 cycles. Both hold at every N.F tested.
