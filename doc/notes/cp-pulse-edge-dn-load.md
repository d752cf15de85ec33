# Extracted pump: pulse edges over 100 ps at the bus gates

The plan asks for every pulse to reach the pump's bus gates with an edge of at most
100 ps (10 to 90%). The edges below were read from a transient of the charge circuit of
pfdcp.py with divider A 0.2 ns behind the reference, on the extracted pump and the
detector of each drawing (tt, nominal devices, scratch script, 2026-12-21). Each entry
gives the rise and then the fall in ps.

| Drawing (extracted) | up_a | dn_a | upb_a | dnb_a | upd_a |
|---|---|---|---|---|---|
| before the mend, kit inv_2 in the detector | 308, 103 | 343, 110 | 167, 146 | 176, 155 | |
| second inverter on the UP buses alone, detector 4 and 2 um, pump inverters 4 and 2 um | 121, 78 | 160, 93 | 112, 80 | 101, 76 | 124, 95 |
| second inverter on every bus | 125, 79 | 127, 79 | 117, 83 | 128, 84 | 130, 99 |
| detector 8 and 4 um, pump inverters 6 and 3 um, second inverters 4 and 2 um | 84, 81 | 85, 80 | 93, 61 | 106, 62 | 73, 56 |
| pump inverters' PMOS 8 um (drawn) | 87, 84 | 88, 84 | 74, 62 | 81, 63 | 73, 52 |

With the second inverter on the UP buses alone, dn_a still drove the DN buses' dump
PMOS (8 um) and rose 40 ps slower than up_a, so the DN buses got the same stage, and
every pulse pin now sees one load. The detector stage and the pump inverters were then
widened until every edge met 100 ps. At a 6 um PMOS the pump inverter still let dnb_a
rise in 106 ps into its 22 fF of wire, so its PMOS is 8 um. In the drawn pump dnd_a rises in 81 ps and falls in
56 ps.
