# Self-heating in the lane run

The first whole-lane runs at the typical and fast corners stopped with "timestep too small"
at 29 ns and 22 ns. In both, ngspice named an npn13G2 of the first clock buffer, `ck_dcc`,
whose self-heating node had returned NaN, and an earlier run stopped the same way on an npn
of the bias cell. The latches and muxes had already shown this at some corners in their own
benches. Self-heating was then turned off (`selft=0`) in the clock path, `rst_sync`,
`lvl_cmos2cml` and the CML latches and muxes.

The final muxes, predrivers and driver kept self-heating, and they were the next cause. Their
22 devices print "The temperature limiting function received NaN" on the first iteration of
every lane run, and at the slow corner the lane, the two-tree clock bench and the
`latch_cml_pk` benches then found no operating point: the supply-ramped `optran` stopped on a
time step too small in `ck_dcc`. The same slow lane deck with `selft=0` on those 22 devices
prints no NaN and finds its operating point.

Self-heating is now off in every npn13G2 of the lane, and each device carries `dtemp` for its
own mean rise. In `mux_pdrv` and `ffe_drv` that rise was read from the thermal nodes of the
self-heating model after the typical lane's operating point, and averaged over the two states
of each switching pair: 7 K for the emitter followers, 3 K for the predriver and clock pairs,
1 K for the data pairs and the driver's main and pre pairs, 2 K for its post pair, and 0 for
the clamps. What is lost is the thermal transient, a time constant of a few ns after a change
of bias or codes, and the driver's heating with its tap code, which moves Vbe by about 1 mV/K.
