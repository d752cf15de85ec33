# Pump reference took microseconds to start

After the preset driver was given a source of 40 devices of 4 um by 2 um on pbias, the
bias bench at tt read 4.5 uA of ibias 430 ns after pd fell, against about 24 uA.

pbias starts at the supply in power-down and is slewed down by the reference amplifier
alone. About 3 pF of gate on that node against 1.5 uA of tail current gave roughly
0.5 V/us.

The devices on pbias were shortened (the preset source is now 4 x 10 um by 0.5 um), the
0.2 pF capacitor on pbias was removed, and the reference amplifier tail was raised to
about 6 uA. ibias is now within 0.6% of its final value 30 ns after pd falls, and within
0.1% at 80 ns, in a tt run with the preset held off.
