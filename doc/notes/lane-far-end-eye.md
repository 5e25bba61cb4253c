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

The fix for the clock is the duty loop. The `ck_dcc` bench finds 50/50 near code 14 at the typical corner,
and the logic will find each corner's code with the duty detector. Until those exist the
lane bench keeps code 0, and the rows that miss stand in `signoff/pending`.
