# Bias block (bias)

## 1. Design

A resistor string from VDD gives taps at 0.25, 0.425 and 0.6 V (at 1.8 V). An amplifier
with an lvt PMOS pair drives pbias so that a PMOS forces the 0.425 V tap across xrset, a
sky130_fd_pr__res_high_po_1p41 of the loop filter's R1 type. A PMOS of the same size
copies that current to ibias. The current is VDD x 0.236 / R, so Icp R1 depends on the
supply and not on the resistor corner.

The preset driver is a two-stage amplifier. vctl is sensed through a 1:2 divider of
xhigh_po resistors, compared with the tap chosen by preset[1:0], and held by an lvt NMOS
sink against a PMOS source of about 10 ibias. The sense divider is open at its foot, and
both output devices are off, while the preset is 00, so the driver output stage is the
preset switch.

## 2. Ports

The ports are listed below in subcircuit order.

| Port | Direction | Meaning |
|---|---|---|
| pd | in | 1 = everything off, ibias 0 |
| preset1, preset0 | in | 00 off, 01 = 0.5 V, 10 = 0.85 V, 11 = 1.2 V (at 1.8 V) |
| ibias | out | current sourced into the cp diode |
| vctl | inout | preset node, the filter's vctl pin in the loop top |
| VDD, VSS | supply | 1.8 V |

## 3. ibias contract

ibias is sourced from VDD by a PMOS mirror into the cp input diode, at about 0.72 V. It
is 24.8 uA at tt, 19.7 uA at ss and 31.1 uA at ff, scales as VDD/R of the high_po
resistor, and is under 0.1 nA with pd set. It settles within 0.6% 30 ns after pd falls.

## 4. Preset levels

The preset levels are ratios of VDD, so they move with the supply (x0.95 at ss). The bias
bench loads vctl with the loop filter and the real pump at code 31, which sources and
sinks 0.2 us at a time. Its figures are below.

| Figure | tt | ss | ff |
|---|---|---|---|
| ibias (uA) | 24.77 | 19.67 | 31.11 |
| preset 01 / 10 / 11 (V) | 0.499 / 0.850 / 1.202 | 0.478 / 0.808 / 1.143 | 0.523 / 0.891 / 1.261 |
| worst hold error, 50 ns after a pump edge (mV) | 2.9 | 5.9 | 2.7 |
| first peak after a pump edge (mV) | 13.8 | 14.7 | 13.8 |
| charge left at release (fC) | -130 | -156 | -122 |
| leakage at vctl 0.5 / 1.2 V, preset off (nA) | 0.03 / 0.09 | 0.51 / 4.3 | under 0.01 |

The charge left at release comes mostly from the 0.2 pF Miller capacitor as the sink gate
is clamped. On the whole filter (about 122 pF) it is about 1.1 mV. While a preset holds
the filter's vctl pin, the pump current runs through R3 into the driver and the filter
input reaches the rail. The hold figures above include that case.

## 5. Device count

The block holds 41 kit devices (33 transistors, 7 resistors, 1 MIM capacitor), counted
as instance lines by python/ullfracn/netcount.py.
