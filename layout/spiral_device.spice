* the spiral as LVS sees it: one two-terminal device from a (Metal2 end) to b (Metal5 end)
.subckt spiral a b
XL1 a b inductor
.ends spiral
