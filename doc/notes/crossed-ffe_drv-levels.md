# ffe_drv bench: tap levels

The driver bench drives its three taps from ideal sources behind 128 Ω, the predriver's load. At slow_cold (ss, wcs, 2.375 V, 0 °C) the main pair reached 1.403 V of Vce against its 1.4 V rating (stress 1.002) with every unit on main. Those sources sat at the levels of the first predriver, high at VCC − 0.5 V with a 0.4 V swing.

## Cause

The predriver has changed since ("mux_pdrv: predriver Vce at the cold corners"). Its swing is now about 0.30 V, and its high level comes from the bias current and the rppd resistors alone. The mux_pdrv bench at slow_cold, which drives the driver's main pair from the predriver itself with every unit on main, gave these figures (schematic, its `make crossed` run):

| figure | value |
| --- | --- |
| predriver high level below VCC | 0.5506 V |
| predriver swing, single-ended | 0.2965 V |
| predriver overshoot | 3.0% |
| main pair Vce, largest | 1.347 V |
| main pair Vce, smallest | 0.807 V |

An earlier run of the same bench, before the spiral model took its extracted capacitances, gave 0.5505 V, 0.2965 V and 1.348 V, and set the bench's levels below.

So the lane's own predriver keeps the main pair 53 mV inside its rating at slow_cold, and the bench was wrong: its levels belonged to an earlier predriver.

## Fix

The taps now run at the predriver's levels at slow_cold, high at VCC − 0.55 V (`pd_drop`) with a 0.3 V swing (`pd_swing`), and start balanced at half that swing as before. The idle run is unchanged. The cell is unchanged.

## Results

Schematic netlists, `tools/blockrun.py` (typical, slow, fast) and `make crossed` runs (the four crossed corners). The Vce figures are the largest over the run with every unit on main (main pair), with 14 post units (post pair) and with 7 pre and 7 post units (pre pair). The last column gives the largest Vce with the old levels, from the previous crossed-corner table. Each crossed-corner run took 41 to 57 CPU s.

| corner | swing (mVppd) | post 14 de-emphasis (dB) | main pair Vce (V) | post pair Vce (V) | pre pair Vce (V) | largest Vce before (V) |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 827.4 | 18.34 | 1.357 | 1.352 | 1.349 | |
| slow | 799.8 | 18.36 | 1.286 | 1.279 | 1.277 | |
| fast | 847.3 | 18.28 | 1.388 | 1.380 | 1.379 | |
| slow_cold | 801.9 | 18.41 | 1.384 | 1.374 | 1.369 | 1.403 |
| fast_hot_low | 801.3 | 18.30 | 1.296 | 1.292 | 1.292 | 1.312 |
| slow_fastpassive | 735.5 | 18.29 | 1.310 | 1.304 | 1.304 | 1.327 |
| fast_slowpassive | 922.1 | 18.37 | 1.353 | 1.346 | 1.342 | 1.373 |

The bench still stands above the predriver at slow_cold, 1.384 V against 1.347 V, most likely from its 25 ps edges, which are faster than the predriver's. Its levels are fixed, while the predriver's move with the corner. The mux_pdrv bench gave these in its `make crossed` runs:

| corner | predriver high level below VCC (V) | predriver swing (V) | main pair Vce, largest (V) |
| --- | --- | --- | --- |
| slow_cold | 0.5506 | 0.2965 | 1.347 |
| fast_hot_low | 0.5225 | 0.2856 | 1.222 |
| slow_fastpassive | 0.5107 | 0.2748 | 1.219 |
| fast_slowpassive | 0.6163 | 0.3338 | 1.403 |

At fast_slowpassive (ff MOS, wcs passives and HBT, 2.625 V, 0 °C) the predriver sits 66 mV lower than the bench's taps with a larger swing, and drives the main pair to 1.403 V, over its rating, where the driver bench gives 1.353 V. That is a fault of the predriver's level at that corner, not of the bench, and it is not repaired here. `make crossed` now judges the mux_pdrv bench by the main pair's Vce as well, so the fault shows there.
