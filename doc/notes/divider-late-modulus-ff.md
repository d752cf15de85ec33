# Divider: late modulus words at ff and 2.62 GHz

The divider_seq bench at ff (1.89 V, -40 C) with a 2.62 GHz clock, the ring's highest ff frequency in its first design, miscounted 14 of 18 intervals of the late case and none of the early case. The run was `signoff sim signoff/ullfracn.toml divider_seq --corner ff` with the bench's ff clock set to 2.62 GHz.

The late register is clocked through eight kit buffers and stands for the slow end of the logic. At ff its words settle 1.26 to 1.32 ns after the rising edge of out. The chain first reads the new word four clock periods after the cycle start, which is 1.53 ns at 2.62 GHz, and out itself rises several flop delays after that start. The late words therefore arrive after the read, and the interval is counted with the old word.

Nothing in the chain was changed. The same bench with a 2.2 GHz clock at ff counted every interval of both cases (miscounts 0). divider_seq now runs at 2.2 GHz at ff, and the divider datasheet gives 2.2 GHz as the highest ring frequency at ff for which the modulus timing holds. A ring whose ff top stays above 2.2 GHz needs the logic to launch mod sooner at ff, or the out edge moved earlier in the divider cycle, which widens the window by about one clock period.
