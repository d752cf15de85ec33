# Ring frequency followed the supply

The ring's starving mirrors took most of their current from a long nfet
whose gate sat at VDD, and the ring nodes swung from rail to rail. At tt,
band 13 with vctl held at 0.85 V ran 1.363 GHz at 1.89 V and 1.056 GHz at
1.71 V (review case R3-1), 2.5% of frequency for 1% of supply, so a band
chosen at one end of the supply range needed 0.64 V more vctl at the other.
The same device made the top bands rise 13% and band 0 fall 10% from -40 to
125 C.

The ring is now current-fed. Its three inverters run from a rail node that a
wide lvt PMOS feeds with 2.6 times the sum of a reference current and the
vctl current, and the rail voltage (1.2 to 1.4 V) is set by the inverters
themselves. The reference current comes from a block of its own, ringref, a
self-biased loop that holds the Vgs of an lvt nfet across a high_po resistor
and has its own start-up. Neither the current nor the swing follows VDD.

With an ideal current into the rail the ring moved -0.1% from 1.71 to 1.89 V
in a scratch transient at tt (band 15, vctl 0.85 V), so the taps and output
stages on VDD add almost nothing. The remaining supply sensitivity comes from
the rail source and the reference. The drift bench gives 0.32 to 0.39% of
frequency for 1% of supply at tt, ss and ff, and at most 6.6% of movement at
a fixed band and vctl between opposite corners of the supply and
temperature box.
