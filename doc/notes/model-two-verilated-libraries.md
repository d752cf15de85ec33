# Model: a second verilated library in the deck stays silent

The first model deck held two d_cosim instances, each with its own verilated
library: model/divider_model.sv as divider.so and a wrapper of the datapath as
logic.so. In a 200 ns run at tt with a fixed oscillator fit, the oscillator
and its bridge toggled, but neither library drove an output: div_a, div_b,
mod and sel stayed low, so detector A gave one UP pulse that never ended and
vctl ran to 1.85 V within 0.2 us.

Cause, as far as was checked: both libraries are built by vlnggen from the
same shim and export the same names, and d_cosim opens them with RTLD_GLOBAL,
so the second one binds to the first one's code (the same mechanism as with
two Icarus instances). Each library alone works, and the behavioural loop
bench runs divider.so beside an Icarus datapath.

Fix: the divider, the retime pair and the datapath are joined in one wrapper,
model/digital_model.sv, verilated into one library (logic.so). mod no longer
leaves the library, so it needs no bridge. The same run then locked within
0.2 us. A deck can therefore hold at most one verilated library, as it can
hold at most one Icarus instance.
