# Model and driver bench: the final muxes' clock at each corner

The model's pulse run (`blocks` bench) and the `driver` bench drive the clock inputs of the three final
muxes from a PWL source through 100 Ω a side. Both used the typical corner's clock at every corner:
levels of VCC − 0.88 V and VCC − 1.18 V, exactly 50% duty, and linear edges of 35 ps (model) or 20 ps
(driver) from end to end. In the lane the same inputs are driven by the clock tree, whose high level
sits about a Vbe below VCC, so it moves with temperature and with the HBT corner. At the slow corner the
model read 6.07% above the transistor lane (`lane` bench, slow, schematic).

Both benches now run the clock path first, as the duty bench builds it: the bias, `clock_tree` at the
corner's centring duty code with the chopper at rest, the retime chains with their final muxes, and the
driver with its pads, for 1.2 ns. The levels of `ckmp` and `ckmn` and the 20-80% times of ckmp − ckmn
are read over the last four clock periods. The pulse and driver decks then take a PWL clock at that
common mode and swing, with ramps of the measured rising and falling times divided by 0.6. Both sides
get the same levels, so the differential still crosses zero at the ramps' centres and the duty stays
exactly 50%. The model adds the duty path's alternate UI widths itself, as before. The static decks
(impedance and return loss) keep both clock inputs at VCC − 1.03 V.

| Corner | VCC, V | High, V | Low, V | 20-80% rise / fall, ps | Typical corner's clock, high / low, V |
| --- | --- | --- | --- | --- | --- |
| typical | 2.5 | 1.620 | 1.343 | 20.5 / 18.9 | 1.620 / 1.320 |
| slow | 2.375 | 1.549 | 1.258 | 25.4 / 24.5 | 1.495 / 1.195 |
| fast | 2.625 | 1.738 | 1.459 | 17.9 / 16.9 | 1.745 / 1.445 |

The levels are the means of both sides, which agree within 4 mV. The figures are from the schematic
clock path in the `driver` bench at each corner and the `blocks` bench at slow, which gave the same
values, and both benches print them as `clock_high_v`, `clock_low_v` and `clock_edge_ps`. The window
was checked at slow: a run of 3.2 ns gave the same levels within 0.5 mV and edges within 0.1 ps over
its last four periods, and a run with 1 ps steps in place of 5 ps read the edges 0.4 ps faster. Against
these, the old clock's high and low levels sat 54 and 63 mV low at slow, its low level sat 23 mV low at
typical and 14 mV low at fast, and its swing of 0.30 V a side compares with 0.28 to 0.29 V measured.

The driver bench needs the clock path's cells in its netlist, the same cells as the `blocks` bench.

## Results at the slow corner

| Figure | Before | After |
| --- | --- | --- |
| `lane.model_error_pct` | 6.07% | 6.08% |
| model eye over the lane's 127 bits | 179.89 mV | 179.92 mV |
| `lane.eye_height_mv` | 169.6 | 169.6 |
| `blocks.model_eye_height_mv` | 179.8 | 180.0 |
| `blocks.offset_mv` | 0.2637 | 0.2547 |
| `driver.stress_ratio` | 0.8623 | 0.823 |
| `driver.swing_mvppd` | 784.0 | 782.6 |
| `driver.deemph_min_db` | 0.2821 | 0.2575 |

All figures are from the schematic runs (`lane`, `blocks` and `driver` benches at slow, with `mux_pdrv`
and the spiral from their extraction). The model's eye moved by 0.03 mV over the lane's bits, so the
clock's levels and edges do not explain the model's 6% above the transistor lane at slow, and that
difference is still open. In the driver bench the worst Vce at the first clock edge fell from 1.207 V
to 1.152 V (`xmain.xq5`), because the clock's higher common mode at slow lowers the Vce of the muxes'
clock pairs.
