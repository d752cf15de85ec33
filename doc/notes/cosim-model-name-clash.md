# Co-simulation: a model named after a cell

The first run of the bench `behave` stopped before ngspice started with "schematic of ring: there is no file cells/ring.spice". The deck named the oscillator's .model `ring`.

signoff takes the last word of every X, M and N line as a subcircuit name, and `ring` is listed in library.cells, so the OSDI instance was read as an instance of the ring block.

The model is now `ring_osc`, and the next run of `behave` at tt went through. A deck must not give a .model the name of a listed cell.
