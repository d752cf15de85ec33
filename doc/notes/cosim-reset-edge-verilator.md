# Co-simulation: the verilated logic misses a reset held from time zero

The first cold-start deck with the whole logic (model/ctrl_model.sv) held rst_n low from time zero to 1 ns, as the model decks do for the datapath. In a 1 us run at tt the pump code read 0 where the reset value is 16, the preset code toggled, and clr_a and clr_b stayed low, so detector A gave a pulse that never ended. The run took 136 000 time points a microsecond, every one of them at the 5 ps pulse step.

The logic resets on the falling edge of rst_n (asynchronous reset in every always_ff block). A level that is low from time zero gives Verilator no edge, so the registers kept their initial values.

The cold-start deck now starts rst_n high and pulls it low from 0.2 ns to 1 ns. The next 1 us run read pump code 16, preset 2 (0.85 V) after power-up and both detectors held clear, and took 8 700 time points.
