# Lane operating point

The first lane runs found no operating point. ngspice's gmin and source stepping ended in NaN
inside the self-heating npn13G2 model, and a plain transient from zero failed at its first step,
because the clock and data sources were not ramped with the supplies.

The lane bench now takes its operating point from `optran 1 0 0 100p 60n 10n`, a supply-ramped
transient that skips the stepping methods. That exposed a second fault: after optran, a DC current
source reads zero for the rest of the run, so the reference current never reached the bias cell.
The tails then carried almost nothing, every clock swing collapsed to about 100 mV and the output
was stuck. The reference current is therefore a flat PWL source, which optran leaves alone. The
clock-path testbench uses the same source.

The supply ramp of that line does not happen. `optran` in the ngspice used here scales only DC
current sources by its ramp factor, and leaves the factor near zero at the end of a 60 ns run,
which is why a DC reference current read zero afterwards. VCC and VDD step from zero in its first
time step (`ck_dcc-ramp.md`). The lane finds its operating point this way at all three corners
since self-heating is off in every npn13G2 (`lane-self-heating.md`), but the step start is
marginal, and an explicit ramp of every source inside the transient, as the clock-tree and
`latch_cml_pk` benches now use, is the sounder start.
