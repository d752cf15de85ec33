# Control swamped by the always-on floor

The first ring had starving nfets gated by vctl directly, with always-on long devices in parallel on each virtual rail. In scratch transients at tt the frequency moved by only 4 to 7% from 0.5 to 1.2 V of vctl, and a wider starving device did not help.

The always-on devices held the virtual rails close to the supply, so the starving devices worked in triode with little drain voltage, and their share of the current stayed small. Their gate area was also capped by the 0.5 pF vctl budget.

vctl now drives one degenerated low-Vt nfet that sets a reference current, and both starving devices of every stage mirror it at 1:6. The floor is a long always-on nfet in parallel with the vctl device, inside the reference. The ring therefore runs at any vctl while the starving devices stay in saturation and follow vctl nearly linearly.
