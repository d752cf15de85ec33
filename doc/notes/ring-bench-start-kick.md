# Ring bench: frequencies read before the bias node settled

The first ring bench runs with the current-fed ring put the lock vctl of
1.2 GHz at tt at 0.794 V with five cycles of settling and at 0.855 V with
three. A 30-cycle trace of one point (band 29, vctl 0.85 V) showed the
frequency still falling by 0.2% every three cycles after 18 ns.

The ring started from its operating point, in which the stalled inverters
draw little current and the rail sits near 1.65 V with xsrc out of
saturation. When the ring starts, the rail falls to about 1.27 V within 3 ns,
and the step couples through the gate-drain capacitance of the wide xsrc
into the bias node iref, which has about 13 pF on it and recovers with a
time constant of several ns. The .ic line that was meant to unbalance the
ring had no effect: the log showed gmin stepping failing at the operating
point, and the node values at t = 0 were those of the stalled ring.

The bench decks now hold n1 and n3 at 0 V and n2 and the rail at 1.3 V with
behavioural current sources that act only at t = 0. The same trace then
settled within 0.2% in 6 ns, and each point settles for 5 ns before six
measured cycles. The loop bench's whole deck starts the ring the same way.
