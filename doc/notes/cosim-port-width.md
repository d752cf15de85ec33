# Co-simulation: d_cosim drops output bits above 31

The cold-start wrapper first returned its 41 outputs (sel, div_a, div_b, band, pump, trim, preset, pd, clr_a, clr_b and the three status flags) as one vector. Every bit above bit 31 (preset, pd, clr_a, clr_b and the flags) read low or toggled at random.

The shim that vlnggen compiles into the library tests each output bit with `1 << i` on an int, which is undefined beyond bit 31.

The wrapper now has two output vectors, pins_out (sel, div_a, div_b, 18 bits) and codes_out (23 bits), and the deck lists them in that order, which is the order of the shim's outputs.h. No port of a verilated model wrapper may be wider than 32 bits.
