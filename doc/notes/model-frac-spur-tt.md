# Model: fractional spur over -35 dBc at tt

The model bench at tt (`signoff sim signoff/ullfracn.toml model --corner tt`, schematic) read a fractional spur of -33.88 dBc at N.F 23.99 and -34.98 dBc at 12.01, both at 0.51 MHz, against the specification's -35 dBc. The words whose F is a multiple of 1/16 read -56.3 dBc (23.3125) and -49.1 dBc (12.1875).

This is the first run with the pfdcp bench's measured figures at every part: a skew of +0.67 ps, an overlap of 339 ps and a charge curve whose slope against phase runs from 0.986 to 1.057 of the summed cell current. The earlier runs with stand-in figures (zero skew and a straight charge curve) read -43.9 and -44.2 dBc at the same words on the previous ring. The tone sits at F times 50 MHz, inside the 2.3 MHz loop bandwidth, where the near-integer words put it. The bent charge curve is the likely cause, but no run with a straight curve on the current blocks was made to confirm it.

No fix is made here. The frac_spur and frac_spur_corners rows are unmet at tt.

After the pump's out-gate NMOS went from 4 to 5.5 um (doc/notes/pfdcp-out-gate-balance.md), the same bench read -31.16 dBc at 23.99 and -33.44 dBc at 12.01 at tt, and -34.00 and -32.78 dBc at ss (signoff sim of 2026-12-21, schematic, nominal devices). The pfdcp bench's charge curve bends a little more with the wider gates (deviation from a line 0.79 to 1.02% at tt). Two mismatch samples at tt read -25.21 and -21.44 dBc, both at 23.99, so the cell currents' mismatch adds far more than the bend. The next runs are the model with a straight charge curve and with matched cell currents, one change at a time, to tell the two apart.

In the CI run of 2026-12-21 the five mismatch samples at tt read -25.21, -21.44, -33.66, -26.09 and -29.45 dBc, and the nominal corners -31.16 (tt), -32.78 (ss) and -39.74 dBc (ff).
