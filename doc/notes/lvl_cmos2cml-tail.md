# lvl_cmos2cml: tail headroom

The converter steers a tail of seven unit sinks (0.35 mA nominal) between two 10 µm sg13_lv NMOS devices under npn cascodes. M1 takes the CMOS input and M2 takes its complement `inb`, made by an inverter on VDD inside the cell (M4 at 3 µm, M5 at 1.5 µm). The device that is on always has its gate at VDD, so the tail sits at VDD − Vgs in both input states and the sinks carry the same current either way.

## Failure

M2 was first held at a reference from a divider on VDD (0.72 VDD, with a 20 µm pair). With the input high the tail sat at VDD − Vgs, but with the input low it hung from the reference and fell to 0.28 V at typical, 0.23 V at slow and 0.19 V at slow_cold. A unit sink needs about 0.3 V to stay saturated, so the tail current depended on the input state. The outp swing was 31 to 48 mV smaller than the outn swing at every corner, which the 8:4 latches see as an input offset.

## Repair

M2 is driven from the inverted input, and the divider (R3, R4, C2) was removed. The 20 µm pair only served to keep Vgs low under the reference. With either gate at VDD a 10 µm pair leaves the tail at 0.41 V at slow_cold, and its smaller gates load `in` and `inb` less. The load on `in` drops from 20 µm of gate to 14.5 µm.

The inverter makes `inb` cross VDD/2 30 to 70 ps after `in`. This skew follows the edge of `in` more than the inverter's size: at slow_cold a 3 µm/6 µm inverter shortened it by only 4 to 6 ps while loading `in` twice as much. Because the pair switches where its two gate voltages meet, the differential crossing moves later by about half the skew. On a falling input both devices are briefly nearly off, so the falling output edge is slower than the rising one at the slow corners.

## Results

Schematic netlist, `lvl_cmos2cml_tb.sp` run with `tools/blockrun.py` at each corner. Swings are single-ended, the offset is swing_p − swing_n, and the tail is its lowest level in the settled input-low and input-high windows.

| Corner | swing_p before (mV) | swing_n before (mV) | Offset before (mV) | Tail low / high before (V) | swing_p after (mV) | swing_n after (mV) | Offset after (mV) | Tail low / high after (V) |
|---|---|---|---|---|---|---|---|---|
| typical | 297 | 337 | −40.2 | 0.28 / 0.58 | 330 | 330 | 0.0 | 0.52 / 0.52 |
| slow | 311 | 354 | −43.3 | 0.23 / 0.51 | 347 | 347 | 0.0 | 0.45 / 0.45 |
| fast | 287 | 324 | −37.5 | 0.35 / 0.67 | 318 | 318 | 0.0 | 0.61 / 0.61 |
| slow_cold | 292 | 340 | −48.3 | 0.19 / 0.47 | 332 | 332 | 0.0 | 0.41 / 0.41 |
| fast_hot_low | 287 | 318 | −31.1 | 0.33 / 0.61 | 313 | 313 | 0.0 | 0.54 / 0.54 |
| slow_fastpassive | 262 | 297 | −35.8 | 0.23 / 0.51 | 291 | 291 | 0.0 | 0.45 / 0.45 |
| fast_slowpassive | 340 | 385 | −45.1 | 0.36 / 0.67 | 378 | 378 | 0.0 | 0.61 / 0.61 |

The swing on both outputs is now what outn had before, because the tail no longer loses current with the input low. Timing and stress after the repair are given below, with the figures before it in parentheses. Delays run from `in` at VDD/2 to the differential zero crossing, and edges from −0.18 V to +0.18 V of the difference.

| Corner | inb after in, rise / fall (ps) | delay_rise1 / delay_fall1 (ps) | out_rise / out_fall (ps) | Largest Vce (V) | Largest lv MOS voltage (V) | Stress |
|---|---|---|---|---|---|---|
| typical | 42 / 48 | 92 / 72 (78 / 51) | 51 / 69 (58 / 64) | 1.255 (1.251) | 1.329 (1.288) | 0.896 (0.893) |
| slow | 61 / 69 | 118 / 96 (97 / 61) | 62 / 99 (65 / 78) | 1.195 (1.201) | 1.282 (1.240) | 0.855 (0.858) |
| fast | 30 / 34 | 71 / 56 (61 / 43) | 39 / 51 (51 / 51) | 1.301 (1.297) | 1.391 (1.367) | 0.929 (0.926) |
| slow_cold | 60 / 70 | 113 / 93 (89 / 55) | 55 / 100 (61 / 72) | 1.261 (1.268) | 1.237 (1.178) | 0.901 (0.906) |
| fast_hot_low | 37 / 43 | 83 / 66 (73 / 46) | 51 / 66 (60 / 65) | 1.152 (1.146) | 1.284 (1.259) | 0.856 (0.840) |
| slow_fastpassive | 60 / 69 | 101 / 88 (83 / 44) | 60 / 107 (66 / 93) | 1.155 (1.160) | 1.304 (1.259) | 0.869 (0.839) |
| fast_slowpassive | 30 / 35 | 84 / 65 (73 / 57) | 44 / 46 (55 / 57) | 1.328 (1.323) | 1.377 (1.348) | 0.949 (0.945) |

The difference between the rising and falling delays shrinks from 16 to 39 ps to 13 to 22 ps, and every delay grows by 8 to 44 ps. The largest lv MOS voltage is now M2's drain to gate (lv_vdg_max2), because M2's gate goes to 0 V like M1's and its edge from the inverter is sharper than the edge of `in`. It stays below 1.5 V with 0.11 V to spare at fast. Stress is the largest ratio of a Vce to 1.4 V or an lv MOS voltage to 1.5 V, and it includes lv_vdg_max2 after the repair. The idle figures and the idle VCC current (34 to 78 µA over the corners) are unchanged to within 0.5 µA.

The bench prints these figures besides its earlier ones:

| Figure | Meaning |
|---|---|
| swing_offset | swing_p − swing_n |
| tail_min_in_low, tail_min_in_high | lowest tail level with the input settled low (12.5 to 14.8 ns) and high (15.5 to 18 ns) |
| inv_delay_rise, inv_delay_fall | `in` at VDD/2 to `inb` at VDD/2, for `inb` rising and falling |
| lv_vdg_max2, idle_vdg2 | M2's drain to gate voltage, largest while running and in idle |
