# Ring rail source at its knee

With the rail source xsrc at 4 um by 4 um, m=52, the ring moved 4.9% from
1.71 to 1.89 V at tt (band 15, vctl 0.85 V, scratch transients), twice what
the reference alone gave. At 1.71 V xsrc had only about 0.4 V across it, near
the knee of a long lvt PMOS at that current, so its output current still
followed its Vds. A longer device with the same width did not help.

Doubling the width (m=104) lowers the overdrive, and the same run moved
2.9%. A cascode would need about 0.2 V more than the 1.71 V supply leaves
above the 1.3 V rail, so it was not used. The gate node of xsrc and xdio
then carries about 13 pF of gate capacitance, which puts a pole near 40 MHz
in the path from vctl to frequency, far above the loop bandwidth.
