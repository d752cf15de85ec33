# Static offset with mismatch exceeded 80 ps

The first full pfdcp run (schematic, tt, ss and ff, eight mismatch samples each) missed the specification's 80 ps offset before trim in 9 of 24 samples: 4 at tt (worst 117.2 ps), 3 at ss (worst 167.9 ps) and 2 at ff (worst 93.8 ps). The nominal offsets were +31.7, -1.6 and +57.6 ps. Two ss samples also stayed above 20 ps after trim, because their offset lay beyond the trim range.

Most of the spread came from the pump's dump follower. Between pulses a bus sits at the dump node plus the drop of its dump gate, and when its pulse connects it to out it must move to out plus the drop of its out gate. The charge for that step is taken from the pulse and returned to dump later, and the UP and DN steps cancel only if dump equals out. The follower's output is its own diode-connected input, so the idle cells' UP-DN difference moves dump by that current over gm. In ss sample 2 the idle DN current exceeded the UP current by 5.6 uA, dump sat 57 mV below out, the UP A bus stepped by 132 mV at the start of its pulse, and the charge slope read 64.7 uA against an Icp of 82 uA.

The follower's tail and widths are now eight times the first sizing (cells/cp.spice). In scratch runs of the offset decks on the first run's netlists of those two samples, with only the follower changed (junction areas left as they were), ss sample 2 moved from -167.9 to +55.8 ps (+75.9 ps at four times) and tt sample 4 from -117.2 to +25.0 ps. The second full run, with the follower in cells/cp.spice, read -11.7 ps for ss sample 2, so a sample of the same seed is not the same chip once the netlist changes, and the two runs' samples should not be compared one by one. The tail draws about 250 uA more at tt.

The nominal offset and its spread over corners come from the out gates. Their NMOS is 4 um and their PMOS 8 um, so their channel charges do not cancel when a gate opens and closes, and detector B switches its idle buses every cycle even with no cell on path B. Holding detector B cleared moved the nominal tt offset from +31.7 to about +9 ps (from the net charge at zero phase). Widening the out-gate NMOS to 7 um moved it from about +32 to -24.8 ps (one run with the new follower). That change was not taken, because ss, ff and the samples were not run with it and it moves the bus drops of the drawn pump. An out-gate NMOS near 5.7 um, checked at every corner with samples, is the next step.

With the new follower the second full run meets both rows at every corner and sample: the worst offsets before trim are 57.9 ps (tt), 46.5 ps (ss) and 79.9 ps (ff sample 1), and the worst after trim 10.2 ps. The nominal offsets are +38.0, +4.8 and +60.8 ps, so ff meets 80 ps by 0.14 ps and the out gates are still to be balanced.
