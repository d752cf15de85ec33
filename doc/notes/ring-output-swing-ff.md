# Ring output swing at ff, 125 C and 1.89 V

The drift bench at ff stopped at its first band search: band 31 at vctl
0.85 V, 1.89 V and 125 C gave no rising edge through VDD/2 at the ring
output, whose swing reached only 0.90 V.

The taps that square the ring's swing up run from VDD, and their input high
level is the ring rail, about 1.1 V at that corner. With 1.89 V on the
supply the tap PMOS still had about 0.8 V of gate drive against a low ff
threshold at 125 C, so t3 never went fully low and the output driver, loaded
by the divider, three retime clocks and the buffer, could not swing at
1.8 GHz.

The tap and dummy PMOS devices are now hvt, and the output driver is 3 um by
1.5 um. In a rerun of that point the output crossed VDD/2 on every cycle at
1.81 GHz.
