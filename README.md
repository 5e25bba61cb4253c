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

RESULTS_TABLE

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
