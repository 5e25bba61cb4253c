# Duty bench start-up

The duty bench measures the mean of the polarity selector's outputs in `dcd_avg` over a few clock periods, so the two-pole averager behind them must start near its running level. Its nodes settle with 10 ns poles, and the bench can't wait for them.

## `.ic` has no effect under `optran`

The bench finds its operating point with the lane's `optran`, which keeps the end of its own transient as the operating point. A deck of the clock path with `.ic` on the four averager nodes (typical corner, schematic) started from exactly the values of the same deck without it, so `.ic` is ignored there.

The operating point has a static clock, so one selector output sits at its high level and the other at its low level. The averager's first pole then started 0.13 V from its running level on each side, in opposite directions, and the current through its 29 kΩ input resistor pulled the selector outputs apart. The offset behind the chopper came out 6.7 mV higher at the selector outputs than with the start described below (about 2 mV, or 2.5 codes, at the comparator), and it drifted by 1.7 mV over 3 ns of the probe run as the averager relaxed.

The bench now joins the two selector outputs through 10 Ω for the operating point. Both then sit at their common level, which is the running mean of each for a clock near 50% duty, and the averager's nodes settle to it during `optran`. The averager's divider ratios are read at time zero from this state. At the typical corner the first pole started within 1 mV of its running level, and the chopped and unchopped levels at each probe code gave the same offset behind the chopper to 0.05 mV.

## Releasing the join

A voltage-controlled switch that opened 20 ps after time zero stopped the final run with "timestep too small" at the driver's main pair at 91 ps. A conductance ramped off between 50 and 100 ps stopped the probe run at 92.5 ps, at `xd2` of the clock path. Both stops fall at the first falling clock edge. A conductance ramped off linearly from time zero to 0.3 ns, with no corner before it, runs through at the typical, slow and fast corners, and the bench measures nothing before 0.3 ns.

## Operating point at the slow corner

With the lane's `optran 1 0 0 100p 60n 10n`, whose supplies step from zero, the operating point failed at the cascode Q3 or Q4 of `ck_dcc` in two of four slow-corner runs of the bench's decks (one with 250 ps optran steps, one with 100 ps). Each failing deck found its operating point with the other step, and the failing probe deck also with 150 ps. The bench therefore runs a deck whose operating point fails once more with 150 ps steps, and fails only if that attempt fails too.

The sounder start of the clock-tree bench, every source ramped from zero inside the transient from an all-zero state found by source stepping, was tried on the probe deck. Source stepping failed at that all-zero state at both the typical and slow corners, so the bench keeps the `optran` start.

## Final run at the fast corner

In one fast-corner mismatch sample the final run stopped with "timestep too small" 84 ps into the transient, at the driver's main pair with every final mux sending 1010 from the operating point, and at the pre mux with the odd streams held at one until 0.1 ns. The same deck ran through under Gear's method in 118 CPU s, against about 75 CPU s for a deck that runs under the trapezoidal rule. A deck whose transient stops is therefore run once more under Gear's method.

## Near-end load

Behind the channel model the near end's mean differential level moved from −114 mV to +7 mV over the 1.5 ns after the 1010 began, as the line's low-frequency response settled, and the crossings split by 8.8 ps early in the run against 1.2 ps from 2.2 ns on (typical corner, mismatch sample 4, schematic). A 3 ns run can't wait for that, so the final run loads the near-end pads with the line's 100 Ω differential impedance. Its mean level then held at −9.7 mV from 1.0 ns on, and the split at 2.33 ps in every 0.8 ns window.

## Operating point at the fast corner with the final mux extracted

Once the final mux and predriver were simulated from their extraction, the final deck of five of the
six fast-corner mismatch samples failed its operating point with both 100 and 150 ps steps, again at
the cascode Q3 of `ck_dcc`. The deck of one of them found its operating point with each of 50, 70, 200
and 250 ps. The bench now tries 100, 150, 70 and 200 ps in turn, and fails only when all four fail.
The lane bench uses the same steps.
