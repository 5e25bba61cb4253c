# CML cells: operating point in larger decks

Decks with two or more latch_cml_pk and the muxes they drive did not reach an operating point by
Newton iteration. ngspice fell back to gmin stepping, which the block runner counts as a failure,
and at some corners that failed too. Two causes were found. The VBIC self-heating node of npn13G2
receives NaN in the first iterations (the kit's thermal resistance is 11.4 K/mW at Nx=1), and
every holding latch has its balanced point as a solution, where the Jacobian is nearly singular.

Self-heating is off (selft=0) on every npn13G2 of latch_cml, mux2_cml and latch_cml_pk.
At the average power of these devices, 0.2 to 0.5 mW, it would raise them 2 to 3 K, about 5 mV
of Vbe. With self-heating on, the mux2_cml bench still failed at the fast-hot-low corner and the
latch_cml_pk bench at the slow corner, with everything below in place.

The block benches start idle, with pd high and every tail off, and wake at 1 ns, and ngspice finds
their operating point by a 50 ns transient with the sources held (`optran 0 0 0 10p 50n 0`). The
bias settles within 120 ns, where the tests start. The idle tail voltages that the benches report
are those at the end of that transient, about 0.1 V above the leakage-limited level that a DC
solution gives, which errs on the safe side for the 1.5 V limit.

mux_pdrv as drawn, with its inputs held at full levels, also reached its operating point only by
gmin stepping, and its predriver is the part that does it. The latch_cml_pk bench loads the chain
with a copy of that cell's 2:1 mux only.
