# Mismatch sample changed from one deck to the next

The kit draws each device's mismatch (AGAUSS in its instance parameters) in the order in which ngspice expands the netlist. The first pfdcp decks placed the detectors, pump and bias at different points: the static deck held only the pump and bias, and the charge decks put the clock buffers ahead of the detectors. One sample was therefore a different chip in each deck.

It showed in tt sample 2 (pfdcp bench, schematic, two samples). The trim leaks of the static deck predicted -7.1 ps at trim code 24, and the trimmed charge run read +20.4 ps. The offset of sample 1 also changed from -21.4 ps to +27.5 ps once the order was changed, with the same seed.

Every deck now starts with the detectors, pump and bias in the order of ullfracn_core (python/ullfracn/pfdcp.py, detectors_and_pump), and the static deck keeps both detectors in place, cleared, with the pump pins driven by sources. After the change the predicted and measured trimmed offsets of a sample agreed within about 3 ps, as they do with nominal devices. The model bench must keep the same order if it builds decks of its own around block_figures.
