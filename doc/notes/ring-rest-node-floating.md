# Floating ring node in the power-down state

The first rest state held n1 high and n3 low and turned both mirrors off. The operating point of the ring_start bench at tt showed n2 at 1.47 V with no device driving it, because its stage's pull-down path runs through the starving nfet, which was off.

A small nfet now pulls n2 low while pd is high, so every ring node is defined. With the pull-ups off no device fights another, and the ring draws 3.3 nA with pd high.
