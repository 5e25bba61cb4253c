* the spiral cut out, for extracting the block's wiring: its two ends with nothing between them
.subckt spiral a b
.ends spiral
