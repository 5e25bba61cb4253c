# latch_cml bench: start at fast_hot_low

The latch_cml bench stopped at the fast_hot_low corner in the held-source transient that gave its operating point (`optran 0 0 0 10p 50n 0`). ngspice reported a time step too small at the first time point and named Q1 of the master latch (`xm.xq1`). The other six corners ran.

## Cause

A held-source optran starts with every node at zero and every source at its full value, so VCC and VDD step from zero in the first picosecond. The data and clock levels of this bench hang from VCC through ideal sources, as in the latch_cml_pk benches, where the same start failed because the step lands across the base-emitter junctions of the input pairs while their emitters are still near zero ("latch_cml_pk benches: no operating point at the slow corner"). The node voltages before this stop were not recorded. With the supplies ramped from zero the latch worked at fast_hot_low, but a ramp that begins at time zero puts the idle check, read at 0.5 ns, inside the ramp.

## Fix

The bench now starts as the latch_cml_pk benches do. VCC, VDD, the reference current, the threshold current and every level tied to VCC rise from zero over 10 ns inside the transient, with pd held high. A 50 ps optran with every source still at zero gives the all-zero start, since these cells set no nodesets. Every stimulus and measurement time moved by t0 = 50 ns, so the idle check is read at t0 + 0.5 ns, 40 ns after the ramp ends, and the test starts at t0 + 120 ns as before. The run keeps its 2 ps step limit throughout.

## Results

Schematic netlists, `tools/blockrun.py` (typical, slow, fast) and `make crossed` runs (the four crossed corners).

| corner | bit errors | smallest swing (V) | clock to Q, largest (ps) | largest Vce (V) | idle tail (V) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0 | 0.3092 | 13.3 | 1.297 | 1.084 | not recorded |
| slow | 0 | 0.3230 | 17.2 | 1.212 | 1.059 | not recorded |
| fast | 0 | 0.2991 | 10.4 | 1.321 | 1.151 | not recorded |
| slow_cold | 0 | 0.3066 | 15.3 | 1.326 | 0.892 | 103 |
| fast_hot_low | 0 | 0.2909 | 12.3 | 1.198 | 1.050 | 114 |
| slow_fastpassive | 0 | 0.2797 | 12.6 | 1.198 | 1.070 | 112 |
| fast_slowpassive | 0 | 0.3468 | 14.8 | 1.334 | 1.126 | 110 |

At slow_cold, slow_fastpassive and fast_slowpassive the swing, clock to Q and stress equal those of the held-source start in the previous crossed-corner table.
