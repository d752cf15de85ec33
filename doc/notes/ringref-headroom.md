# Ring reference: mirror out of saturation at 1.71 V

The first ringref had its PMOS mirror at 8 um by 2 um and a narrow nfet
follower. Its operating point at tt showed node b, the drain of the copying
PMOS, within 0.2 V of VDD: the mirror left saturation, the loop lost its
gain, and iref rose 17% from 1.71 to 1.89 V with the output held at 1.0 V.

The PMOS pair needs about 0.8 V of Vsg at the loop current, and b sits at
the Vgs of the resistor nfet plus that of the follower, so at 1.71 V little
was left for the copying device. The follower is now an lvt nfet 32 um wide
(b near 1.4 V), and the mirror devices are 64 um by 4 um, so that they stay
saturated with 0.3 V across them. iref then moved 1 to 2.5% from 1.71 to
1.89 V at the three temperatures, in scratch operating points at tt.

A second attempt to cut the process spread put a PMOS diode under the
resistor nfet, so that the current would follow the sum of an nfet and a
PMOS threshold and rise at ss. It raised b above 1.6 V, the mirror stopped
at VDD at every corner, and the idea was dropped. The spread is covered by
the band bank instead, as the note on the band range at the process corners describes.
