* lane_prbs
.include "cells.spice"
.subckt lane a b c d e
xa a b c d e pair
xb b a d c e pair
.ends lane
xlane n1 n2 n3 n4 0 lane
.end
