# Charge kicks read during the ring's bias settling

The first impulse sensitivity run placed 40 kicks from the eighth cycle of a ring transient at 1.2 GHz, one fortieth of a cycle apart in phase for the period expected from the ring's tuning. In a scratch run of the budget at tt it gave an rms sensitivity of 8.4 ps/fC with a large mean, and an L(1 MHz) of -57 dBc/Hz.

The ring's period kept rising for about 30 cycles after the start (786 ps to 838 ps), while its bias network settled, and a common period fitted over the whole run turned that drift into false shifts. The time step of the kick run is also finer than the tuning run's, which lengthened the period by 0.5%, so the kicks bunched within a tenth of the cycle.

The kicks now start after 40 free cycles, each stretch between kicks gets its own line, and the kick stride is 5.382 cycles, so the phases spread over the cycle for any period near the expected one. The same scratch run then gave a smooth sensitivity of +-2 ps/fC with a small mean, and kicks of 0.5, 1 and 2 fC give the same rms sensitivity within 0.1%.
