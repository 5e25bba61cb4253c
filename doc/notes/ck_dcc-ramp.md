# ck_dcc: operating point of the two-tree clock bench at the slow corner

The clock tree bench, which runs two clock paths side by side to compare resets released 73 ps apart, failed at the slow corner in the supply ramp meant to give its operating point (`optran 1 0 0 100p 60n 10n`). The time step fell below its minimum and ngspice named the cascode Q3 or Q4 of a ck_dcc.

## Cause

The ramp never happened. In the ngspice 45 used here, `optran` applies its ramp factor to DC current sources only. Voltage sources, and PWL and pulse sources of either kind, take their full value from the first time step of the optran transient, so VCC and VDD step from zero in about 1 ps. The factor is also not held at one after the ramp time. It keeps following 0.5(1 − cos(πt/t_ramp)) to the end of the optran run, and 60 ns is six ramp times, which is why a DC current source reads zero after this optran line. A probe deck showed both. A DC voltage source into an RC of 5 ns ended a 10 ns optran at 0.865 of its value, as a step response does, while a DC current source into the same RC rose with the ramp and fell again after 10 ns.

A plain transient of the clock tree bench with VCC, VDD, the reference and the clock levels stepped from zero in 1 ps stopped 17 ps in at the slow corner. At the last accepted point the base of ck_dcc's Q4, held by XC3 at 2.22 V, stood 0.86 V above its emitter and 0.70 V above its collector, whose nodes the load and wire capacitances still held low. The same deck with every source raised from zero over 10 ns, either linearly or by a raised cosine, ran to 60 ns at the slow corner. The step start is marginal rather than sure to fail. That fits the single clock path and the one-tree copy passing, and the ramp lengths, step sizes, gmin values and nodeset changes tried before making no difference.

## Fix

VCC, VDD, the reference current and the two clock levels now rise from zero over 10 ns inside the transient. The clocks start at 60 ns with the same 50 Ω sources and edges as before, and the resets are released at 61.000 and 61.073 ns. The start at t = 0 is the all-zero state, found by source stepping in a short `optran 0 0 1 1p 50p 0` line. Newton iteration and gmin stepping have trouble there because the cells' nodesets pull against zero supplies, and a held-source optran would start from the nodeset values. Until 60 ns the 2 ps step limit is lifted (`set nostepsizelimit`, largest step 320 ps), and a stop at 60 ns restores it, so the measured part runs with the same step limit as before. The output starts at 60 ns.

| corner | word shift (ps) | gear shift (ps) | gear to word, a and b (ps) | before (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| typical | 0 | 0 | 134.82 | 134.81 | 290 |
| slow | 0 | 0 | 188.56 | no result | 293 |
| fast | 0 | 0 | 100.90 | 100.90 | 343 |

The bench took 363 CPU s at the typical corner before the change. All figures come from the schematic netlists.

Every other bench that takes its operating point from `optran` starts from the same supply step, the lane bench and the benches with held sources (`optran 0 0 0 10p 50n 0`) included.

At the crossed corner slow_fastpassive the source stepping of that `optran` line later diverged to NaN,
and the transient started from it. The clock-tree bench now starts with every source at zero for 5 ns
without source stepping (`crossed-clock_tree-start.md`).
