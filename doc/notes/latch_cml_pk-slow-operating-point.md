# latch_cml_pk benches: no operating point at the slow corner

With the bias cell of five outputs and the latches on nb_rt, the latch_cml_pk bench and its variant with the spiral shorted stopped at the slow corner in the held-source transient that gave their operating point (`optran 0 0 0 10p 50n 0`). ngspice reported "Transient op failed, timestep too small" and named Q3 of the first mux pair. Both benches passed at the typical and fast corners.

## Cause

A held-source optran starts with every node at zero and every source at its full value, so VCC and VDD step from zero in the first 1 ps. The optran ramp can't soften this, because ngspice scales only DC current sources by it (see the note on the operating point of the two-tree clock bench). Q3 and Q4 of each mux pair have their bases on VCC and VCC − 0.3 V through ideal sources, so the step lands across their base-emitter junctions while the emitter nodes are still near zero. The node voltages in the steps before the stop were not recorded for these benches. The same step start was traced in the clock tree bench, and a ramped start cures both.

## Fix

Both benches now raise VCC, VDD, the reference current, the threshold current and every level tied to VCC from zero over 10 ns in the transient itself, with pd held high. All stimulus and measurement times move 50 ns later (t0 = 50 ns), the time the held-source optran ran before. A 50 ps optran with every source still at zero gives the all-zero start. The ramp runs with the usual 2 ps step limit, and from 10 ns to t0 the limit is lifted (`set nostepsizelimit`) and then restored by a stop at t0.

| bench | corner | bit errors | clock to Q (ps) | eye (V) | divider toggles | rise 10-90 (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| latch_cml_pk | typical | 0 | 9.6 to 10.4 | 0.231 | 30 of 30 | 18.2 | 246 |
| latch_cml_pk | slow | 0 | 12.2 to 13.2 | 0.142 | 30 of 30 | 24.7 | 231 |
| latch_cml_pk | fast | 0 | 7.9 to 8.6 | 0.379 | 30 of 30 | 13.6 | 248 |
| spiral shorted | typical | 0 | 9.8 to 10.6 | 0.267 | 30 of 30 | 24.0 | 248 |
| spiral shorted | slow | 0 | 12.6 to 13.6 | 0.167 | 30 of 30 | 29.4 | 236 |
| spiral shorted | fast | 0 | 8.0 to 8.6 | 0.379 | 30 of 30 | 19.8 | 246 |

The spiral-shorted bench at the slow corner also gives 34.2 fF at the output and a peaking ratio of 0.272. At the typical and fast corners the chain, divider, step, Vce, lowest tail and clock figures equal those measured before the change, within 1e-6 V and 0.1 ps. Two figures moved. The idle tail voltage, read 0.5 ns after t0 on a node held only by leakage, went from 1.138 V to 1.070 V at the typical corner and from 1.142 V to 1.137 V at the fast corner. The largest tail voltage, reached about 13 ns after pd falls, followed it from 1.180 V to 1.123 V and from 1.188 V to 1.185 V. The idle nb stays within 0.12 mV of zero. The bench took 273 CPU s at the typical corner before the change. All figures come from the schematic netlists.
