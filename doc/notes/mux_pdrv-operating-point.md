# mux_pdrv: operating point of the benches

With a mux data pair held on, its collector sits 0.3 V below its base, and ngspice's Newton iteration on the npn13G2 self-heating node returned NaN. The operating point then came only from gmin stepping, which prints a failure that the block runner counts, and at some corners not at all. Nodesets on the thermal and main nodes helped at some corners and not at others. The benches now start every data and clock input balanced, which converged at every corner run, and the peaking capacitances are read with small sinusoidal probes in the transient instead of an `.ac` analysis. The driver bench reaches its static state for the return loss by a DC sweep from balanced inputs and seeds the `.ac` operating point with the sweep's last point.
