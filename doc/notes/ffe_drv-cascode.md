# ffe_drv: output stack without Vce margin at 0 °C

The driver's pairs had their collectors on the line, so the main pair's Vce was the predriver's shift below VCC plus one Vbe less the line's drop, and the predriver's off device saw two Vbe less the same shift. The two add to about three Vbe, 2.75 to 2.8 V at 0 °C against twice the 1.4 V rating, and no shift gave both devices margin. The block benches showed it: the main pair reached 1.403 V at `fast_slowpassive` in `mux_pdrv_tb` (stress 1.002) and 1.384 V at `slow_cold` in `ffe_drv_tb`.

Each output side now has a common-base cascode (Q9 to Q12, 2 x 8 emitters a side, as the main pair) between the pairs and the line. Its base (vcb) sits about 0.25 V below VCC on an rppd divider of 3 and 37 kΩ, held to VCC by a 0.6 pF cap_cmim. The pairs' Vce is then the shift less that drop, whatever Vbe does, so the shift could rise to about 0.75 V. In `mux_pdrv` R3 went from 158 to 222 Ω (3 µm wide for its 3.4 mA), with R6 kept (see "mux_pdrv: predriver Vce while the bias falls and recovers" for why it stays).

`mux_pdrv_tb` on the schematic netlists, typical before the `dtemp` values of `make dtemp` were written, `slow_cold` and `fast_slowpassive` from `make crossed` after:

| Figure | typical | slow_cold | fast_slowpassive |
| --- | --- | --- | --- |
| predriver high level below VCC, V | 0.762 | 0.754 | 0.847 |
| predriver pair Vce, largest, V | 0.997 | 1.063 | 1.005 |
| main pair Vce, largest, V | 0.806 | 0.771 | 0.849 |
| cascode Vce, largest, V | 0.883 | 0.921 | 0.927 |
| lowest unit drain in the driver, V | 0.465 | 0.345 | 0.558 |
| 1010 swing at the line, mVppd | 915 | 883 | 1042 |

The largest device in the bench is now the emitter follower Q7 (see "mux_pdrv: follower Vce at each clock edge"). The lowest unit drain, 0.34 V at `slow_cold`, is where the hv switch and the unit source share what the shift leaves below the main pair's emitters.

The signoff bench `final` (extracted `mux_pdrv` into the driver at FFE off) gives 840, 785 and 869 mVppd at typical, slow and fast in the clean-clone CI run of 8b7296e, against 839, 807 and 861 before. The 22 mV lost at the slow corner is the cascode's low side: at 100 °C its base-collector junction is about 0.35 V forward while the line sits low.
