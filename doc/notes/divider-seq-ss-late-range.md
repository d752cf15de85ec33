# Divider: late step across the range boundary at ss

The first divider_seq bench at ss (1.71 V, 125 C) with a 1.5 GHz clock miscounted 6 of 24 intervals. All six were in the case where 15 and 16 alternate and the modulus is launched late, which counted 8 and 18 in place of 16 and 15. The early 15-16 case and both 24-23-25 cases counted right. The run was `signoff sim signoff/ullfracn.toml divider_seq --corner ss` on the chain before its second cell was changed. The first cell was not the cause, because the early cases, with 15, 23 and 25 setting mod0, counted right.

In that case the late sequencer (eight kit buffers, a kit flop and a buf_2) settled mod4 2.18 ns after the rising edge of out, and the third cell's clock first rose 2.34 ns after that edge. The range-select gate and the setup of the third cell need more than the 0.16 ns left, so the chain read the old mod4 and counted the whole interval in the old range.

The late case of that bench settled 1.67 ns after out at tt, beyond the slow end of the logic (1.5 ns). The bench now launches each word 150 ps after a register clocked through the same eight buffers and drives it with a kit buffer, so the late words settle 1.55 to 1.61 ns after out at tt and 1.93 to 2.00 ns at ss, and divider_seq counts every interval at ss. Nothing in the chain was changed for this case. At ss and 1.5 GHz the logic must therefore settle mod within about 2.0 ns of out, and words at 2.18 ns are too late, so the margin is small. The divider datasheet gives this window.
