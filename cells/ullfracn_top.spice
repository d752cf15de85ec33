* ==========================================================================
* ullfracn_top.spice : analog top of the PLL
* ==========================================================================

.subckt ullfracn_top ref band4 band3 band2 band1 band0 pump4 pump3 pump2 pump1 pump0
+ trim4 trim3 trim2 trim1 trim0 preset1 preset0 pd clr_a clr_b
+ mod4 mod3 mod2 mod1 mod0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ div_clk clk_out vctl VDD VSS

* oscillator, its reference and output
xring   vctl band4 band3 band2 band1 band0 pd vco vcob ringi VDD VSS ring
xrref   pd ringi VDD VSS ringref
xbuf    vco clk_out VDD VSS buffer

* divider and retime pair
xdiv    vco mod4 mod3 mod2 mod1 mod0 div_clk first VDD VSS divider
xedge   vco first div_a div_b VDD VSS ullfracn_edge

* detectors, pump, bias and filter
xcore   ref div_a div_b pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0
+       preset1 preset0 pd clr_a clr_b
+       sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+       vctl VDD VSS ullfracn_core

* wire estimates
cwvco   vco   VSS 15f   $ ring to divider, retime clocks and buffer
.ends
