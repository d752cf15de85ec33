* ==========================================================================
* ullfracn_core.spice : reference-rate part of the PLL
* ==========================================================================
* The two detectors, the split pump, its bias and the filter: everything of
* the loop that switches at the reference rate. ullfracn_top adds the ring,
* buffer, divider and retime pair around it; the loop bench's settling run
* puts behavioural oscillator and divider around it instead.

.subckt ullfracn_core ref div_a div_b pump4 pump3 pump2 pump1 pump0
+ trim4 trim3 trim2 trim1 trim0 preset1 preset0 pd clr_a clr_b
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ vctl VDD VSS

* detectors
xpfda   ref div_a clr_a up_a upb_a dn_a dnb_a VDD VSS pfd
xpfdb   ref div_b clr_b up_b upb_b dn_b dnb_b VDD VSS pfd

* split pump, bias and filter
xcp     up_a dn_a up_b dn_b
+       sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+       pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0
+       ibias cpout VDD VSS cp
xbias   pd preset1 preset0 ibias vctl VDD VSS bias
xflt    cpout vctl VSS filter

* wire estimates
cwref   ref   VSS 8f    $ reference to both detectors
.ends
