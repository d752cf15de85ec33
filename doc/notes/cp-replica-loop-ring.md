# Extracted pump: the replica loop rings at half the reference rate

The lone-pulse deck of the model (model.pump_into_filter) drives the loop filter from
0.85 V with one reference cycle at each of 19 pulse widths. On the extracted pump, the
charge of successive cycles alternates by about 10 fC, before the pulse-drive mend and
after it, while the schematic's charges rise evenly. A run of the same deck with vbn,
dump and vctl saved (scratch script, tt, nominal devices, header of a `signoff sim
signoff/ullfracn.toml pfdcp --corner tt` run, 2026-12-21) showed vbn, the replica
amplifier's output on its 1 pF capacitor, stepping up and down on alternate cycles, by
10 to 12 mV from one cycle to the next at UP widths of 0.2 to 0.6 ns and by 20 mV at
1.6 ns. On the schematic it drifts by under 2 mV a cycle. The charge curves of the pfdcp bench hold out at a fixed voltage and do
not show it, and the model takes its pump from those curves.

Each edit below was made to the extracted netlist of the present drawing and run in the
same deck. The figure is the largest step of vbn from one cycle to the next over the UP
widths of 0.2 to 1.6 ns.

| Netlist | Largest vbn step | Pattern |
|---|---|---|
| schematic | 1.9 mV | smooth |
| extracted, as drawn | 20.1 mV | alternating |
| extracted, wiring of vbn removed | 36.2 mV | alternating |
| extracted, a second 1 pF capacitor on vbn | 5.2 mV | irregular |
| extracted, wiring of vrep removed | 13.5 mV | irregular |
| extracted, wiring of am and atail removed | 3.0 mV | irregular |
| extracted, wiring of rp1, rp2, rn1 and rn2 removed | 27.4 mV | alternating |
| extracted, wiring of all seven of those nodes removed | 1.6 mV | smooth |

The replica's own nodes run on spines the height of the block (vrep 35 fF, am 28 fF,
atail 22 fF, rp2 23 fF and rn2 22 fF of wiring), and with that load the amplifier and
replica loop no longer settle within a reference cycle. It is not mended yet. Drawing
the amplifier beside the replica, so that their nodes stay within the rows, or
compensating the loop for the drawn load are the ways left open. The loop bench drives
the filter from the extracted pump and can show the ring, while the model bench, whose
pump follows the held-output curves, cannot.

## In the loop at ff, with the four-cell replica

The loop bench's settling run at ff shows a ripple of 30 to 40 ps in the phase error, with
a period of six reference cycles. It is there in the runs of commits ca1b5b3, 16f4b12 and
60372a3. A scratch rerun of that deck was made from the CI run of 60372a3, to 1.4 us,
with the pump's nodes saved. It shows the replica loop in a limit cycle with the same
period:

| Node | Swing |
|---|---|
| vrep | 793 mV |
| vbn | 57 mV |
| dump | 29 mV |
| cpout | 4.2 mV |

The same deck with 1 nF added on vbn holds the replica loop. vrep then moves by 2.2 mV,
the ripple is gone, and the loop's peak is -97.8 ps against -120.4 ps. Held for six
cycles in the lone-pulse deck, one width's charge changes from cycle to cycle:

- at ff, by up to 69 fC, from 140 to 209 fC at 1.6 ns DN;
- at tt, by up to 58 fC, from 75 to 133 fC at 1.2 ns DN.

The pump, as drawn, has no mend yet. The model's agreement at ff is set by this ripple
(doc/notes/model-agreement.md).
