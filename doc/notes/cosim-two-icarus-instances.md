# Co-simulation: a second Icarus instance in one ngspice run

A scratch deck with two d_cosim instances on Icarus, one for the datapath and one for a divider model, stopped at the first step with "This VVP simulation has already run and can not be reused". Giving the second instance its own copy of libvvp.so through lib_args ended in an assertion in codespace_init. A Verilator instance beside the Icarus one then crashed with a segmentation fault while both instances kept the default irreversible=1.

libvvp keeps its simulation in global state, and d_cosim opens simulation libraries with RTLD_GLOBAL, so the copy still binds to the symbols of the first. cm_irreversible takes a different number for each instance.

Only the datapath runs on Icarus, and a deck holds at most one datapath_cosim instance. The divider model of the behavioural loop is verilated (build_divider in python/ullfracn/build.py) and its d_cosim instance carries irreversible=2. The loop bench `behave` at tt showed the fix.
