# ck_cml2cmos: emitter-follower level shift

The first version took the clock level down by one Vbe with npn13G2 followers, whose collectors sat on a diode one Vbe below VCC, into a single NMOS pair with a PMOS mirror load and two inverters. The pair gates then sat at 0.53 V and 0.83 V at the typical corner, so the tail node was at 0.04 V to 0.15 V and the unit sinks had far less than their 0.3 V. The mirror turned off slowly through its own diode, and the output duty was 52.9% with 4 µm pair devices and 59.8% with 16 µm devices, at 215 ps and 273 ps of delay.

A self-biased complementary pair on the same follower outputs held the duty to 48.0% to 52.8% over the three corners, but its delay was 262 ps at typical and 376 ps at the slow corner. The cell instead uses a resistive level shift of about 0.55 V, which puts the pair gates near 0.8 V to 1.0 V at typical, and two mirror-loaded pairs of opposite sense whose first inverters are cross-coupled.
