# Minpex transmitter lane

Minpex is a 10 Gb/s NRZ transmitter lane for accelerator-to-accelerator links on
IHP SG13G2. The fast path is npn13G2 current-mode logic at 2.5 V, and the slow
serialiser stages, bias switches and control are sg13_lv CMOS at 1.2 V. The lane
takes 32 bits at 312.5 MHz, narrows them in a TSPC mux tree to eight streams,
finishes the serialisation in CML at half rate from a 5 GHz clock, and drives a
three-tap FFE with rppd back-terminations through a common-base cascode on each
output side. Its 5 GHz retiming latches, final
muxes and predrivers are inductively peaked: a small stacked spiral (Metal2 to
Metal5) sits in series with each load resistor.

```
 ser_data[31:0] 312.5 MHz                                                   pre/main/post        txp/txn
  ──► TSPC 32:16 ─► TSPC 16:8 ─► CMOS→CML ─► CML 8:4 ─► CML 4:2 ─► 5 GHz retime ─► 3× mux+predriver ─► FFE driver ─► pads ─► channel ─► bench RX
        ▲ 312.5M     ▲ 625M                  ▲ 1.25G     ▲ 2.5G     ▲ 5G            ▲ 5G
        └────────────┴── TSPC ÷2 ÷2 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄── 5 GHz buffers ◄── first buffer with duty offset ◄── CK5P/N
                          rst_n held on every divider, released on the 5 GHz clock by rst_sync
```

## Results

The lane is simulated as transistors from its xschem schematics, except two
drawn blocks: the last CML mux and predriver with their spirals (`mux_pdrv`), and
the FFE driver with its terminations (`ffe_drv` and its `ffe_unit` array). Both
are drawn in Magic and simulated from their merged extraction in every bench that
holds them. Each figure below comes from `signoff run signoff/lane.toml` (and
`signoff/mux_pdrv.toml` and `signoff/ffe_drv.toml` for the drawn blocks) in
`.ci/run` on a clean clone of commit 1b004d9, 2026-12-22, at the corner named, with the bench named in the table. The model's figures are
estimates from the statistical eye built from that corner's block simulations,
with 0.5 ps rms random jitter and 1 mV rms noise at the far end assumed. The
logic bench, the reset test and the flow run at no process corner. A row that
misses stands in `signoff/pending` with its reason.

| Row | Bench | Limit | Typical | Slow | Fast |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors, far end | `lane` | 0 | 0 | 0 | 0 |
| PRBS7 bits compared | `lane` | ≥ 127 | 127 | 127 | 127 |
| Far-end eye height | `lane` | ≥ 50 mV | 179.3 | 165.8 | 186.1 |
| Far-end eye width | `lane` | ≥ 0.40 UI (0.50 stretch) | 0.825 | 0.805 | 0.830 |
| Energy, both supplies | `lane` | ≤ 25 pJ/bit at typical | 20.74 | | |
| Device stress (design's own target 0.95) | `lane` | ≤ 1.0 | 0.943 | 0.890 | 0.978 |
| Crossing split at the near-end pads | `lane` | ≤ 4 ps (own row) | 0.80 ps | 0.18 ps | 0.99 ps |
| Model against transistors, far-end eye height over the same 127 bits | `lane` | ≤ 20% | 7.06 | 8.89 | 6.64 |
| Sent UIs ahead of the compared window beyond the 30 settling UIs | `lane` | ≥ 10 UI (own row) | 28 | 20 | 28 |
| Swing, FFE off, swing code 1 | `driver` | ≥ 600 mVppd | 860 | 801 | 895 |
| Swing, FFE off, swing code 0 | `driver` | ≥ 600 mVppd (own row) | 711 | 666 | 736 |
| Swing, FFE off, swing code 3 | `driver` | ≥ 1000 mVppd (own row) | 1140 | 1058 | 1193 |
| De-emphasis, largest (post 14) | `driver` | ≥ 9 dB (12 stretch) | 16.4 | 20.1 | 14.6 |
| De-emphasis, FFE off | `driver` | −0.5 to 0.5 dB | 0.21 | 0.40 | 0.03 |
| Return loss, 10 MHz to 5 GHz | `driver` | ≥ 8 dB | 13.4 | 12.5 | 13.8 |
| Device stress over every swing code, through idle and both `pd` edges (design's own target 0.95) | `driver` | ≤ 1.0 (own row) | 0.873 | 0.821 | 0.899 |
| Duty error at the pads, worst of 6 mismatch samples | `duty` | ≤ 0.04 UI | 0.0184 | 0.0229 | 0.0182 |
| Duty flip code at a range end, any of 6 samples | `duty` | 0 (own row) | 0 | 0 | 0 |
| Comparator flips within its span, every one of 6 samples | `duty` | 1 (own row) | 1 | 1 | 1 |
| Clock input points failing, 1.1 to 1.5 V and AC-coupled | `clock_input` | 0 (own row) | 0 | 0 | 0 |
| Clock input's smallest swing a side | `clock_input` | ≥ 250 mV (own row) | 328 | 332 | 322 |
| Logic trained around the model, no `cal_fail` | `blocks` | 1 (own row) | 1 | 1 | 1 |
| Far-end eye height, model | `blocks` | ≥ 50 mV | 189.6 | 179.8 | 196.1 |
| Far-end eye width, model | `blocks` | ≥ 0.40 UI | 0.860 | 0.850 | 0.865 |
| Eye height at a 1e-12 estimate, model | `blocks` | ≥ 50 mV (stretch) | 176.0 | 166.3 | 182.5 |
| Eye width at a 1e-12 estimate, model | `blocks` | ≥ 0.40 UI (stretch) | 0.780 | 0.770 | 0.795 |
| Logic trained at 5 Gb/s around the model, no `cal_fail` | `blocks` | 1 (own row) | 1 | 1 | 1 |
| Far-end eye height at 5 Gb/s on the 200 ps data bit, model | `blocks` | ≥ 50 mV (own row) | 276.1 | 262.3 | 282.7 |
| Far-end eye width at 5 Gb/s, data UI, model | `blocks` | ≥ 0.40 (own row) | 0.745 | 0.750 | 0.735 |
| Failed checks of the logic bench | `logic` | 0 | 0 | | |
| Cases of the logic bench | `logic` | ≥ 8 | 24 | | |
| Wake from idle to checker lock, model | `logic` | ≤ 20 µs | 4.95 | | |
| Logic output bits unknown after reset | `reset` | 0 | 0 | | |
| Logic output bits examined | `reset` | ≥ 80 | 110 | | |
| Detailed-route violations | `flow` | 0 | 0 | | |
| Setup slack, worst of slow and fast | `flow` | ≥ 0 ns | +0.119 | | |
| Hold slack, worst of slow and fast | `flow` | ≥ 0 ns | +0.017 | | |
| Derate | `flow` | ≥ 5% | 5 | | |
| Fastest logic clock | `flow` | ≥ 312.5 MHz | 312.5 | | |
| Return loss of the drawn driver, extracted, with pads | `drive` (`signoff/ffe_drv.toml`) | ≥ 8 dB | 13.4 | 12.5 | 13.8 |
| Swing at 1010, extracted `mux_pdrv` | `final` (`signoff/mux_pdrv.toml`) | ≥ 600 mVppd | 837 | 788 | 865 |

The lane bench first builds the model from the corner's block simulations and
runs `lane_ctrl` in Icarus, closed around it, from reset through the duty
calibration and a margin scan over post 6 to 14 to checker lock. The transistor
lane then runs on the codes that the logic found (pre 0, post 10 and duty codes
14, 13 and 14 at typical, slow and fast). At every corner each post from 4 up is
error-free over the scan's whole 17-code sweep, so the scan keeps the stored post
and the detector's duty code. The lane's 32 serialiser inputs are
driven by ten `ser_data` words of the logic after lock, through PWL sources of
200 Ω with 50 ps edges, each word centred on the first TSPC stage's capture
edge. The far end is compared with PRBS7 itself, so a slip in the logic's bit
order would show as errors. The lane is clocked at 5 GHz with 45/55 duty
through 50 Ω a side, the clock being the first and third harmonics of a
1.2 Vppd differential square wave. A sampler at the eye centre reads the last 127
bits of a 30 ns run (300 UI, 288 bits sent). The sent sequence reaches the far
end 11.4 ns (typical) to 12.2 ns (slow) into the run. The bench fails unless
twice the board's memory (30 UI at 14 dB, from the channel file's header)
precedes the compared window, and the run ends 20 UI after that window would
close for the slow corner's start (`doc/notes/lane-settling.md`). A run of this
length proves no low error rate. The eye of the slow corner is `doc/eye_slow.png`, the model's
bathtub `doc/bathtub.png`, the training trace `doc/training_trace.png`, the
channel's loss `doc/channel_loss.png`, and the drawn block `doc/layout.png`.

The duty detector reads the main tap's predriver output, and the logic sends
1010 while it calibrates, so the final mux and predriver lie inside the loop
(`doc/notes/duty-detector-tap.md`). The duty row is judged by `benches/duty.py`
on six mismatch samples a corner. For each sample it measures the detector's
input at two codes in both chopper polarities, with the clock path, retime
chains, final muxes and driver sending a static 1010, finds the comparator's
own offset, takes the flip code of each polarity as the logic's search would,
and runs the same path with the pads at the midpoint code into 100 Ω. The duty
error is half the difference between alternate UIs at the pads. A flip code at a
range end or a comparator that never flips fails its own row, as the logic
would raise `cal_fail` there. `make duty-loop` closes the logic's search
around the transistor path (`doc/duty_loop.rst`): both polarities flipped at
code 14 at typical, and the pads' duty error at that code was 0.0020 UI
(schematic).

The driver bench runs its pre 7, post 7 case on into idle and back, with `pd`
through 1 kΩ, and its stress figure covers both `pd` edges. The lane bench, the
driver bench and every block bench print their stress against the design's own
target of 0.95 beside the rows' 1.0. `make lane-idle` runs the whole lane through
idle and gave 0.957, 0.890 and 0.997 at the three corners with the driver as it
was before its cascodes, and was not run again. Every block bench has also run
at the four crossed corners (slow and cold, fast and hot at low supply, and
transistors against passives of the other extreme) by `make crossed`: each works
at each corner, and the table is `doc/crossed_corners.rst`. Two stay above the
design's 0.95 at fast transistors and slow passives, `mux2_tspc` (0.966) and
`latch_cml` (0.951), and so does the lane at the fast corner (0.978, an NMOS of
`rst_sync`'s level converter 2 ns into the start). The lane's
current by block group, the register map, the training sequence and the margin
scan are in the datasheet (`doc/datasheet.rst`).

`signoff run signoff/mux_pdrv.toml` judges the drawn block alone: no DRC error,
and the swing row met at every corner. Its LVS can't judge the spirals, and that
item stands in `signoff/pending` with the checks that stand in for it.
`signoff run signoff/ffe_drv.toml` judges the drawn driver (`layout/ffe_drv.tcl`,
`doc/ffe_drv_layout.png`): DRC, LVS, and the return loss on its extraction with
the pads (bench `drive`), with a termination left unconnected as its planted
fault. The driver's extracted tail nets carry 244 to 319 fF, where the schematic
had estimated 10 to 20 fF (`doc/notes/ffe_drv-layout.md`).

Both drawn blocks are simulated from merged extractions. `make layout` merges
signoff's flat extraction of the driver with `layout/merge.py` (devices of the
same size on the same four nets into one device with m, capacitors between the
same two nets into one, every unit and attofarad kept), and gives each npn13G2
the schematic's self-heating settings. The driver's 762 MOS devices and 102
npn13G2 become 212 and 12. `make compare-extraction` ran the driver bench and the
lane at typical on the flat and the merged netlists side by side, with no figure
moved by the merge (`doc/notes/ffe_drv-merged-extraction.md`).

### Modes

The lane runs at 10, 5 and 2.5 Gb/s by bit repetition from the same 5 GHz clock,
sends and checks PRBS7, PRBS15 and PRBS31, inverts the line or the checker, and
sets the driver's current by a swing code of 0 to 3 (12.8, 16, 19.2 and 22.4 mA).
The datasheet's modes table gives each rate and swing code with its trained
codes, eye and energy. The `blocks` bench trains the model at 5 Gb/s too, and
its rows hold that mode at every corner. `make lane-modes` runs the transistor
lane at typical at 5 and 2.5 Gb/s (outside CI), and `make modes` builds the model
at each swing code and trains it at each rate.

### Release

`signoff run --release` was last run on both configurations in a clean clone of
commit 7ef6c4e, before the driver's cascodes, and was not run again.
`signoff/lane.toml` then ended in SIGNOFF PASS and `signoff/mux_pdrv.toml` in
SIGNOFF FAIL, since a release allows nothing open and its LVS items stand in
`signoff/pending` with `tool:` reasons. The lane is therefore not released.
`signoff/ffe_drv.toml` has not been run with `--release`. Besides the mux_pdrv
LVS items, `signoff/pending` holds one part not yet built, `swing_code_floor`.

## CPU time

Each bench runs one corner on one core. In the clean-clone run above a lane run
cost 1.93 (typical), 1.78 (slow) and 2.33 (fast) CPU seconds a UI of its
transient, and in a second clean-clone run, of 259a617, 2.25, 2.04 and 2.78 on
the same counts. Two later runs, of 8c66829 and 003ff2a, put the fast lane at
2.51 and 1.93. The lane with the schematic driver took 2.45 at fast (run of
6baec7a), and the fast lane's figure stands in `signoff/pending` as `lane_cpu`.
CPU seconds follow the load on the machine as much as the deck, so the benches
also print the deck's devices and ngspice's own counts, which hold from machine
to machine. Before its transient the lane bench builds the model from the
corner's blocks and trains the logic in Icarus (about 2.3 minutes), and its operating point, a 60 ns
`optran` transient, takes about 1 CPU minute more. The attempts to bring the cost
down are in `doc/notes/lane-cpu.md`.

| Deck and corner | MOS | npn13G2 | Capacitors | Equations | Time points | Rejected | Iterations | CPU s a UI |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lane, typical (300 UI) | 1503 | 535 | 2311 | 13 461 | 6256 | 146 | 27 846 | 1.93 |
| lane, slow | 1503 | 535 | 2311 | 13 461 | 6071 | 15 | 25 564 | 1.78 |
| lane, fast | 1503 | 535 | 2311 | 13 461 | 7083 | 692 | 35 250 | 2.33 |
| driver, `pre7_post7` through idle, typical (38.5 ns) | 265 | 54 | 1601 | 2385 | 12 875 | 806 | 40 244 | |
| driver, `pre7_post7`, slow | 265 | 54 | 1601 | 2385 | 12 077 | 461 | 37 561 | |
| driver, `pre7_post7`, fast | 265 | 54 | 1601 | 2385 | 13 411 | 1176 | 43 685 | |

The driver bench's ngspice runs took 233, 226 and 248 CPU seconds at typical,
slow and fast, against about 15 CPU minutes on the flat driver. The fast lane
takes 13% more time points than the typical one. Its short steps
come at the clock's start and at the first data edges in the driver, with faster
edges at the fast corner's process, supply and 0 °C. Before the merged driver
its cost came from the flat extraction's LU factoring, not from its steps
(`doc/notes/lane-cpu.md`).

| Bench | Corners | CPU minutes a corner | In CI |
| --- | --- | --- | --- |
| `lane` (model, training, transistor lane, comparison) | typical, slow, fast | 12 to 15 | yes |
| `driver` (a short clock-path run, the tap patterns, every swing code, idle and wake, impedance; extracted driver) | typical, slow, fast | about 4 | yes |
| `duty` | typical, slow, fast, 6 mismatch samples each | 1.5 a sample, up to 3 where the start is retried | yes, and again under its fault |
| `blocks` (model and training) | typical, slow, fast | about 2.5 | yes, and again under the model fault |
| `logic` | none (typical blocks) | about 3 | yes, and again under the logic fault |
| `reset` | none | under 0.1 | yes |
| `flow` (ORFS, four OpenROAD threads) | none | about 20 (7 wall) | yes |
| `final` (`signoff/mux_pdrv.toml`, with DRC, LVS and extraction) | typical, slow, fast | about 1 | yes |
| `drive` (`signoff/ffe_drv.toml`, with DRC, LVS and extraction) | typical, slow, fast | about 1 | yes |
| `make test` (netlists, layout and pytest) | none | about 2 | yes |
| `make logic` (lint, synthesis, directed bench, reset test) | none | under 1 | no |
| `make lane-idle` (the lane through idle) | typical, slow, fast | about 30 | no |
| `make lane-modes` (the lane at 5 and 2.5 Gb/s, side by side) | typical | about 20 and 31 | no |
| `make modes` (the model at every swing code, trained at every rate, corners in turn) | three | about 15 | no |
| `make clocks` (duty sweep, 15 runs, and the reset-release bench) | three, and typical | about 45 | no |
| `make blocks` (every block bench) | three | about 80 | no |
| `make crossed` (every block bench at the four crossed corners) | four | about 170 | no |
| `make dtemp` (a 100 UI typical lane that saves each npn13G2's power, then `tools/dtemp.py`) | typical | about 20 | no |
| `make duty-loop` (the closed duty loop: each polarity's search as its own 1.03 µs transient, side by side, then the midpoint) | typical | about 42 a polarity | no |
| `make compare-extraction` (the driver bench and the lane on the flat, finger-merged and merged driver netlists, side by side) | typical | about 4 to 13 (driver), 15 to 19 (lane) | no |

CI runs the bench and corner pairs side by side, so the specification rows of
`signoff run signoff/lane.toml` take about as long as the slowest run, and the
faults rerun their rows after them. `.ci/run` prints its own wall time, the CPU
time of its children, the Python packages' versions, and each lane run's CPU
seconds a UI beside ngspice's counts. In the clean clone of 1b004d9, with
nothing else on the machine but a typical lane of `make compare-extraction` for
its first five minutes, it took 25.3 minutes (8 cores, 137 CPU minutes): 17 for
the specification rows, which the fast lane set, 4.3 for the faults, and the
rest for the tests, the drawn blocks' configurations and the build. The
clean-clone run of 259a617, the same code, took 27.2 minutes (151 CPU minutes)
with nothing else on the machine. The run of 76d3c35, with the flat driver, took
62.3 minutes.

## Set-up

Two commands do all of the set-up on a fresh machine of this kind (ngspice,
xschem, Magic, KLayout, OpenROAD with ORFS, the IHP kit under `$PDK_ROOT` and
`signoff` come with the machine):

```
make lane      # the PRBS lane at the typical corner, through signoff
make test      # netlists every cell, draws and extracts mux_pdrv, and runs the tests
```

`make lane` installs the Python packages of `requirements.txt` first. CI runs
`.ci/run`, which installs the same packages, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation, one thread a run |
| xschem | leaf-cell schematics, netlisted by `make` |
| IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`) | device models, standard cells, Magic tech, KLayout PCells, ORFS platform |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is listed in `signoff/pending` |
| Magic and KLayout | the drawn final mux, predriver and spiral (`make layout`), their extraction and the layout plot |
| Icarus Verilog 13 with cocotb | the logic closed around the model (`logic`, `blocks` and `lane` benches), the reset test |
| Verilator and Yosys | lint and latch-free synthesis of the logic (`make logic`) |
| OpenROAD with ORFS (`$FLOW_HOME`) | the logic placed and routed on the kit's standard cells (`flow` bench) |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest, cocotb, klayout | spiral, channel, model, measurements, tests |

`.ci/run` installs Icarus, Verilator and Yosys from the distribution where the
machine lacks them, and the Python packages of `requirements.txt`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels above the cells: clock tree, serialiser, lane |
| `layout/` | Magic scripts of `mux_pdrv`, `ffe_drv` and the spiral, the blocks' own extracted netlist writers (`extracted.py`, `merge.py`), the layout plot |
| `rtl/` | `lane_ctrl` and its modules, synthesisable SystemVerilog |
| `flow/` | the logic's ORFS configuration, constraints and run script |
| `models/` | generated models of the spiral and the channel (with their generators in `minpex/`) |
| `minpex/` | spiral calculation, channel, statistical model, bit-level link, training harness, PRBS, measurements, and the benches' shared decks (`bench.py`, `clock_path.py`, `blocks.py`) |
| `benches/` | sign-off benches (`lane.py`, `driver.py`, `duty.py`, `blocks_model.py`, `logic.py`, `final.sp`) and block testbenches (`blocks/`) |
| `signoff/` | configurations, the locked limits, and the pending list |
| `doc/` | datasheet, leaf-cell ports, design review, crossed corners, notes on failed attempts |
| `tests/` | pytest tests, the logic's testbenches (`tests/logic/`), planted faults (`tests/faults/`); `tests/cases/` holds inputs written for them |
