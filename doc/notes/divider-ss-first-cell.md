# Divider: first cell misses its extra period at ss and 1.9 GHz

The divider bench at ss (1.71 V, 125 C) with a 1.9 GHz clock counted 16 for M = 15 and 32 for M = 31, while M = 8, 16 and 24 were right. At 0.6 GHz every modulus counted correctly at ss. The run was `signoff sim signoff/ullfracn.toml divider --corner ss`.

The moduli that fail are those with mod0 set, so the first cell never divides by 3. Its flop b must see the modulus input from the second cell within one clock period of the edge that raised its own output. That path held the first cell's flop a and clock buffer, the second cell's flop e and output inverter, and a stack of three devices in the first cell's flop b. A scratch deck of the chain alone at ss and 1.5 GHz measured 254 ps from the clock to c1, 196 ps from c1 to m1 and 101 ps from m1 to the fall of the first cell's b input node, 551 ps in all against a 526 ps period at 1.9 GHz.

The second cell's flop e was replaced by a latch that is open while its clock (c1) is low. The first cell reads m1 only at the edge after c1 rises, and c1 is then high, so the latch holds the value that the flop would have taken. The new value is ready one period of the first cell's clock or more ahead of the read, and the second cell's clock-to-output delay has left the path. What remains is the first cell's own loop from the clock through flop a into flop b, the same path that any toggle flop has.

With the latch, the same scratch deck counted 8, 15, 16, 24 and 31 at 2.4 GHz at ss, 2.9 GHz at tt and 3.4 GHz at ff. The divider and divider_seq benches give the figures of record in the divider datasheet.
