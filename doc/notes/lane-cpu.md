# Lane CPU time

The lane bench costs more than the 2.5 CPU seconds a UI that would keep `.ci/run` within 30
minutes. Three attempts to bring it down are recorded here. All runs are of the typical
schematic deck (12 665 equations, 1553 MOS devices, 524 npn13G2), one thread each.

## Where the time goes

ngspice's own accounting of a 6 ns run (operating point and transient, machine otherwise idle)
splits the transient into 65% device load, 23% LU factoring and 8% solving, at 4.1 Newton
iterations a time point and 3.8 ps a step on average. A profile of the same deck put 27% of all
samples in the PSP model and 11% in the maths library that it calls, so the 1553 MOS devices
cost about as much as the rest of the load together. The TSPC mux tree holds 912 of them. The
operating point, a 60 ns `optran` transient, took 2479 iterations, about 110 CPU seconds.

## Attempt 1: data source and step

Replacing the 32 kit flip-flops that drove the serialiser with PWL sources through 200 ohm
raised the rate from 21 to 32 ps of transient a CPU second. A largest step of 10 ps instead of
5 ps gained 13% in a short run but made the trapezoidal rule ring (`lane-timestep.md`).

## Attempt 2: integration method and tolerances

Each variant ran the same 9 ns deck, seven at a time on the 8 cores, so only the comparison
between rows holds. Time points and iterations are exact, seconds are CPU seconds of the
transient alone.

| Variant | Time points | Rejected | Iterations | CPU s |
| --- | --- | --- | --- | --- |
| trapezoidal, 5 ps largest step, pulse clock (the bench) | 2374 | 15 | 9785 | 380 |
| same, abstol 1e-10 | 2374 | 15 | 9666 | 359 |
| same, vntol 10 uV | 2374 | 15 | 9733 | 362 |
| Gear, 5 ps | 2787 | 273 | 11 067 | 419 |
| Gear, 10 ps | 2952 | 436 | 11 595 | 430 |
| Gear, 10 ps, voltage-based truncation error (`newtrunc`), sine clock | 2589 | 618 | 10 657 | 420 |
| trapezoidal, 5 ps, channel replaced by its terminations | 2377 | 18 | 9821 | 380 |
| trapezoidal, reltol 5e-3 | operating point failed | | | |
| trapezoidal, 10 ps or 7.5 ps, sine clock | stopped at 0.14 and 0.34 ns | | | |
| trapezoidal, 10 ps, xmu 0.4 | stopped at 0.14 ns | | | |
| trapezoidal, 10 ps, no channel | stopped at 0.04 ns | | | |

Looser current and voltage tolerances change nothing. Gear's method takes more points than the
trapezoidal rule, because its truncation error then sets the step, and the trapezoidal rule
above 5 ps stops with "timestep too small" within the first 0.4 ns at the driver's main pair or
the main final mux, with or without damping and with or without the channel. The channel's
vector-fitted poles cost nothing measurable.

## Attempt 3: breakpoints and start-up

The bench clock's pulse sources set four breakpoints a period, and ngspice shortens the step
after each one. With the clock given instead as the first and third harmonics of the same
square wave (45/55 set by a differential offset, 45 V/ns at the crossing against 60 V/ns for the
pulse), the 9 ns deck took 1843 time points instead of 2374 and 313 CPU seconds instead of 380,
so the step now sits at its 5 ps limit almost everywhere. The bench and the clock-path sweep of
`make clocks` now use this clock.

Starting from zero supplies ramped inside the transient, as the clock-tree bench does, would
save most of the operating point. In the lane it failed at the first time point, at the cascode
Q3 of `ck_dcc`, both after `optran`'s source stepping and with `uic`, so the lane keeps `optran`.

## Result

The whole lane costs the figures in the README's CPU table. The remaining levers are fewer
devices (a leaner TSPC cell) and fewer equations, which the kit's models set at three internal
nodes a MOS device. The CPU target stays in `signoff/pending` with its measured value.

In the clean-clone CI run of 8b7296e the lane's transient cost 1.70, 1.58 and 2.07 CPU seconds a UI at typical, slow and fast, within the 2.5 aimed at, with the whole `.ci/run` at 96 CPU minutes against 224 in the run of 291ca1d. The deck changed little between the two (cascodes in the driver, a resistor under the final muxes' followers), so most of the difference is the load on the machine while the lanes ran.

## Attempt 4: faults and their builds

CI had grown again with the clock input's bench, the driver bench's clock run and the duty probe's driver. Of its faults, the chopper slip reran the duty bench's 18 mismatch samples, and each of the three rebuilt the drawn block's layout and extraction, although none of their patches touches a drawn cell. The chopper fault now names the model's training (`model_trained`, the `blocks` bench at three corners), which its slip fails at every corner, and each fault's build remakes the netlists alone. The faults took 191 s in the clean-clone run of 2148531, against 549 and 597 s in the runs of d97caf1 and f4b9d7b.

| Clean-clone run | Other load on the machine | CI, minutes | Lane, CPU s a UI (typical, slow, fast) |
| --- | --- | --- | --- |
| d97caf1 | four other jobs for part of the run | 30 | not read |
| f4b9d7b | four other jobs for most of the run | 45 | 2.28, 2.10, 2.78 |
| 8a38d0d | one other job | 28.0 | 2.15, 1.91, 2.33 |
| 2148531 | an ORFS run for most of the run | 25.7 | 2.49, 2.23, 2.71 |
| b1d49b3 | none | 33.9 | 2.27, 1.87, 2.37 |

In the last run the flow bench set CI's length: the logic with its rates, patterns and polarity took about 27 minutes through ORFS on one OpenROAD thread, against 17 to 22 before, and the specification rows ended with it at 27.6 minutes. The lane is within its 2.5 CPU seconds a UI at every corner. The flow now runs on four OpenROAD threads. In the clean clone of 6baec7a it took 7.2 minutes of wall time (20 CPU minutes) with the same slacks (+0.1736 and +0.065 ns), and CI took 23.8 minutes with the lane at 2.17, 1.81 and 2.45 CPU seconds a UI. The lane's 100 settling UIs, which the 14 dB channel's 15 UIs of memory would let shorten, are the next lever.

## Attempt 5: the driver's extraction merged

With the driver drawn, every bench simulated signoff's flat extraction of `ffe_drv`: 762 MOS devices, one a
finger, 102 npn13G2, one a kit emitter cell, and 1036 capacitors, where the schematic has 66 instances. The
clean-clone CI run of 76d3c35 took 6.22 CPU seconds a UI in the fast lane, and a clean-clone run of af4cb8e on
another machine of the same kind timed out in the fast lane and in the driver bench.

`layout/merge.py` now merges signoff's extraction: devices whose four terminals, model and size agree become
one device with m (a MOS device's drain and source may be exchanged), and capacitors between the same two nets
become one. It checks that every unit and every attofarad between each pair of nets is still there. Each
merged npn13G2 takes the self-heating settings (selft=0 and dtemp) of the schematic's npn13G2 on the same
four nets, as every other block of the lane does, where the flat extraction left self-heating on. The merged
driver holds 212 MOS devices, 12 npn13G2 and 1036 capacitors, and the lane deck 13 461 circuit equations
instead of 16 605. signoff's pex check takes it as the driver's own extraction.

Six copies of the lane deck, cut to a 12 ns transient after its operating point, ran side by side on the 8
cores, at typical and fast, on the flat extraction, on the merged one with self-heating left on, and on the
merged one with the schematic's settings. The counts are ngspice's own (`rusage everything`), the seconds CPU
seconds of the transient alone.

| Corner, driver netlist | Time points | Rejected | Iterations | Factor s | Solve s | Transient s |
| --- | --- | --- | --- | --- | --- | --- |
| typical, flat | 2465 | 36 | 10 827 | 77 | 24 | 268 |
| typical, merged, self-heating on | 2465 | 37 | 10 843 | 65 | 19 | 209 |
| typical, merged | 2463 | 33 | 10 775 | 56 | 17 | 198 |
| fast, flat | 2742 | 215 | 13 755 | 372 | 52 | 650 |
| fast, merged, self-heating on | 2743 | 213 | 13 762 | 65 | 21 | 242 |
| fast, merged | 2708 | 187 | 13 568 | 71 | 22 | 248 |

The fast corner takes 10 to 11% more time points than typical and 26% more iterations on every netlist, so the
steps alone don't explain the fast lane's cost. The flat extraction's LU factoring does: at fast it took 4.8
times typical's factor time for 1.27 times the iterations, and 2.2 times the solve time, the mark of fill-in
from the pivot order that the sparse solver chose at the fast corner's first factoring. The merged netlist's
factoring follows its iterations at both corners. The short steps that remain at fast come at the clock's
start (0 to 3 ns) and, three times as many as at typical, in the first data at the driver (10 to 12 ns):
faster edges at the fast corner's process, supply and 0 °C, which no tolerance of a row's figures may buy back.

In the clean-clone CI run of 1b004d9 the lanes on the merged driver took these counts and CPU seconds a UI
of transient, over a run now 300 UI long (`doc/notes/lane-settling.md`). `.ci/run` took 25.3 minutes.

| Corner | Equations | Time points | Rejected | Iterations | CPU s a UI |
| --- | --- | --- | --- | --- | --- |
| typical | 13 461 | 6256 | 146 | 27 846 | 1.93 |
| slow | 13 461 | 6071 | 15 | 25 564 | 1.78 |
| fast | 13 461 | 7083 | 692 | 35 250 | 2.33 |

The fast lane's time points are 13% above the typical lane's, and its CPU a UI is under the 2.45 of the
lane with the schematic driver (clean-clone run of 6baec7a).

A second clean-clone CI run, of 259a617 (the same deck, 27.2 minutes, 151 CPU minutes, nothing else on the
machine), took the same counts at every corner and 2.25, 2.04 and 2.78 CPU seconds a UI at typical, slow and
fast. The fast lane's CPU a UI thus lies on both sides of 2.45 from one run to the next, with every count
unchanged, and it stands in `signoff/pending` as `lane_cpu`. The lever left is the fast corner's 692
rejected points against typical's 146, which come at the first data edges in the driver.

Two more clean-clone runs of the same deck, of 8c66829 and 003ff2a (25.5 and 22.1 minutes), gave 2.51 and 1.93
CPU seconds a UI at fast on the same counts, so four runs span 1.93 to 2.78.
