# CML cells: operating point in larger decks

Decks with two or more latch_cml_pk and the muxes they drive did not reach an operating point by
plain Newton iteration. ngspice fell back to gmin stepping, which the block runner counts as a
failure. Two causes were found. The VBIC self-heating node of npn13G2 receives NaN in the first
iterations (the kit's thermal resistance is 11.4 K/mW at Nx=1), and every holding latch has its
balanced point as a solution, where the Jacobian is nearly singular.

Self-heating is off (selft=0) on every npn13G2 of latch_cml, mux2_cml, latch_cml_pk and bias. At
the average power of these devices, 0.2 to 0.5 mW, the self-heating would be 2 to 3 K, about
5 mV of Vbe.

The block benches start idle, with pd high and every tail off, and wake at 1 ns. The bias settles
within 120 ns, where the tests start. They also set gmin to 0.1 nS, which gives the floating
emitter nodes of the idle latches a defined level and moves the idle tail voltage by less than
4 mV.

mux_pdrv as drawn also reaches its operating point only by gmin stepping, even alone, and its
predriver is the part that does it. The latch_cml_pk bench therefore loads the chain with a copy of
that cell's 2:1 mux only.
