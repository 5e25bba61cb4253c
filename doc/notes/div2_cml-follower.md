# div2_cml: follower Vce in the clock glitches

When the slave latch goes from transparent to hold, its outputs dip in common mode by up to 0.15 V for about 20 ps. With the follower collectors on vcc, the follower Vce then reached 1.39 V at the fast corner, against the 1.4 V limit. Each follower collector now takes its supply through 750 Ω (R8, R9), about 0.3 V at 0.4 mA, and the worst npn Vce in the cell is 1.32 V at the fast corner. The followers keep 0.5 V of Vce at the high level at the slow corner.
