# Divider: first cell misses its extra period at ss and 1.9 GHz

The divider bench at ss (1.71 V, 125 C) with a 1.9 GHz clock counted 16 for M = 15 and 32 for M = 31, while M = 8, 16 and 24 were right. At 0.6 GHz every modulus counted correctly at ss. The run was `signoff sim signoff/ullfracn.toml divider --corner ss`.

The moduli that fail are those with mod0 set, so the first cell never divides by 3. Its flop b must see the modulus input from the second cell within one clock period of the edge that raised its own output. That path holds the first cell's output flop and clock buffer, the second cell's flop e and inverter, and a stack of three devices in the first cell's flop b. At ss it is longer than 526 ps.

No fix has been made yet. The highest clock at which the chain still counts at ss has not been searched, so it is not known whether it reaches 1.25 times the ring's highest ss frequency. The likely fix is a faster path from the second cell's flop e to the first cell (wider flop e and clock buffer in the second cell, or the first cell's b input taken from an earlier node).
