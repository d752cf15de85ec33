# The pipelined datapath spoiled the model's spur reading from reset

The first CI run with the pipelined datapath read a fractional spur of -14.77 and -12.88
dBc in the first two mismatch samples at tt, and the model bench alone read -19.8 dBc at
tt with nominal devices (`signoff sim signoff/ullfracn.toml model --corner tt --samples 0`),
against -34.56 dBc before. That CI run was stopped.

Cause: the model, like the loop bench, starts the datapath from reset with the loop
already at its locked vctl, and reads the spur from 1.2 us on. The pipeline gives the
unpipelined sequence 10 divider edges late, and in that first version the first 10
intervals were 16. At N.F 23.99 that is 80 oscillator periods, over three reference
periods of phase, and the loop had not recovered by 1.2 us.

Mend tried:
- Until the pipeline has filled, mod takes the undelayed N. The first 10 intervals then
  lose only the fraction, 9.9 oscillator periods (8.3 ns) at 23.99, which the loop
  settles like a phase step.
- The model reads the spur from 2.4 us on, after that step has settled, with the same
  4 us window.

At tt with nominal devices the model then read -33.97 dBc, against -34.6 dBc with the
same ring and the logic before pipelining (two runs of the model bench at tt, nominal
devices, on copies of the same tree).

The loop bench at ff then failed (`signoff sim signoff/ullfracn.toml loop --corner ff`).
Its model comparison starts the model from the settling run's start, and with the
pipeline's 8.3 ns on top of that start's phase error the model's vctl ran to 10.6 V, past
the oscillator law's fitted range, and the output phase could no longer be read. The
pipelined datapath was therefore taken back out of the RTL (note "The div_clk domain
cannot run at 273 MHz at the slow corner", attempt 4), and the spur is read from 1.2 us
on again.

The pipeline came back with a pre-run of its fill before the locked start in the model and
the loop bench (note "The fractional datapath pipelined for a 4.8 ns divider clock").
