# Poly resistors silent with the .lib models

A scratch noise deck that included the kit through its .lib file at tt held one res_high_po_1p41 (6.1 kohm) and one nfet into a held node. Its output noise equalled the nfet's alone, so the resistor added nothing, while the generic res_high_po with w=1.41 added its 4kT/R of 1.7 pA/rtHz. With the model set that signoff includes (the header of the model bench's ss run), both forms add their 4kT/R.

The fixed-width models of the .lib set give the resistance as an expression of the terminal voltage, which ngspice's .noise treats as noiseless. The filter's R1 and R3, the pump reference's resistor and the ring's degeneration resistor are of that kind.

The model bench uses the netlist and header that signoff gives, and fails when the filter's noise on vctl below 100 kHz is under 2 nV/rtHz, so a silent model set stops the bench instead of lowering the jitter.
