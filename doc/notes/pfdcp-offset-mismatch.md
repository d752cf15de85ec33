# Static offset with mismatch exceeds 80 ps

The pfdcp bench (schematic, tt, ss and ff, eight mismatch samples each) misses the specification's 80 ps offset before trim in 9 of 24 samples: 4 at tt (worst 117.2 ps), 3 at ss (worst 167.9 ps) and 2 at ff (worst 93.8 ps). The nominal offsets are +31.7, -1.6 and +57.6 ps. Two ss samples also stay above 20 ps after trim, because their offset lies beyond the trim range.

The offset comes from the pump's buses, not from the detectors. Between pulses a bus sits at the dump node plus the drop of its dump gate. When its pulse connects it to out, it must move to out plus the drop of its out gate, and the charge for that step (the bus capacitance times the step) is taken from the pulse and later returned to dump. The UP and DN steps cancel only if dump equals out. In ss sample 2 the dump node sits 57 mV below out, because the idle cells' DN current exceeds their UP current by 5.6 uA and the dump follower's output is its own diode-connected input device, which moves by that current over its gm. The UP A bus then steps by 132 mV at the start of its pulse. In tt sample 4 dump sits 10 mV above out, but the UP A bus idles 205 mV above out and the DN A bus 82 mV below it, so the two gates' drops no longer match.

Detector B switches the B buses every cycle even with no cell on path B. Holding it cleared moved the offset from +31.7 to about +9 ps at tt with nominal devices (from the net charge at zero phase), from -117.2 to -9.5 ps in tt sample 4, and from -167.9 to +104.2 ps in ss sample 2. How the idle B buses carry that much charge was not isolated.

The pump was not changed here, because it is the block that is drawn and a new dump buffer needs its own pump bench and layout. A dump buffer with a low output impedance (a second stage inside the feedback loop), out and dump gates whose drops match at the bus current, and a detector B held cleared while no cell is on path B are the changes to try, in that order. The rows offset and offset_trimmed stay unmet until then.
