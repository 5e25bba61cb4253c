# Self-heating on in the block benches

Every npn13G2 of the lane runs with self-heating off (`selft=0`) and a fixed `dtemp` for its own mean
temperature rise (note "Self-heating in the lane run"). The kit's npn13G2 model sets the thermal resistance to
3.26 K/mW × (4/Nx)^0.9, which is 11.35 K/mW at one emitter, 6.08 K/mW at two and 1.75 K/mW at eight, and
the thermal capacitance to 1.6 pF × (Nx/4)^0.95, so the thermal time constant is about 5 ns at every
emitter count. `make dtemp` writes each device's `dtemp` as that resistance times the device's mean power
over 100 UI of PRBS in a typical lane run (`tools/dtemp.py`).

What the fixed rise leaves out was bounded by running each block bench that holds an npn13G2 once more at
the typical corner with `selft=1` and no `dtemp` on every npn13G2 of the cells. The bench's own helper
devices (clock followers and conduction references) keep their settings. Both runs used the schematic
netlists of the same cells, with the `dtemp` values committed before `tools/dtemp.py` was first run. A
third run at `selft=0` used the values of the trial `tools/dtemp.py` run on those cells (last column). The
closed duty loop (`duty_loop_tb`, about 160 CPU minutes) was not run.

## Results

Schematic, typical corner, block benches.

| Bench | Figure | `selft=0` | `selft=1` | Difference | `selft=0`, new `dtemp` |
| --- | --- | --- | --- | --- | --- |
| latch_cml | clock to Q, largest | 13.3 ps | 13.1 ps | −0.2 ps | 13.3 ps |
| latch_cml | smallest swing | 309.2 mV | 309.1 mV | −0.1 mV | 309.3 mV |
| mux2_cml | clock to Q, largest | 10.7 ps | 11.0 ps | +0.3 ps | 10.7 ps (ramped start) |
| mux2_cml | smallest eye at the centre | 295.7 mV | 295.6 mV | −0.1 mV | 295.8 mV (ramped start) |
| latch_cml_pk | chain eye, smallest | 226.3 mV | 217.7 mV | −8.6 mV | 227.0 mV |
| latch_cml_pk | clock to Q, largest | 10.4 ps | 10.3 ps | −0.1 ps | 10.5 ps |
| latch_cml_pk, short load | chain eye, smallest | 266.8 mV | 259.8 mV | −7.0 mV | 267.0 mV |
| ck_buf | rise time | 24.92 ps | 25.25 ps | +0.33 ps | 24.86 ps |
| ck_buf | duty distortion | 0.12 ps | 0.17 ps | +0.06 ps | 0.11 ps |
| ck_buf | output resistance at DC | 49.1 Ω | 50.9 Ω | +1.8 Ω | 48.4 Ω |
| ck_dcc | high-time error at code 16 | 2.58 ps | 1.77 ps | −0.81 ps | 2.46 ps |
| ck_dcc | high-time error at code 31 | 30.40 ps | 28.28 ps | −2.12 ps | 30.07 ps |
| ck_dcc | code for 50/50 | 13 | 14 | +1 | 13 |
| ck_dcc | step | 0.708 ps | 0.711 ps | +0.003 ps | 0.708 ps |
| div2_cml | clock to Q | 17.93 ps | 18.09 ps | +0.17 ps | 17.92 ps |
| dcd_avg | residual | 0.11 ps | 0.25 ps | +0.14 ps | 0.10 ps |
| dcd_avg | gain, chop 0 | 0.962 mV/ps | 0.978 mV/ps | +1.6 % | 0.962 mV/ps |
| rst_sync | edges to release (min, max) | 1, 2 | 1, 2 | 0 | 1, 2 |
| lvl_cmos2cml | swing, p side | 297.0 mV | 297.0 mV | +0.06 mV | 297.0 mV |
| clock_tree | clk_gear to clk_word | 134.82 ps | 134.83 ps | +0.01 ps | 134.83 ps |
| clock_duty | final muxes' clock high time, code 0 | 89.37 ps | 89.24 ps | −0.13 ps | 89.22 ps |
| mux2_tspc | order errors | 0 | 0 | 0 | 0 |
| mux_pdrv | output swing, 1010 | 864.2 mV | 863.5 mV | −0.7 mV | 863.9 mV |
| mux_pdrv | main Vce, largest | 1.328 V | 1.323 V | −5 mV | 1.325 V |
| ffe_drv | swing | 827.4 mV | 827.1 mV | −0.3 mV | 827.3 mV |
| ffe_drv | de-emphasis at post 14 | 18.340 dB | 18.340 dB | 0.00 dB | 18.340 dB |
| ffe_drv | main Vce, largest, taps off | 1.357 V | 1.352 V | −5 mV | 1.354 V |

Every bench ran with self-heating on, and none printed a NaN from the temperature limiting function. The
lane's failures with self-heating on came from the whole lane deck (note "Self-heating in the lane run"),
which these runs don't repeat, and the benches were run at the typical corner only.

The `mux2_cml` bench at `selft=0` with the new `dtemp` values did not start: its operating point, found with
the supplies held at their full values, stopped at once with "Transient solution failed". A copy of the
bench whose supplies, reference and `pd` ramp from zero over 0.8 ns, with the all-zero `optran` start of the
clock-tree bench, ran at `selft=0` with the old and the new values and at `selft=1`, and gave the same
figures as the held start after 120 ns. The committed bench now has that ramped start, and `make dtemp` wrote the new values after it.

## Reading

With self-heating on, every bench still shows no bit errors, and the dividers and serialiser keep their
order. The largest change is in `ck_dcc`, whose high-time error shifts by 0.5 to 0.8 ps at the middle codes,
about one code step, and whose 50/50 code moves from 13 to 14. The bench finds each code's operating point
with the clock held and then runs only 2.6 ns, less than one thermal time constant, so with `selft=1` each
pair still carries the temperature split of the held state. That shift is therefore an upper bound. The
`clock_duty` bench, the whole clock path with its clock running for 41 ns (eight thermal time constants)
before the 4 ns that it measures, moves the final muxes' high time by 0.13 ps at code 0, where `ck_dcc`
alone moved by 0.56 ps, and with the new `dtemp` values it comes within 0.02 ps of the self-heating run. The
duty loop trims a static shift of a code in any case.

The `latch_cml_pk` chain loses 7 to 9 mV of its smallest eye (3 to 4 %) although its start is ramped and
settled, and the new `dtemp` values don't reproduce the loss. It is taken to be the input pair heating over
runs of equal bits, which a fixed rise can't give. Every clock-to-Q moves by at most 0.3 ps, and the driver
and the final mux change by less than 1 mV of swing and 5 mV of Vce.

Elsewhere the new `dtemp` values move the `selft=0` figures by less than the self-heating runs do, so most
of the remaining difference is the thermal transient after each bench's start, code step or run of bits. The rise
is also fixed at its typical value and at the tap codes of the lane run (pre 0, post 10), while the
driver's dissipation changes with the codes.
