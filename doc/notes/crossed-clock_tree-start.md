# clock_tree bench: start at slow_fastpassive

The two-tree clock bench raises every source from zero inside the transient ("ck_dcc: operating point of the two-tree clock bench at the slow corner"). Its start at time zero, with every source at zero, came from a short optran with source stepping (`optran 0 0 1 1p 50p 0`). At slow_fastpassive (ss MOS, bcs passives and HBT, 100 °C) the run printed NaN on every node at the first iteration of the optran transient and stopped with a time step too small, naming Q3 of the first tree's ck_dcc (`xa.xdcc.xq3`). ck_dcc's own bench, which starts from held full supplies, works at that corner.

## Cause

Source stepping failed at this corner ("source stepping failed"), and ngspice started the optran transient from the node voltages that the failed stepping left behind. Both columns of the node list it printed, the last iteration and the one before, hold NaN on every node but the sources, so the named device is only where the convergence check first failed. ngspice prints no iterations of the stepping itself.

Runs on private copies of the deck, stopped at 12 ns (the 50 ps line also as the whole bench), separated the causes:

| start | cells' nodesets | result |
| --- | --- | --- |
| source stepping, then optran | kept | NaN, stops at the first point |
| source stepping, then optran | removed | NaN, stops at the first point |
| `uic`, no operating point | kept | stops at the first point at `xa.xdcc.xq3` |
| `uic`, no operating point | removed | runs |
| 50 ps optran without stepping | kept | runs at slow_fastpassive, stops at the first point at typical, slow_cold and fast_slowpassive |
| 5 ns optran without stepping | kept | runs at all seven corners |

Under `uic` ngspice starts every node from its nodeset. ck_dcc sets its cascode base `vcb` to 2.3 V and the cascode emitters `xn` and `xp` to 1.45 V, while VCC is still 0 V and holds Q3's collector `an` near 0 V through R3 and R5. Q3 then starts with 2.3 V forward across its base-collector junction and 0.85 V across its base-emitter junction. Under `uic` a deck of one ck_dcc and the bias cell stopped in the same way at `xdcc.xq3`, and ran with the nodeset line taken out of its copy of ck_dcc. The nodesets suit a start at full supplies, which is why ck_dcc's bench works. The slow and fast corners and the other crossed corners survived the same stepping, so this corner's bcs HBT at 100 °C tipped a marginal start.

## Fix

The bench now takes its start from an optran without source stepping, 5 ns long, with every source at zero (`optran 0 0 0 10p 5n 0`). The cells keep their nodesets. The transient op begins at the nodesets, so it must run long enough to discharge them. After 50 ps, the length the latch_cml_pk benches use, the cascode bases `vcb` of ck_dcc and the buffers still sat at 1.16 to 1.37 V, and although that start ran at fast_hot_low and slow_fastpassive, the ramp stopped at once at `xa.xdcc.xq3` at typical, slow_cold and fast_slowpassive. After 5 ns the cascode bases are within 2 mV of zero at slow_cold. Nodes that nothing discharges while the bias is off still hold part of their charge: the tails at up to 0.79 V, the followers' outputs at up to 1.30 V, the dividers' internal nodes at up to 0.43 V and the buffers' cascode emitters at −0.29 V. Private copies of the deck run to 12 ns got through the ramp at all seven corners from this start, for 15 to 18 CPU s each.

The 2 ps step limit is still lifted until a stop at 59.99 ns and set again there, just before the clocks start at t0. It must come back at t0. With the 50 ps start, runs that left it lifted stopped at 60.04 ns, at the clocks' first edge, at fast_hot_low and slow_fastpassive, and one that kept the stop but not the `unset` stopped at 60.44 ns at slow_fastpassive.

## Results

Schematic netlists, `tools/blockrun.py` (typical, slow, fast) and `make crossed` runs (the four crossed corners). The typical, slow and fast figures equal those of the source-stepping start in "ck_dcc: operating point of the two-tree clock bench at the slow corner".

| corner | word shift (ps) | gear shift (ps) | gear to word, a and b (ps) | CPU (s) |
| --- | --- | --- | --- | --- |
| typical | 0 | 0 | 134.82 | 291 |
| slow | 0 | 0 | 188.56 | 312 |
| fast | 0 | 0 | 100.90 | 375 |
| slow_cold | 0 | 0 | 184.16 | 233 |
| fast_hot_low | 0 | 0 | 123.66 | 219 |
| slow_fastpassive | 0 | 0 | 184.96 | 264 |
| fast_slowpassive | 0 | 0 | 102.68 | 280 |
