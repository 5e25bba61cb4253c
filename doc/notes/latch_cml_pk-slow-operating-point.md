# latch_cml_pk benches: no operating point at the slow corner

With the bias cell of five outputs, the latches on nb_rt, the latch_cml_pk bench and its variant with the spiral shorted stopped at the slow corner in the held-source transient that gave their operating point (`optran 0 0 0 10p 50n 0`). ngspice reported "Transient op failed, timestep too small" and named Q3 of the first mux pair. Both benches passed at the typical and fast corners.

## Cause

A held-source optran starts from all nodes at zero with every source at its full value, so VCC and VDD step from zero in the first 1 ps. ngspice's optran ramp cannot soften this, since it scales DC current sources only (see the note on the two-tree clock bench). In the mux pairs the bases of Q3 and Q4 sit on VCC and VCC − 0.3 V through ideal sources, so the step puts the full supply across base and emitter before the emitters have charged. At the slow corner Newton iteration then found no solution at any step size.

## Fix

Both benches now raise VCC, VDD, the reference current, the threshold current and every level tied to VCC from zero over 10 ns in the transient itself, with pd held high. All stimulus and measurement times moved 50 ns later (t0 = 50 ns), matching the 50 ns that the held-source optran ran before. Source stepping gives the all-zero start, the ramp runs with the usual 2 ps step limit, and from 10 ns to t0 the limit is lifted (`set nostepsizelimit`) and restored by a stop at t0.

| bench | corner | bit errors | clock to Q (ps) | eye (V) | divider toggles | rise 10-90 (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| latch_cml_pk | typical | 0 | 9.6 to 10.4 | 0.231 | 30 of 30 | 18.2 | |
| latch_cml_pk | slow | 0 | 12.2 to 13.2 | 0.142 | 30 of 30 | 24.7 | |
| latch_cml_pk | fast | | | | | | |

At the typical and fast corners every chain, step and Vce figure is the one measured before the change, within 1e-6 V and 0.1 ps. The idle tail voltage, read 0.5 ns after t0 on a node held only by leakage, moved from 1.137 V to 1.070 V at the typical corner, and the largest tail voltage now comes from the wake-up after pd falls rather than from the start. All figures come from the schematic netlists.
