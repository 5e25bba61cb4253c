# ffe_drv layout

The FFE driver is drawn by `layout/ffe_drv.tcl` in Magic. The script draws two unit cells and places them as an array: `ffe_unit`, one steered unit with its two switches, its two hv inverters and its bias devices, and `ffe_main`, one tenth of the always-main group (a tenth of MS1, MU1, MU2 and MU3 of the schematic). `make layout` builds both into `build/layout/ffe/`, beside mux_pdrv, with the kit PCells that `layout/pcells.py` writes into `build/layout/ffe_pcells.gds`. The npn13G2 devices are the kit's cells from `sg13g2_pr.gds`, read with `gds readonly true`, so 136 unrotated cells stand for the schematic's emitters. Each unit's bias devices are one 14-finger PCell with its gates strapped in three groups (nb, nb_swing0, nb_swing1), and its switches are one 8-finger hv PCell with two gate groups.

The block is 320 µm by 103 µm (32,840 µm²), and the unit cell is 14.4 µm by 19.4 µm at an 18 µm row pitch, so that neighbouring rows share their vss rails.

## Placement

| Region | Contents |
| --- | --- |
| bottom, two rows of 16 units | row B: post 9 to 14 and the ten always-main units, whose sources join on uf; row A: pre 0 to 6 and post 0 to 8 |
| over each unit row | em, ep and eo on Metal4, one via3 from each unit's main and tap riser |
| left of the array | swing0 and swing1 bits (inverter, pass gate, hold-down), the joins of nb, nb_swing0 and nb_swing1 between the rows |
| both array ends | em, ep and eo on Metal5 from the row buses up to the pairs' tail buses |
| middle, four npn13G2 rows a side | pre pair and its 16 dummies (46 µm), post pair and its 8 dummies (57 µm), main pair (68 µm), cascodes (79 µm) |
| top | R1 and R2 (16 µm rppd) over the cascodes of each side, the lines out on Metal5 to pad points at the top edge, vcc on TopMetal1 |
| left edge | R6 and R5 (vcb), C2, C3 and C5 |
| right edge | R4 and R3 (vg), C1, C4 and C6 |

The two sides mirror about the block's centre line, cell for cell, with their ct risers, tail risers and terminations at mirrored places. Each row has one base net a side, so every base bus is a port of the block or vcb.

## Results

From `signoff run signoff/ffe_drv.toml` on the extracted layout (bench `drive`: the drawn driver between sources at the predriver's levels and edges behind 128 Ω, the lane's bias cell, both pad_esd cells, 100 Ω across the lines):

| Check | Result |
| --- | --- |
| drc | zero violations in ffe_drv and ffe_unit |
| lvs | match: 242 devices and 36 ports (ffe_drv), 9 devices and 8 ports (ffe_unit) |
| pex | ffe_drv 1981 fF of wiring, ffe_unit 34.3 fF |
| drive_return_loss | 13.39 (typical), 12.48 (slow) and 13.80 (fast) dB, against 8 |
| fault ffe_termination_via_left_out | caught by lvs: vcc lacks one rppd end, R2's top head is a net of its own |

The bench's other figures, extracted layout, at swing code 1 unless named:

| Figure | typical | slow | fast |
| --- | --- | --- | --- |
| swing at FFE off (mVppd) | 868.4 | 804.3 | 908.4 |
| settled swing at FFE off (mVppd) | 800.0 | 766.8 | 822.2 |
| de-emphasis at FFE off (dB) | 0.39 | 0.34 | 0.20 |
| de-emphasis with 14 post units (dB) | 16.74 | 20.32 | 16.77 |
| driver current (mA) | 16.22 | 14.92 | 17.55 |
| main pair Vce (V) | 0.43 to 0.83 | 0.29 to 0.74 | 0.48 to 0.84 |
| stress ratio, with swing code 3 and 14 post units | 0.805 | 0.764 | 0.846 |

The run took 14 minutes on two cores. The clean-clone CI run of 76d3c35, whose driver decks take steps of up to 5 ps (doc/notes/driver-bench-step.md), gave the same return loss, 871.3, 805.9 and 914.0 mVppd at FFE off, 0.39, 0.34 and 0.19 dB of de-emphasis at FFE off, 19.76, 17.69 and 16.12 dB with 14 post units, and stress ratios of 0.805, 0.764 and 0.846 (typical, slow, fast). The largest de-emphasis is the ratio of the first bit to a long-run level of about an eighth of it, so 6 mV of the long-run level moves it by about 1 dB.

## Wire loads against the schematic

The schematic carried five ideal wire loads (Cw1 to Cw5), which LVS refuses as ideal elements. As in mux_pdrv they are taken out of `cells/ffe_drv.sch`, and the extracted wiring stands in for them. The extraction gives these capacitances to every other net:

| Net | Schematic estimate (fF) | Extracted (fF) |
| --- | --- | --- |
| txp, txn | 10 | 26.0 |
| em | 20 | 315 |
| ep | 10 | 319 |
| eo | 15 | 244 |
| ctp, ctn | none | 105 |

The tail nets carry far more than estimated, because their Metal4 buses run the length of both unit rows and up both ends of the array. The lines themselves carry 16 fF a side more than estimated.

The same decks were run at the typical corner on the schematic netlist of the previous commit, which still held Cw1 to Cw5 (`benches/drive.py`'s figures called on that netlist, by hand):

| Figure (typical) | schematic with Cw1 to Cw5 | extracted layout |
| --- | --- | --- |
| return loss (dB) | 14.04 | 13.39 |
| swing at FFE off (mVppd) | 849.7 | 868.4 |
| de-emphasis at FFE off (dB) | 0.20 | 0.39 |
| de-emphasis with 14 post units (dB) | 19.13 | 16.74 |
| stress ratio | 0.805 | 0.805 |

The drawn lines cost 0.65 dB of return loss. The heavier tail nets are the larger change: the first bit at FFE off rises 0.19 dB further above the settled level, which narrows the margin of the ±0.5 dB row on the FFE-off de-emphasis in the lane, and the largest de-emphasis falls by 2.4 dB, still far above its 9 dB row.

## Failures met

The first extraction of ffe_drv found the 22 code ports unlabelled, although their labels sat on the units' Metal1. signoff takes a port's label only on a shape drawn in the top cell, so a patch of Metal1 is now drawn under each code label.

The first DRC run of ffe_drv found four V1.b violations (Via1 space, 0.22 µm) where a row of vias from each termination's Metal1 onto the cascode collector bus overlapped the vias of the collectors' own leads. The row is left out, and the Metal1 under each termination joins the leads instead.

The unit's first DRC run found two Metal1 notches of 0.1 µm and 0.05 µm between shapes of one net (gm at its via, vg at the well tie), which now overlap.

The hv inverters' PCell boxes of ThickGateOx lie 0.63 µm apart, under the 0.86 µm of TGO.e, and Magic draws no ThickGateOx of its own. `layout/pcells.py` therefore writes one plain box of ThickGateOx (`unit_thick_oxide`) that covers all four inverter devices and the well tie.
