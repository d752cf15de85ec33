# Reset check reported unknown outputs that were known

The datapath testbench checks 1 ns into reset that mod and sel hold no X or Z. Written as `$isunknown({mod, sel})`, the check failed under Icarus 13 although mod was 10000 and sel was 0000 at that time. Each operand tested on its own returned 0. A small module with the same two outputs did not show it, so the cause inside Icarus was not found.

The testbench now tests mod and sel separately. Three planted faults (sel on the rising edge of ref_clk, the mod register without reset, the MASH second-stage carry held at zero) each made the run fail, the second through this reset check.
