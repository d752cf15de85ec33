# Bias amplifiers carried a systematic offset

The preset levels settled 10 to 25 mV low, and the pump reference carried a 5 mV error at
its 0.425 V input, in tt transients of the bias block.

Both amplifiers had regular NMOS mirror loads, whose diode sat at 0.8 to 0.93 V while the
output node worked near 0.5 to 0.64 V. With a gain of about 20, that difference appeared
as an input offset, doubled at vctl by the 1:2 sense divider.

The mirror loads are now lvt devices of 2 um by 1 um, so the diode and the output sit
within about 10 mV of each other, and the sense divider switch was widened to 2 um to take
its 0.9% ratio error out. The bias bench at tt reads 0.499, 0.850 and 1.202 V.
