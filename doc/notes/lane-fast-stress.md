# Device stress at the fast corner

At the fast corner (VCC 2.625 V, VDD 1.26 V, 0 °C) the lane's largest device voltage came to
1.03 times its rating. The predriver transistors of `mux_pdrv` (Q9 and Q10) reached Vce 1.45 V
against 1.4 V, and a pmos of the first `div2_tspc` swung its drain 1.53 V from its bulk. The
driver bench then reported only the output pairs, which stayed at 1.29 V, so it did not show the
predriver's peak.

Both causes are found, and each is written up in its cell's notes. In `mux_pdrv` the predriver's
shift below VCC fell at 0 °C, where its Vce is largest, and the lane's sagging data bias took
more of it away. In `div2_tspc` the ck and s edges pushed the floating dynamic nodes up to
0.3 V past the rails. The `mux_pdrv` and `div2_tspc` benches now print the largest stress ratio
and its device, and both stay under 1.0 at the typical, slow, fast, slow-cold and fast-hot-low
corners. The driver bench, which now reports the stress of every device, puts the driver's main pair
highest (1.35 V at the fast corner, 0.96), and the pre tap's predriver, whose light load lets its
output overshoot, at 1.32 V.

The lane, rerun with these cells, comes to 0.975 at typical, 0.926 at slow and 1.01 at fast, and
the worst device has moved to the TSPC mux tree. At the fast corner an nmos of the second stage
(`xs2m4`, MNf12) sees 1.515 V from drain to gate, and at typical an nmos of the first stage
(`xs1m1`, MNs1) sees 1.46 V from drain to source. Its dynamic nodes are pushed past the rails by
the clock, the cause already found in `div2_tspc`. The same repair, small capacitors on the
dynamic nodes and narrower precharge devices, is now applied to `mux2_tspc`
(`mux2_tspc-feedthrough.md`). With it the lane comes to 0.944 at typical and 0.978 at fast,
and the worst device is now in a kit flip-flop of `rst_sync` while the reset is released (schematic,
lane bench with the harmonic clock).
