# Trim leak came out four times too large

The first trim used a trim diode 8 um wide and step devices 0.42 um wide at the same
length, for a ratio of 1/19. With trim at code 16 the net leak was about 2.7 uA instead
of zero, seen as a constant difference between the UP-only and DN-only currents of a pump
operating point at tt.

Narrow sky130 devices do not scale with width in weak inversion, so the 0.42 um steps
carried far more than 1/19 of the diode current, and the fixed sink, of another size,
did not cancel them.

Every trim device is now the same 0.42 um unit: the diode is 16 units, each step is a
multiple of the unit, and the fixed sink is the same device as the one feeding the diode.
The cp bench at tt reads a zero of 0.6 ps at code 16 and a step of 7.3 ps.
