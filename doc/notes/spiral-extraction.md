# Spiral: drawn and extracted

The drawn spiral is minpex.spiral's DESIGN: 15.5 µm square, 2.56 µm lines at 0.24 µm spacing, 2.25 turns on each of Metal2 to Metal5, and a via array at each change of layer. `python3 -m minpex.spiral --layout` writes the rectangles that `layout/spiral.tcl` draws, and `tests/test_spiral_layout.py` compares the drawn metal of every layer and the vias at each change of layer with that list. L and R come from the Grover model of the same segments. The capacitances in `models/spiral.spice` and in the device netlist (`python3 -m minpex.spiral --device`) come from Magic's extraction of the drawn layers.

## Layer extraction

Magic extracts the drawn spiral as one net, since its ends are joined, so the pex check sees only the capacitance of all the metal to the substrate. `make spiral-layers` runs `layout/spiral_layers.tcl`, which draws the spiral's metal from the same rectangles as `layout/spiral.tcl` twice: once without the vias and with a label on each layer, so that every layer is a net of its own, and once with the vias as one net. Both copies are extracted with `extract all` and written with `ext2spice cthresh 0` (Magic 8.3.629, the kit's ihp-sg13g2 tech, 0.6 CPU seconds). The figures are typed into `EXTRACTED` in `minpex/spiral.py`, and the target fails when a rerun gives other figures. `tests/test_spiral.py` reruns the extraction and makes the same comparison.

| Layer | Position along the path from a | To substrate |
| --- | --- | --- |
| Metal2 | 0 to 0.25 | 6.611 fF |
| Metal3 | 0.25 to 0.5 | 2.241 fF |
| Metal4 | 0.5 to 0.75 | 1.956 fF |
| Metal5 | 0.75 to 1 | 1.798 fF |
| all four | | 12.606 fF |

| Layers | Coupling | Mean squared difference of position |
| --- | --- | --- |
| Metal2 and Metal3 | 14.998 fF | 0.085 |
| Metal3 and Metal4 | 15.039 fF | 0.076 |
| Metal4 and Metal5 | 15.043 fF | 0.085 |
| Metal2 and Metal4 | 0.256 fF | 0.254 |
| Metal3 and Metal5 | 0.266 fF | 0.255 |
| Metal2 and Metal5 | 0.069 fF | 0.587 |

The copy with its vias gives 12.464 fF as one net in the same run, and the pex check of the drawn spiral in `signoff run signoff/mux_pdrv.toml` gives 12.48 fF. The layers taken apart add up to 1.1 % more than the copy with its vias, which differs from them only in the three via squares. Metal2 holds more than half of the ground capacitance, because the layers above are shielded by the ones below them except along their edges and where the tracks of two layers are offset.

## Pi model

The voltage is taken linear in path length, and each layer's capacitance to the substrate is shared between the ends in proportion to its position along the path. Ca and Cb therefore hold all of the ground capacitance, as the one-net extraction sees it when both ends move together. Coupling between two points of the coil carries charge only in proportion to the difference of their positions, so it shows at the ends as Cc (x1 − x2)² between them. Sharing the ground capacitance by position overstates what one end sees with the other grounded by Cg x (1 − x), and Cab takes that amount off the coupling. The result is the coil's two-port to first order in frequency: with either end grounded the other sees the energy-weighted capacitance, as the estimate was built to give. The means are taken over a 0.02 µm grid of the drawn metal.

| Element | Value | Part |
| --- | --- | --- |
| Ca (a, the Metal2 end, to ground) | 8.146 fF | ground capacitance by position |
| Cb (b, the Metal5 end, to ground) | 4.460 fF | ground capacitance by position |
| Cab (a to b) | 2.047 fF | 3.880 fF of weighted coupling less 1.833 fF |
| at a with b grounded | 10.193 fF | Ca + Cab |
| at b with a grounded | 6.506 fF | Cb + Cab |

The cells tie a to vcc, so the load at b grows from the estimate's 3.35 fF to 6.51 fF. The self-resonance with a grounded falls from 123 to 88 GHz, and with b grounded from 74 to 71 GHz. The coupling between turns of one layer can't be seen with each layer as one net. The estimate puts it at 10.05 fF, which weighs 0.15 fF across the ends (7 % of Cab), and it is left out.

## Model, extraction and papers

| Quantity | Model (minpex.spiral) | Extracted layout (make spiral-layers) | A 6 Gb/s 1:2 Demultiplexer, inductor 1 (Table 3, measured) | On-chip Inductor Modeling (Table 1) |
| --- | --- | --- | --- | --- |
| L | 0.4997 nH, Grover segments | not extracted (capacitance only) | 0.717 nH against 0.858 nH simulated | Grover and Greenhouse sums |
| R at 27 °C | 11.31 Ω (metal 10.23, vias 1.08) | not extracted | 43.5 Ω against 5.17 Ω simulated | ρl / (wδ(1 − e^(−t/δ))) |
| C to substrate, ends joined | 7.64 fF (plate 4.00 and fringe 3.64 of Metal2) | 12.61 fF by layer, 12.46 fF as one net | Cox1 + Cox2 = 13.69 fF | 2 Cox = lw εox / tox |
| Ends, seen with the other end grounded | 9.14 and 3.35 fF | 10.19 and 6.51 fF | 7.02 and 6.67 fF (Cox1, Cox2) | half the plate at each end |
| Between layers | 36.1 fF of overlap, unweighted | 45.67 fF, 3.88 fF weighted, Cab 2.05 fF | Cs 18.0 fF | Cs over the underpass only |

The estimate took the plate and fringe of Metal2 alone (7.64 fF, where the extraction gives 6.61 fF for Metal2) and left out the three layers above, which the extraction puts at 5.99 fF to the substrate. That is why b, at the Metal5 end, sees nearly twice the estimate. Between adjacent layers the extraction finds 15.0 fF where the estimate's plate overlap gives 12.0 fF, the rest being fringe between the layers.

A 6 Gb/s 1:2 Demultiplexer Design Using Micro Stacked Spiral Inductor in CMOS Technology (section III.1, Table 3) measured a pi model of 10 µm stacked spirals on a 0.18 µm process, with less than half of this spiral's area. Its Cox at each end is 4.7 to 19.6 fF, and for the five-layer spiral of 2.5 turns (inductor 1) the two ends add up to 13.7 fF, close to the 12.6 fF extracted here. Its Cs between the ends is 9.4 to 18 fF, well above the Cab here, but it is fitted to measurements up to 9 GHz, far below resonance, where Cs hardly affects the series impedance (section II.2, equations 2 and 3). Its measured Ls came out at 0.60 to 0.84 of the simulated value and its Rs at five to eight times, which the paper relates to the many metal layers (Ls) and the small area (Rs). This model's d.c. R (the skin effect adds 0.01 % at 5 GHz, eddy currents about 6 %) is therefore a lower bound. The spiral's R is taken off its load resistor, so an error in R shifts the load and not the peaking.

On-chip Inductor Modeling in Digital CMOS Technology and Dual Band RF Receiver Design Using Modeled Inductor (section II) gives the Grover self and mutual terms (equations 2.1 to 2.5) that minpex.spiral sums. Its Table 1 puts half the plate capacitance at each end (Cox), which is the sharing by position used here for a coil on one layer, whose metal lies at a mean position of one half. Its Cs is the overlap of the underpass that brings the inner end out. This spiral has none, since both ends sit at its outer corner, and the coupling between the stacked layers takes its place.

## Effect on the block bench

`python3 tools/blockrun.py benches/blocks/mux_pdrv_tb.sp --corner typical` was run with the extracted capacitances and, in a copy of its folder, with the estimate's Ca and Cb and no Cab (about one CPU minute each).

| Figure (mux_pdrv_tb, typical) | Estimate | Extracted layers |
| --- | --- | --- |
| tx_1010_mvppd | 864.04 | 864.21 |
| pd_overshoot_pct | 3.96 | 4.06 |
| mux_peak_over_settled_pct | 44.63 | 45.94 |
| stress_ratio | 0.909 | 0.908 |

The other block benches that include `models/spiral.spice`, the other corners, and `signoff run signoff/mux_pdrv.toml`, whose row simulates `build/layout/spiral_device.spice`, have not been rerun.
