# ck_dcc: common mode of the clock input

The centre tap of ck_dcc's 100 Ω input termination was held by 150 fF alone, so only the clock source set the input pair's common mode. In the clock-input bench (`benches/clock_input.sp`) at the typical corner, the old schematic with an AC-coupled, ground-referenced source found its operating point with the pins at 0 V, and the output swing was 0.04 mV.

The tap is now fed through 5 kΩ (R18) from `cr`, which sits 0.25 V below a diode-connected npn13G2 (Q10) carrying a half unit of 25 µA from the `nb` mirror. The reference follows VCC and Vbe as the cascode emitters do, so an AC-coupled clock lands at 1.49 V at the typical corner, 1.41 V at the slow corner and 1.61 V at the fast corner. C1 is now 30 by 30 µm, about 1.4 pF. The cell draws 25 µA more from VCC (3.145 mA against 3.120 mA in `ck_dcc_tb` at typical).

The bench sweeps a DC-coupled source from 1.1 to 1.5 V and adds the AC-coupled point. A point fails on an output swing below 250 mV a side, on Q1 or Q2 below 0.4 V of Vce, on a tail voltage below 0.2 V, or on a duty shift of more than 10 ps against the 1.5 V point. A wider DC-coupled sweep, run on the schematic before the bias was added, set the range. The tail fell to 0.17 V at 1.0 V at the fast corner, and the pair's Vce to 0.41 V at 1.6 V at the slow corner. Every point passes at the seven corners. The AC-coupled high time is 3.1 to 3.4 ps longer than at 1.5 V because coupling removes the 45/55 clock's mean.

| Corner | Bias, V | Smallest swing, mV | Smallest Vce, V | Smallest tail voltage, V | Largest base-collector forward bias, V |
| --- | --- | --- | --- | --- | --- |
| typical | 1.495 | 327.9 | 0.627 | 0.288 | 0.259 |
| slow | 1.406 | 332.1 | 0.511 | 0.344 | 0.330 |
| fast | 1.610 | 321.6 | 0.634 | 0.270 | 0.260 |
| slow_cold | 1.332 | 328.8 | 0.515 | 0.258 | 0.405 |
| fast_hot_low | 1.472 | 303.1 | 0.531 | 0.361 | 0.279 |
| slow_fastpassive | 1.485 | 293.7 | 0.530 | 0.364 | 0.281 |
| fast_slowpassive | 1.547 | 361.8 | 0.681 | 0.255 | 0.242 |

At slow_cold the 1.5 V DC-coupled point forward-biases Q1's base-collector junction by 0.405 V, close to the 0.41 V that the clock path keeps to elsewhere, while its Vce stays at 0.515 V.

## Taken out again

With the bias in the cell, `signoff run signoff/lane.toml` in a clean clone failed the duty row: the worst of six mismatch samples was 0.0315 UI at typical, 0.0488 UI at slow (sample 4, over the 0.04 UI limit) and 0.0355 UI at fast. The same tree with `ck_dcc` back to its earlier schematic gave 0.0131, 0.0283 and 0.0135 UI (`signoff sim signoff/lane.toml duty` at typical, slow and fast), so the rise follows the bias network and not the driver's changes made at the same time. Five of the six typical samples rose, which a new draw of the mismatch alone would not explain. In sample 4 at slow the clock at the final muxes came out 1.43 ps short of half a period, and the final mux and the main tap's predriver roughly tripled that on the way to the pads (0.0143 UI at the clock, 0.026 at the mux output, 0.055 at the predriver output, 0.049 at the pads). Removing the pre and post padding, shorting R10 or moving the cascode base by 0.1 V either way moved the pad figure by less than 0.003 UI.

The cause inside the bias network was not found, so the cell went back to its earlier schematic and the bench (`benches/clock_input.sp`) was kept out of CI. On the earlier schematic its AC-coupled point fails, as it did before.

## Back in

The rise was a new mismatch draw of the data path after the detector's tap, not an effect of the bias network (doc/notes/duty-detector-tap.md). The detector now reads the main tap's predriver, and the bias network is back in the cell as described above, with the bench and its two rows in `signoff/lane.toml`.
