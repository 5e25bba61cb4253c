# mux_pdrv layout

The final mux, its emitter followers and its predriver are drawn by `layout/mux_pdrv.tcl` in Magic, and each of the four spirals is an instance of the cell drawn by `layout/spiral.tcl`. `make layout` builds both into `build/layout/device/`, together with the kit PCells that `layout/pcells.py` writes through KLayout. The npn13G2 devices are the kit's cells from `sg13g2_pr.gds`, read with `gds readonly true`, so 32 unrotated cells stand for the schematic's emitters (Nx = 2 as two cells in parallel). The MOS tails and cascodes are multi-finger PCells, with one finger for each unit of the schematic's m.

The block is 155 µm by 78 µm (11,100 µm²). The tails and cascodes are placed along the vss rail at the bottom, with substrate ties under the rail. Above them are two rows of npn13G2 cells: the data pairs, followers and predriver pair on top, and the clock pairs and both clamps below. The resistors and spirals are placed above the collector buses, and the vcc and cm rails run along the top. Every spiral has its Metal2 end (a) on the rail above it and its Metal5 end (b) led down its left side onto the top head of its load resistor.

## Views

| View | Spiral cell | Used for |
| --- | --- | --- |
| device | the drawn spiral; in the schematic one two-terminal device (`layout/spiral_device.spice`) | DRC, LVS, the pex check, the row |
| cut | the spiral's two end squares only; in the schematic nothing (`layout/spiral_cut.spice`) | the block's wiring, extracted by `signoff extract -D view=cut` |

Magic has no device for a Metal2 to Metal5 spiral, and the kit's KLayout deck knows only its own TopMetal inductors. In the device view each spiral is therefore metal between its ends, which shorts them. `make layout` extracts the cut view instead, where Magic matches every other device and net of the schematic, and `layout/extracted.py` then places one spiral device between the nets on which each spiral's drawn ends land (traced over the metals and vias of the cut GDS, named by the labels of the top cell). That file, `build/layout/mux_pdrv.spice`, is the block's `extracted` netlist, and signoff's pex check compares it with the schematic.

## Results

From `signoff run signoff/mux_pdrv.toml` on the extracted layout:

| Check | Result |
| --- | --- |
| drc | zero violations in both cells |
| lvs, cut view (`signoff extract`) | match: all 130 devices and every net but the spirals' |
| lvs, device view | fails, first on the schematic's four ideal wire loads (Cw1 to Cw4), then in the kit's deck, which finds no inductor |
| pex | mux_pdrv 346.2 fF of wiring, spiral 12.48 fF |
| final_swing_1010 | 839.3 (typical), 807.6 (slow) and 860.7 (fast) mVppd, against 600 |

The schematic gives 856 to 885 mVppd for the same pattern.

## Failures met

The first DRC run found 474 Cnt.d errors (GatPoly enclosure of a contact, 0.07 µm) along the gate straps. Magic's polycontact array put its contacts at the edge of a strap that was exactly as wide as the contact area. The poly strap is now 0.08 µm wider than the contact area on every side.

Magic draws a via array larger than 3 × 3 at the 0.29 µm array space in both directions, where rule V2.b1 asks for it in one only, so a 2.56 µm line holds 25 vias and not the 30 that `minpex/spiral.py` counted. The model now counts vias as Magic draws them, which raises the spiral's R from 11.13 to 11.31 Ω.
