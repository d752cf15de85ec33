# Divider: late modulus at 1.9 GHz

With the modulus stepped 15, 16, 15, 16 by a kit flop behind eight buffers, the divider_seq bench at tt and a 1.9 GHz clock counted 8 in place of every 16. The pins settled 1.67 ns after the rising edge of out, and the chain read them 1.86 ns after that edge. The same bench with the scratch model set settled at 1.51 ns and counted correctly.

The first read of a divider cycle is the rising edge of the third cell's clock, four clock periods after the cycle starts, and out rises about 0.64 ns after that start. At 1.9 GHz this leaves about 1.6 ns for the logic's delay, the range-select gate and the setup of the third cell. mod4 lost that race, so the third cell still took its modulus input as forced high and ended the cycle after 8 periods.

Nothing in the chain was changed. The window grows by 4 clock periods less a fixed delay, so it is 2.0 ns at 1.5 GHz and 2.7 ns at 1.2 GHz. divider_seq then ran at 1.5 GHz, and it now runs at the ring's highest frequency at each corner (1.70 GHz at tt), where the late words of the bench settle 1.55 to 1.61 ns after out. The settling rule is given in the divider datasheet. Moving the rising edge of out earlier in the cycle would widen the window by about one clock period if the logic's delay must be met at 1.9 GHz.
