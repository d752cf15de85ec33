# Retime pair and detectors: A/B skew with mismatch far over 8 ps

The plan allows at most 8 ps of A/B skew with mismatch, from the divider through the retime pair and detectors to the pumps. The skew run of the block figures in the model bench (`signoff sim signoff/ullfracn.toml model --corner tt --samples 5 --out /tmp/spur/run1`, schematic, 2026-12-21) read 0.73 ps with nominal devices and 14.54, 36.11, -0.98, 12.71 and -44.41 ps in samples 1 to 5. Five scratch draws of the same deck without signoff's .spiceinit read 33.8, 46.2, -60.7, 25.9 and -10.9 ps.

Split at the retime outputs and the detector outputs, the retime pair gives up to 32 ps of it in the bench's samples and 45 ps in the draws, and the detectors up to 14 and 21 ps. The figures of every sample are in the note on the fractional spur over -35 dBc, Section 4.2.

The retime flops are minimum-size TSPC flops. Their clock is the oscillator node, whose edge takes about 320 ps from 10 to 90% at 1.2 GHz in the skew deck, and a slow edge turns the threshold mismatch of the clocked devices into tens of ps. The detectors' flops are the kit's dfrtp_1.

A shared inv_1 and inv_4 clock buffer ahead of the three retime clocks (scratch netlist, attempt 2 of that note) brought the largest skew of the draws down to 21.3 ps, but moved the nominal skew to -18.2 ps and was not kept. The skew of the UP pulses, from the reference through the two detectors' other flops, reached -14.87 ps in sample 5 (scratch run on the bench's own sample), and the bench now measures it beside the DN skew.

No fix is made. The skew is one of the two large parts of the fractional spur in the mismatch samples.
