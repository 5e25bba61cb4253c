# clock_duty bench: ramped start

The clock-path bench runs the clock tree as in the lane, with the retime latches, final muxes and serialiser stages as loads, and writes the final muxes' clock to `clock_duty.txt` for `make clocks` and `make crossed`. It found its operating point with the lane's `optran 1 0 0 100p 60n 10n`, in which VCC and VDD step from zero in the first time step. At fast_hot_low that start stopped with a time step too small at Q2 of the duty detector (`xclk.xdcd.xq2`), and at slow_fastpassive at Q4 of ck_dcc (`xclk.xdcc.xq4`). The same start had already failed the lane and the two-tree clock bench at the slow corner ("ck_dcc: operating point of the two-tree clock bench at the slow corner").

## Start

Every source now rises from zero over 10 ns inside the transient: VCC, VDD, the reference and load currents, the duty code, the static data levels of the retime latches and serialiser loads, and the clock's levels. A 50 ps optran with every source still at zero gives the start. The clock tree bench needs 5 ns there to discharge the cells' nodesets before a ramp taken in long steps. This bench ramps in 5 ps steps, and private copies run to 12 ns got through the ramp from the 50 ps start at slow_cold, fast_slowpassive and fast, the corners where the clock tree bench did not. The clock's two harmonics carry a delay of t0 = 30 ns, so each holds its low plateau until t0 and then runs exactly as before, starting at its low level. Two ramps in series with them (`vckrp`, `vckrn`) take the plateau, 1.12779 V and 1.87221 V, down to zero at time zero. The reset is released at t0 + 1 ns, and the output starts at t0. The bench writes `clock_duty.txt` with its time counted from t0, so the file reads as before, from 0 to 45 ns.

The run keeps its 5 ps step limit from time zero. A run that lifted the limit (`set nostepsizelimit`) and brought it back at a stop shortly before t0 stopped at fast_hot_low with a step of 1e-21 s at `xclk.xdcc.xq3`. The stop came at 59.99 ns in one run and at 59 ns in another, with t0 then at 60 ns, and both failed within 0.7 ns of it, after steps of up to 0.9 ns. The clock tree bench survives the same change of step from 320 ps steps. The settling from 10 ns to t0 therefore runs at 5 ps, and t0 is 30 ns rather than 60 ns to keep its cost down. The bias filters have time constants of about 5 ns (`nb_clk`, 2.4 kΩ of rppd and a 36 µm square cmim), and the high time is read from 71 ns on, 61 ns after the ramp ends.

## Results

Schematic netlists, duty code 0, `tools/blockrun.py` (typical, slow, fast) and `make crossed` runs (the four crossed corners). The high time is the mean over the last 4 ns of the 45 ns run, and the gear edges are the rising edges of `clk_gear` in the last 20 ns. The before column is from the previous crossed-corner table, with the step start. The slow_fastpassive run used the spiral model before it took its extracted capacitances, and the other runs the model after.

| corner | high time of ckmp − ckmn (ps) | clk_gear edges | CPU (s) | before (ps) |
| --- | --- | --- | --- | --- |
| typical | 89.37 | 6 | not recorded | |
| slow | 88.21 | 6 | not recorded | |
| fast | 90.23 | 6 | not recorded | |
| slow_cold | 88.94 | 6 | 840 | 88.71 |
| fast_hot_low | 89.42 | 6 | 856 | failed |
| slow_fastpassive | 89.39 | 6 | 753 | failed |
| fast_slowpassive | 89.09 | 6 | 838 | 89.34 |

A run now takes about 14 CPU minutes. The same deck serves `make clocks` with runs of 8 ns, each of which now spends 30 ns in 5 ps steps before its clock starts.
