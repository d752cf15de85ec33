# Divider sequence bench: clock source, run length and solver

The divider_seq bench took 218 CPU s at tt on a loaded host (run 16
below), and a fifth of its time points came from its clock. The pulse
source made every corner of its trapezoid a breakpoint, and after each
breakpoint ngspice cuts the step to a tenth and the order to one. The run
of 360 periods took 22472 time points where its 50 steps a period give
18000.

Three changes were made, none of them to the chain or its loads:

- The clock is a behavioural source with the same trapezoid (0.2 ns delay,
  60 ps edges, half-period high time), which sets no breakpoints. A copy
  of the tt deck of run 16 with only this change took 18138 time points.
- The run is 330 periods long. The post script skips the first three
  edges and needs fifteen intervals after them to cover the fourteen
  steps of the words. At tt the fifteenth closed at 313 periods in the
  early case and 310 in the late case.
- The deck uses KLU and device bypass and saves only the vectors that it
  writes.

Every out edge of both cases moved by at most 0.59 ps against the run
before (runs 16 and 17 below), over every edge that both runs hold.

The planted fault of the last divider cell, applied to a copy of this
branch, still fails the row with the new deck: miscounts 4 at tt (run 13),
7 at ss (run 23) and 5 at ff (run 24), each with miscounted intervals in
both cases. The fault was not run on the old deck.

## 1. Results

The runs below are schematic runs
(`signoff sim signoff/ullfracn.toml divider_seq --corner C --samples 0`),
the old deck and the new one side by side on a host whose load was between
7 and 11 on 8 cores. The CPU time is that of the whole command.

| Figure            | tt old (16) | tt new (17) | ss old (21) | ss new (22) |
|-------------------|-------------|-------------|-------------|-------------|
| miscounts         | 0           | 0           | 0           | 0           |
| steps_missed      | 0           | 0           | 0           | 0           |
| intervals, early  | 18          | 15          | 18          | 16          |
| intervals, late   | 17          | 16          | 18          | 16          |
| time points       | 22472       | 16626       | 21844       | 16648       |
| CPU s             | 218         | 109         | 297         | 146         |

An earlier pair at ss (runs 19 and 18) overlapped other runs for part of
its time and took 144 and 102 CPU s, with the same counts. The new bench
at ff (run 20) counted no interval wrong and covered every step (16 and 15
intervals, 101 CPU s), and the fifteenth interval after the power-up
closed by 316 periods in every case at tt, ss and ff.
