# Minpex transmitter lane

Minpex is a 10 Gb/s NRZ transmitter lane for accelerator-to-accelerator links on
IHP SG13G2. The fast path is npn13G2 current-mode logic at 2.5 V, and the slow
serialiser stages, bias switches and control are sg13_lv CMOS at 1.2 V. The lane
takes 32 bits at 312.5 MHz, narrows them in a TSPC mux tree to eight streams,
finishes the serialisation in CML at half rate from a 5 GHz clock, and drives a
three-tap FFE with rppd back-terminations. Its 5 GHz retiming latches, final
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

All figures come from the schematic lane (no block is drawn yet) or from the
schematic driver, run by `signoff run signoff/lane.toml` in CI through the benches
named below. A row that misses stands in `signoff/pending` with its reason.

| Row | Bench | Limit | Typical | Slow | Fast |
| --- | --- | --- | --- | --- | --- |
| PRBS7 bit errors, far end, typical | `lane` | 0 | stops at 30.5 ns (pending) | | |
| PRBS7 bits compared | `lane` | ≥ 127 | stops at 30.5 ns (pending) | 127 | see below |
| PRBS7 bit errors, far end, every corner | `lane` | 0 | 3 in 127 reached (pending) | 23 of 127 (pending) | see below |
| Far-end eye height | `lane` | ≥ 50 mV | −10 mV (pending) | −43 mV (pending) | see below |
| Far-end eye width | `lane` | ≥ 0.40 UI | 0 UI (pending) | 0 UI (pending) | see below |
| Energy, both supplies | `lane` | ≤ 25 pJ/bit | 15.8 pJ/bit over the window reached (pending) | | |
| Device stress | `lane` | ≤ 1.0 | 0.99 | 0.94 | 1.03 (pending) |
| Swing, FFE off | `driver` | ≥ 600 mVppd | 846 | 825 | 859 |
| De-emphasis, largest (post 14) | `driver` | ≥ 9 dB | 15.3 | 15.8 | 14.6 |
| De-emphasis, FFE off | `driver` | −0.5 to 0.5 dB | 0.30 | 0.45 | 0.17 |
| Return loss, 10 MHz to 5 GHz | `driver` | ≥ 8 dB | 12.3 | 11.1 | 13.1 |

The lane figures come from two CI runs of the lane bench on the schematic
netlist. At the typical corner ngspice stops at 30.5 ns with a NaN inside an
npn13G2 model, so the bench fails there and the typical figures above are read
from the waveforms it wrote up to that point; they are no sign-off figures. The
slow corner's figures are the same in both runs, and the fast corner's stress
comes from the first run's waveforms up to 22 ns, where that run stopped. The fast corner's far end carried its first 39 bits without error,
with an eye 87 mV high and 0.70 UI wide. The channel's loss is in
`doc/channel_loss.png`.

No block is drawn yet, so no figure comes from an extracted layout, and the
statistical model, the duty detector and the logic are not built yet.

The lane bench sends PRBS7 from 32 kit flip-flops (`sg13g2_dfrbp_1`) clocked by
the lane's own 312.5 MHz, through the whole transistor lane, its pads, the
channel and the far-end pads, into a 100 Ω termination. A sampler at the eye
centre reads the last 127 bits of the run. Over 42 ns of transient about 380 bits
enter the lane and 127 are compared, so the run proves no low error rate.
The tap and duty codes are fixed until the logic trains the lane: pre 0, post 10
(8.5 dB of de-emphasis) and duty code 0.

A lane run costs about 5 CPU seconds a bit: 42 ns of transient, 420 UI, took
about 36 minutes of one core at the slow corner, with the operating point (a
supply-ramped transient) included. CI runs the three corners side by side, so
`signoff run` takes about 45 minutes.

## Set-up

Two commands do all of the set-up on a fresh machine of this kind (ngspice,
xschem, the IHP kit under `$PDK_ROOT` and `signoff` come with the machine):

```
make lane      # the PRBS lane at the typical corner, through signoff
make test      # netlists every cell and runs the tests
```

`make lane` installs the Python packages of `requirements.txt` first. CI runs
`.ci/run`, which installs the same packages, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Tools

| Tool | Used for |
| --- | --- |
| ngspice 45 | every simulation, one thread a run |
| xschem | leaf-cell schematics, netlisted by `make` |
| IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`) | device models, standard cells |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means every failure is listed in `signoff/pending` |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | spiral calculation, channel, measurements, tests |

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels above the cells: clock tree, serialiser, lane |
| `models/` | generated models of the spiral and the channel (with their generators in `minpex/`) |
| `minpex/` | spiral calculation, channel, PRBS, measurements |
| `benches/` | sign-off benches (`lane.py`, `driver.py`) and block testbenches (`blocks/`) |
| `signoff/` | configuration, the locked limits, and the pending list |
| `doc/` | datasheet, leaf-cell ports, design review, notes on failed attempts |
| `tests/` | pytest tests; `tests/cases/` holds inputs written for them |
