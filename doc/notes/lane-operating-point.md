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
