# Pump bus switches dropped up to 0.6 V

The first pump steered each bus with a single PMOS (UP) or NMOS (DN) switch. At tt with
out at 0.85 V and code 16, the UP bus sat 0.36 V above out and the DN bus 0.15 V below it,
while the replica branch, carrying one cell, dropped far less. The UP cells and the replica
then saw different drain voltages, and a pump operating point read 93.3 uA UP against
87.9 uA DN.

The cause is the kit's thresholds. A 4 um PMOS with its gate at 0 V passing 90 uA into
0.6 V drops 0.57 V, and a 2 um NMOS passing into 1.2 V drops 0.44 V, so neither type can
serve the whole 0.4 to 1.3 V range alone.

Each bus switch is now a transmission gate (NMOS 4 um, PMOS 8 um), the replica carries a
gate of each type at about one sixteenth of that width, and the per-cell mismatch fell to
0.2% over 0.6 to 1.1 V in the cp bench at tt.
