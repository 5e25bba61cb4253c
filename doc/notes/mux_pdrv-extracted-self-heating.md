# mux_pdrv: self-heating back on in the extracted block

The first lane run on the extracted `mux_pdrv` stopped at the slow corner before its operating point,
with "The temperature limiting function received NaN" at the first evaluation and then "Transient op
failed" with either `optran` step, while the typical and fast runs went on. Magic writes each npn13G2
of the block with its emitter count alone (`npn13g2 nx=2`), so the extraction had dropped the
schematic's `selft=0 dtemp=N` and turned self-heating back on in the block's 14 devices, which the
lane had turned off for its start (`lane-self-heating.md`).

`layout/extracted.py` now gives each extracted npn13G2 the self-heating settings of the schematic
device of the same name, which Magic keeps, and fails on a device that the schematic lacks. The
settings are simulation parameters, not layout, so signoff's comparison of the extraction with the
schematic is not affected.
