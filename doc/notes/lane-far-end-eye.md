# Far-end eye of the first lane

The first whole-lane runs carried PRBS7 error-free to the driver's pads, but the eye behind
the channel was nearly closed at the typical corner and closed at the slow corner.

Two causes were seen. With post at 4 units (2.5 dB) the channel's ISI alone closes the eye, and
a pulse-response estimate from the channel model puts the best code near post 10 with pre 0,
so the lane bench now runs at post 10. The second cause remains: the bench's clock is 45/55,
and with duty code 0 the final muxes pass that distortion straight to the line. The zero
crossings at the pads then fall into two groups 30 ps apart at the typical corner and up to
60 ps apart at the slow corner, which leaves little of the eye after 14 dB of loss.

A third cause showed in the typical run: the data-path bias net `nb_dat` sits at 0.39 V in the
lane against 0.46 V on `nb_clk`, so the driver's 32 units carry about 7 mA in all instead of
16 mA and the swing at the pads is about ±230 mV instead of ±400 mV. The driver bench, which
has few units on its bias net, does not show this. The bias cell's data branch must hold its
level under the lane's load of some 560 unit gates and the leakage of the idle switch.

Both are repaired. The bias cell now feeds each block group its own diode (`bias-distribution.md`),
and the lane bench uses, at each corner, the duty code that centres the final muxes' clock in the
sweep of `make clocks` (12 typical, 10 slow, 14 fast) until the logic finds it. The near-end
crossings then lie within 1.0 to 1.2 ps of each other, and the far end carries the 127 compared
bits without error at all three corners with an eye of 179 to 196 mV and 0.86 to 0.87 UI (lane
bench on the schematic, 35 ns runs).
