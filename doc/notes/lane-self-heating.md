# Self-heating in the lane run

The first whole-lane runs at the typical and fast corners stopped with "timestep too small"
at 29 ns and 22 ns. In both, ngspice named an npn13G2 of the first clock buffer, `ck_dcc`,
whose self-heating node had returned NaN, and an earlier run stopped the same way on an npn
of the bias cell. The latches and muxes had already shown this at some corners in their own
benches.

Self-heating is therefore off (`selft=0`) on every npn13G2 of the CML clock path
(`ck_dcc`, `ck_buf`, `div2_cml`), of `rst_sync`, of `lvl_cmos2cml` and of the CML latches and
muxes. These devices carry 1.5 mA or less, and at that current the model's thermal
resistance heats them by about 2 to 3 K, which moves Vbe by about 5 mV. The final muxes,
predrivers and driver keep self-heating, because their output devices carry up to 2 mA an
emitter at over 1 V and heat by tens of kelvin.
