# Ring bench: real next stages cost six times the CPU

The ring bench with the divider, three retime clock pins and the buffer with
its spine load on the ring output took 2197 CPU seconds at tt for 32 bands
at five vctl values, against the 6 minutes a corner that CI allows it. Each
point took about 13 s, most of it in the divider and the spine buffer, which
switch at every ring edge.

The sweep now takes every band at 0.5, 0.85 and 1.2 V, which is all that the
range, overlap and band search need, and adds four more vctl values only in
the two bands that hold 0.6 and 1.2 GHz. Each point runs three cycles to
settle and seven to measure, with about 50 steps a cycle at the fast corner.
