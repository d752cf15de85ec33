# Release cases missed detector B released with A

A variant of the logic that released detector B on the same falling edge as A passed
every release case of the logic bench, although it is the false lock of review case R2-1.

Two causes were found. The cases ran at N.F 20.0, where the residue is always 0 and path B
carries no cell, so B's pulses moved no charge. The loop model also computed the step that
starts on a falling ref_clk edge before the clears launched on that edge had been applied,
so a divider edge 0.7 ns after the release was still ignored by B.

The release cases now run at N.F 20.3, and the model waits 1 ps after every reference edge
before it reads the clears and sel. With the divider edge 0.3 ns before the releasing edge,
the variant now fails with 11.6 ns pulses on B and 9.7 ns on A, and the design passes.
