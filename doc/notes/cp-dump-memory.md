# Pump charge remembered the previous cycle

In the pfd bench at tt, with a 2 pF dump capacitor and a follower of two cell currents,
a zero-phase cycle that followed a 1 ns UP cycle delivered 4.2 fC less than one that
followed a zero cycle, and 3.7 fC more after a 1 ns DN cycle. The zero-phase charge
itself read -5.4 fC (-58 ps).

During the part of a pulse where only one side reaches out, the other side's bus empties
into dump. A 1 ns pulse at 94 uA moved dump by 47 mV, and the follower had not pulled it
back before the next pulse, so the buses changed over with a step and shared charge with
out.

The dump capacitor is now 6 pF and the follower tail six cell currents. A short run of
the same bench on a copy of the netlist gave -2.0 fC after the UP cycle and -4.2 fC at
zero phase. The bench figures in the detector note come from the final netlist.
