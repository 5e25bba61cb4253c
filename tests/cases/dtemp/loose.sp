* an npn13G2 placed in the lane level itself, which no schematic holds
.include "cells.spice"
.subckt lane a b c d e
xa a b c d e pair
xq9 a b e 0 npn13G2 Nx=1 selft=0
.ends lane
xlane n1 n2 n3 n4 0 lane
.end
