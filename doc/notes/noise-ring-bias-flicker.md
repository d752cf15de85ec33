# Ring noise set by the bias mirror's flicker

The model bench at tt (schematic, estimate) gave the free-running ring an L(1 MHz) of -86.7 dBc/Hz at 1.1995 GHz and a 1/f^3 corner of 82 MHz, against the plan's budget of -95 dBc/Hz and 5 MHz. The ring alone then takes 9.6 ps of the 10.8 ps of integrated jitter at N.F 23.99, and 11.7 ps of 13.0 ps at 18.3, where the same phase noise is worth more time. The jitter row (12 ps) is therefore missed at tt at N.F 18.3.

The per-device spectra of the noise run put the bias network first: the nfet diode xndio (2 x 1 um, four fingers), the floor device xfl, the pfet diodes xdio and xpm, and the control device xvi, in that order. Their flicker moves every starving device of all three stages together, so it adds in phase and reaches the output through the mean of the impulse sensitivity, as a frequency modulation. A cross-check that refers the same devices' noise to vctl and multiplies by Kvco gives -85.5 to -94 dBc/Hz at 1 MHz, depending on the bias point used.

No fix is made here. The ring is being redesigned, and the remedy belongs there: larger gate area in the mirror diodes, and a low-pass RC on vbp and vbn so that the mirror's noise above a few kHz is not copied into the stages.
