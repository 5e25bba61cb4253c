# ffe_drv merged extraction

signoff's flat extraction of the drawn driver holds one MOS device a finger and one npn13G2 a kit emitter
cell: 762 MOS devices, 102 npn13G2 and 1036 capacitors. Every bench that holds the driver simulated it, and
the lane bench at the fast corner and the driver bench at the slow one ran out of their time-outs in a
clean-clone CI run of af4cb8e.

## Fix

`make layout` keeps signoff's flat extraction in `build/layout/ffe/flat/` and writes
`build/layout/ffe_drv.spice` from it with `layout/merge.py`. Devices whose four terminals, model and size agree
become one device with m, and capacitors between the same two nets become one. A MOS device's drain and source
may be exchanged, and its diffusion areas and perimeters are carried over side by side, so their totals hold.
The script fails unless every unit of every device and the capacitance between every pair of nets, to the
attofarad, come out as they went in. Each merged npn13G2 then takes the selft and dtemp of the schematic's
npn13G2 on the same four nets, as `mux_pdrv`'s extraction now does too, because Magic writes an npn13G2 with
its emitter count alone and so turns self-heating back on. The merged driver holds 212 MOS devices, 12 npn13G2
and the same 1036 capacitors. `signoff/lane.toml` and `signoff/ffe_drv.toml` give it as the driver's
`extracted` netlist, and signoff's pex check accepts it against the schematic.

`layout/extracted.py` merges `mux_pdrv`'s extraction with the same script, which now carries a finger's
drain and source areas over in its own orientation.

## Comparison

`make compare-extraction` ran the driver bench and the lane at typical side by side on three netlists of the
driver: signoff's flat extraction, the merged fingers with self-heating left on as Magic wrote it, and the
merged netlist with the schematic's self-heating settings, which every bench now simulates. It ran once, at
commit 1b004d9, with six benches on the 8 cores, so the CPU seconds compare only with each other. Counts are
ngspice's own.

| Figure | flat | fingers | merged |
| --- | --- | --- | --- |
| MOS devices, driver deck | 815 | 265 | 265 |
| npn13G2 devices, driver deck | 144 | 54 | 54 |
| capacitors, driver deck | 1601 | 1601 | 1601 |
| circuit equations, driver deck | 5529 | 2385 | 2385 |
| swing at FFE off, swing code 1 (mVppd) | 860.3 | 860.3 | 860 |
| de-emphasis at FFE off (dB) | 0.204 | 0.204 | 0.2104 |
| de-emphasis at post 14 (dB) | 16.08 | 16.08 | 16.41 |
| return loss, 10 MHz to 5 GHz (dB) | 13.38 | 13.38 | 13.38 |
| time points, ffe_off deck | 3106 | 3106 | 3104 |
| rejected points, ffe_off deck | 311 | 311 | 311 |
| iterations, ffe_off deck | 10365 | 10472 | 10403 |
| CPU seconds of the driver bench's ngspice runs | 742.1 | 223.8 | 224.8 |
| MOS devices, lane deck | 2053 | 1503 | 1503 |
| npn13G2 devices, lane deck | 625 | 535 | 535 |
| capacitors, lane deck | 2311 | 2311 | 2311 |
| circuit equations, lane deck | 16605 | 13461 | 13461 |
| PRBS7 bit errors | 0 | 0 | 0 |
| far-end eye height (mV) | 179.3 | 179.3 | 179.3 |
| far-end eye width (UI) | 0.825 | 0.825 | 0.825 |
| model against transistors (%) | 7.01 | 7.01 | 7.06 |
| time points, lane transient | 6254 | 6254 | 6256 |
| rejected points, lane transient | 145 | 146 | 146 |
| iterations, lane transient | 27885 | 27978 | 27846 |
| CPU seconds a UI, lane transient | 2.484 | 1.964 | 1.899 |

Merging moves no figure of the driver or the lane. The schematic's self-heating settings move the largest
de-emphasis by 0.33 dB and the FFE-off de-emphasis by 0.006 dB. At typical the merged driver takes 30% of the
flat one's CPU in the driver bench and 76% in the lane. The fast corner, where the flat netlist cost most, is
in `doc/notes/lane-cpu.md`.
