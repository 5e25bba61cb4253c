# Duty detector: from the final muxes' clock to the main predriver

## What failed

The centre-tap bias of the clock input (`ck_dcc`, doc/notes/ck_dcc-input-bias.md) raised the duty row's worst sample from 0.0283 to 0.0488 UI at the slow corner (limit 0.04). The cause is not inside the bias network:

- The kit draws each npn13G2's area from agauss(1, 0.1, 1) in its mismatch library, a 10% sigma whatever the emitter count, and each device added to the clock path changes the draw of every device after it in the netlist.
- One unconnected npn13G2 added to `ck_dcc` in place of the bias network moved the slow corner's worst sample from 0.0283 to 0.0172 UI (`signoff sim signoff/lane.toml duty --corner slow`, schematic, six samples). The six samples are six draws, and 0.0488 UI was one draw of a spread that reaches past the limit.

The spread came from the data path after the detector's tap. In sample 4 of the slow corner, with the bias network in place, the clock at the final muxes was 1.43 ps short of half a period, and the main tap's predriver output 5.55 ps short. With mismatch turned off (mm_ok=0) in `mux_pdrv`, `ffe_drv` and `ffe_unit`, the predriver output was 2.14 ps short. The `mux_pdrv` draw alone therefore took 3.4 ps.

## Sensitivity of the predriver's high time

The high time of the main tap's predriver output changes as follows when one device is changed on one side. These runs are the duty bench's final deck of sample 4 at the slow corner, on the schematic, with mismatch off in `mux_pdrv`, `ffe_drv` and `ffe_unit`.

| Device changed | Change | Predriver high time, ps |
| --- | --- | --- |
| clock pair Q5 | area +10% | +0.67 |
| follower Q7 | area +10% | +0.86 |
| predriver pair Q9 | area +10% | +0.76 |
| mux load R1 | width +2% | −0.18 |
| predriver load R5 | width +2% | +0.26 |
| follower sink M4 | width +3% | −0.41 |

With each device at the kit's 10% sigma, the three npn13G2 pairs give about 1.9 ps rms of high time, which is 0.019 UI. The loop did not see any of it, because the detector read the clock ahead of the muxes. Larger devices don't help, since the kit's sigma does not fall with emitter count.

## Fix

- **Tap:** `dcd_avg` now reads the main tap's predriver output (`mainp`/`mainn`, through the new `dtp`/`dtn` ports of `clock_tree`), so the final mux and the predriver lie inside the loop. Left outside the loop are the driver's pairs, at the predriver's slope of about 16 mV/ps, and the selector's own input pair.
- **Logic:** the logic sends 1010 (`{32{2'b01}}`, even bits one) while it calibrates and rechecks the duty code, so the predriver output is a 5 GHz square wave whose high time follows the duty code as the clock's does. The logic bench has a case that checks every word on `ser_data` through the duty step.
- **Duty bench:** the probe now runs with the driver loading the tapped predriver. Its first segment is 0.4 ns longer, because the static 1010 takes about 0.4 ns to pass the retime chains from the operating point. Without that lead the first window read a predriver high time of 107.7 ps where the settled periods were 93.9 ps, and two of the six slow samples ended at a range end.
- **Model:** the model's alternate UI widths now come from the predriver's high time in the probe, not the clock's.

Duty row with the bias network in place, six samples a corner (`signoff sim signoff/lane.toml duty`, schematic):

| Corner | Worst, UI | Range, UI |
| --- | --- | --- |
| typical | 0.0173 | 0.0006 to 0.0173 |
| slow | 0.0198 | 0.0002 to 0.0198 |

Across the twelve samples, the predriver's high time at the chosen code sat 0.5 ps above to 2.0 ps below half a period, with a mean 1.0 ps short.
