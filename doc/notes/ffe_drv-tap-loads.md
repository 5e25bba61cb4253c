# ffe_drv: one predriver for three loads

The three taps use one `mux_pdrv`, whose spirals were sized for the main pair (16 emitters a side, about 100 fF on each predriver output with its diffusion capacitance). The post pair has 8 emitters and the pre pair 4, so their predrivers were lightly loaded. In `mux_pdrv_tb`, which now drives the three taps from three predrivers with every unit on main, the pre and post outputs overshot a data step by 35% and 31% at typical against 5.8% for main, and the pre tap's high level rose 0.04 V above the main tap's.

Each pre input now carries 16 dummy emitters (Q13, Q17 and Q14, Q18) and each post input 8 (Q15, Q16), with emitter and collector on the cascode's emitter node of the same side. That node sits a cascode Vbe and 0.25 V below VCC, so the dummies are at most about 0.45 V forward at 0 °C and carry nothing, while their junctions track the pairs' process. The dummies alone brought the overshoot to 23% (pre and post), since unbiased junctions give none of the main pair's diffusion capacitance. A 6 x 6 µm cap_cmim from each pre and post input to VCC (C3 to C6, about 55 fF) supplies the rest.

`mux_pdrv_tb` on the schematic netlists, every unit on main, typical before the `dtemp` values of `make dtemp` were written, the other two from `make crossed` after:

| Figure | typical | slow_cold | fast_slowpassive |
| --- | --- | --- | --- |
| main output overshoot, % | 5.5 | 5.4 | 5.5 |
| pre output overshoot, % | 2.9 | 2.2 | 1.9 |
| post output overshoot, % | 2.6 | 2.6 | 2.4 |
| pre high level above main, V | −0.005 | 0.007 | 0.008 |

With every unit on main the pre and post pairs carry no current, which is their lightest load. A post pair at code 10 carries 5 mA and adds its own diffusion capacitance, so the post predriver then sits between this case and the main tap.
