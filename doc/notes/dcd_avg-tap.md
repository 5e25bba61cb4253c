# Duty detector: tapped clock

The detector was first placed on `cklp`/`ckln`, the output of `xb5l`, because the plan names the
last 5 GHz buffer ahead of the final muxes. In `retime_ffe` that buffer clocks the nine retiming
latches, and the final muxes take `ckmp`/`ckmn` from `xb5m`. The two clocks' high times differ by
up to 2 ps at typical and 3.4 ps at slow at one code (schematic, duty bench), so a loop on `cklp`
would centre the latches' clock and not the one that sets the UI widths at the pads.

`xdcd` now reads `ckmp`/`ckmn`, and the duty bench measures the detector's high time on the same
nets. In the detector's bench the added load delays the tapped buffer's output by 0.6 to 1.0 ps,
slows its falling edge by 2.0 to 2.5 ps and moves its high time by under 0.1 ps (`dcd_avg_tb`,
seven corners, schematic).

Later the detector moved again, to the main tap's predriver output, which carries 1010 while the logic calibrates. The final mux and predriver then lie inside the loop (doc/notes/duty-detector-tap.md).
