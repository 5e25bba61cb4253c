# Spiral: checked where it is placed

The block's own netlist takes each spiral as a coil device between the nets that its drawn ends land on (`layout/extracted.py` on the cut view), so only the ends come from the drawn metal. A short across two turns of a placed spiral passed every check. `tests/faults/spiral_strap.patch` fills the 0.24 µm gap between L1's Metal5 lead and the next turn of Metal5, which shorts the last whole turn of that layer. With it, `make layout` passes, signoff's DRC finds no violation, the nets of `build/layout/mux_pdrv.spice` are unchanged (the cut view's mxla wiring moves from 2.321 to 2.337 fF to vss), the device view's LVS still reads each spiral as a wire, and `tests/test_spiral_layout.py` passes, since it draws the spiral cell alone.

## Check

`layout/spiral_in_place.py` reads `build/layout/device/mux_pdrv.gds` with KLayout, flattens the block and checks every placed spiral at its own origin and orientation. `tests/test_spiral_in_place.py` runs it on the built block and on a block drawn afresh from `layout/spiral.tcl` and `layout/mux_pdrv.tcl`, so the `[[fault]]` of the patch needs no rebuild.

| Item | Passes when |
| --- | --- |
| Metal2 to Metal5 inside the coil's bounding box | equal to the segment list of `minpex.spiral.layout_rows`, exactly |
| the same layers in a 0.5 µm ring around the box | only straight leads from a port, no wider than the port |
| Via2 to Via4 | no cut outside the three via squares, and 25 cuts in each |
| Via1 and TopVia1 within the ring | none |
| port labels | a on Metal2 text (10/25) and b on Metal5 text (67/25), inside their end squares |
| resistance from a to b | within 3 % of the Grover model's d.c. total |

The 0.5 µm ring is more than twice the 0.24 µm spacing rule, so any shape that touches the outer turn lies in it, and it stays clear of the block's own Metal5 lead, which runs 1.0 µm beside the coil. The resistance comes from the drawn shapes inside the ring on a rectilinear mesh whose lines hold every shape edge, with the kit's typical sheet and via resistances from its Magic extraction rules (88 mΩ/sq for Metal2 to Metal5, 9 Ω a cut). The ends are the leads where they cross the coil's bounding box.

| Mesh step (L1) | 0.4 µm | 0.2 µm | 0.1 µm | 0.05 µm | 0.025 µm |
| --- | --- | --- | --- | --- | --- |
| R from a to b | 11.228 Ω | 11.184 Ω | 11.161 Ω | 11.150 Ω | 11.145 Ω |

The check uses 0.05 µm, within 0.1 % of the finest step and 1.6 s a spiral. Every spiral of the drawn block gives 11.150 Ω against the model's 11.310 Ω (−1.42 %). Half of that is the model's printed width, 16 to 20 nm under the drawn 2.56 µm (the model gives 11.234 Ω at the drawn width), and the rest lies in the bends, which the model counts as 0.56 of a square each, and in the ends. A short across two turns of one layer takes out at least a whole turn, more than 10 % of R, so 3 % passes the drawn coil with twice its known difference and fails every such short. With the patch, L1 measures 9.700 Ω (−14.2 %), and the check also reports 0.614 µm² of Metal5 that the script does not draw.

## Capacitance in place

`python3 layout/spiral_in_place.py --capacitance FOLDER` cuts the flattened block to 10 µm around each coil (more than Magic's 8 µm side halo), cuts the coil's two leads back 0.5 µm from it so that the coil is a net of its own, and extracts the window with Magic 8.3.629 and the kit's tech (`extract all`, `ext2spice cthresh 0`).

| Spiral (extracted layout, in the block) | To substrate | To the a end's rail | To its own b lead | To other nets | Total |
| --- | --- | --- | --- | --- | --- |
| L1 (18, 63.5), vcc to mxla | 11.069 fF | 1.182 fF | 1.241 fF | 0.166 fF | 13.657 fF |
| L2 (42, 63.5), vcc to mxlb | 11.297 fF | 1.091 fF | 1.241 fF | 0.091 fF | 13.720 fF |
| L3 (95, 63.5), cm to pla | 11.034 fF | 1.091 fF | 1.257 fF | 0.283 fF | 13.665 fF |
| L4 (119, 63.5), cm to plb | 10.967 fF | 1.478 fF | 1.257 fF | 0.182 fF | 13.885 fF |

The spiral alone, extracted as one net, has 12.46 fF to the substrate, and the model's Ca + Cb hold 12.61 fF, with Cab 2.05 fF across the ends (`doc/notes/spiral-extraction.md`). In the block the neighbours take 9 to 12 % of the field to the substrate and add 2.4 to 2.9 fF of their own, so each coil sees 10 to 11 % more in all. Nearly all of that is coupling to the rail above the coil and to the Metal5 lead down its left side, which carry the coil's own end nets. It includes the faces of the 0.5 µm cuts. The model and the device netlist that signoff simulates take Ca, Cb and Cab from the spiral extracted alone, and the cut view's wiring has only the coil's end squares, so neither holds this coupling. It has not been added to the block's netlist.
