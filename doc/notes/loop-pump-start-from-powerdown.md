# Loop: pump replica unsettled after power-down

The first tt runs of the transistor loop released pd 0.5 ns into the run, as
the sequencer would. The loop then drove vctl the wrong way. A DN pulse of
1.3 ns on path A raised the pump output by 8 mV instead of lowering it, and
vctl rose from 0.850 to 0.889 V in 100 ns while the divider led the reference
by 1 to 3 ns.

The cause was the pump's replica loop and its dump follower, which start from
the power-down state. After 70 ns the DN bias (vbn) was still at 0.23 to
0.29 V, so the DN sources were nearly off, and the dump node had drifted to
1.21 V against 0.85 V on the output. The same pulses on the pump with its
bias settled from the operating point gave the right charge.

The loop bench now starts from the operating point with pd low, so that every
bias is settled at t = 0, and kicks the ring by holding one stage node low for
the operating point only. Start-up from power-down belongs to the sequencer,
which waits for the pump before it releases the loop; its bench is not built.
