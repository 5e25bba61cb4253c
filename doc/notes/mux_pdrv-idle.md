# mux_pdrv: tails in idle

With nb at 0 V the mux outputs rise to VCC and the followers' bases with them. In the first version the predriver tail and the follower sinks then floated to 1.50 V and the mux tail, pulled up through the bleed resistors on the select pair's collectors, to 1.87 V at the fast corner, over the 1.5 V limit of the lv units. Bleed resistors to vss pulled the tails down but then left 1.45 V across the predriver pair. Two diode-connected npn13G2 from each tail to vss now share VCC with the transistors above them, so the tails sit near 1.1 and 1.4 V and no npn13G2 sees more than 1.25 V in idle. In operation the tails are two Vbe below the clock or follower level, and the diodes carry microamps. The bleed resistors on the select pair, which had barely changed the clock-edge disturbance they were meant to reduce, were removed.
