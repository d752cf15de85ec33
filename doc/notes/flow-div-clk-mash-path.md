# The div_clk domain cannot run at 273 MHz at the slow corner

div_clk is constrained at 3.663 ns, the ring's top frequency at the fast corner (2.183 GHz)
over the divider's smallest built modulus (8). In one div_clk cycle the datapath goes from
the MASH accumulators through both 21-bit stage sums in series, the carry sum y, the fine
step and the phase accumulator's sum to the modulus encoder's saturation and the mod
register. After the clock tree this path took 16.1 ns at the slow corner (ss, 100 °C,
1.60 V) and 5.3 ns at the fast corner (ff, -40 °C, 1.95 V), so the worst setup slack was
-12.2 ns and -1.3 ns, and the flow gave a minimum div_clk period of 15.35 ns (65 MHz)
(scratch run of the flow up to 4_cts.odb, placement parasitics).

Attempts:

1. The platform's ripple adder map was dropped (note "The kit's adder map left the gain fit too slow for
   ref_clk"). That took the path
   from 22.7 to 17.9 ns before placement, which fixed ref_clk but not div_clk.
2. The logic's own smallest modulus (11, so 198 MHz or 5.04 ns) was considered in place of
   the divider's 8. It moves the requirement by 1.4 ns against a shortfall of 12 ns, so it
   would not meet the row either, and the clock stays at the divider's limit.
3. The repair in the flow (sizing, buffering and swapping after placement, the clock tree
   and global routing) took about 1.8 ns off and cannot remove 40 levels of logic.

No constraint or flow setting can meet the row while the path stays in one cycle. The mend
lies in the RTL: the MASH output must be registered, or the two stages pipelined, with the
modulus and residue latency matched to the divider as MOD_LATENCY already does for a
late divider, and the logic testbench run again. At lock div_clk runs at 50 MHz, and the
path meets 20 ns at both corners.
