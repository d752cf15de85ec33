# Co-simulation: pre_ commands are lowered in case

The behavioural loop must compile osc.osdi before ngspice reads the circuit, so the build runs from a pre_shell line. With `pre_shell env PYTHONPATH=... python3 -m ullfracn.build osc` the build failed with "No module named 'ullfracn'", and pre_osdi then found no file (scratch deck, not kept). A test with `pre_shell echo ABC` printed "abc".

ngspice lowers the case of every pre_ line, like a netlist line. The variable name and any upper-case letter in the project's path are lost. Ordinary .control lines keep their case.

The deck calls build.py as a script through the relative path ../../../../../../python/ullfracn/build.py, which holds in every signoff run folder (build/signoff/NAME/spec/BENCH/CORNER). The datapath and divider are built from ordinary shell lines, where $ROOT keeps its case. A deck copied to another folder must have osc.osdi built beside it (python/ullfracn/behave.py does this). The bench `behave` at tt then built and ran.
