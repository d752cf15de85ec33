# Noise budget: the kick run with the ring's next stages was slow and scattered

The noise budget's kick run of N.F 23.99 in the model bench at tt (`signoff sim signoff/ullfracn.toml model --corner tt`) took about 440 CPU s. It held the ring with its real next stages (divider, retime pair and dummy, buffer and spine) for 262 cycles at 200 steps a cycle. The operating points of its noise run fell back on gmin and source stepping at every bias point.

The sensitivities read from that run were scattered: neighbouring kicks at phases 0.06 of the cycle read +2413 and -796 fs/fC, and the rms over 40 kicks was 1701 fs/fC. The divider switches once every 16 ring cycles, and its load steps on the ring's output taper move the edges between two kicks by more than one kick does.

The kick and noise runs now hold the ring without its next stages, which hang behind its two-stage output taper, and take 24 kicks. The same word at tt then read a smooth curve, from -528 fs/fC late in the cycle to +1483 fs/fC at mid-cycle, with an rms of 902 fs/fC, and a free-running period of 832.9 ps against 833.3 ps with the loads. The kick runs of both words and their noise runs took 188 CPU s together. The device noise is unchanged, since only devices of the ring itself are counted.
