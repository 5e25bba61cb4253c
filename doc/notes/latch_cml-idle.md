# latch_cml, mux2_cml, latch_cml_pk: tail node in idle

In idle nb is at 0 V and the tail carries no current, while the clock keeps running. The tail
node then floats up until the clock transistor's emitter current matches the leakage of the tail
devices. At 0 °C that leakage is a few pA, and the latch_cml tail reached 1.64 V at the fast
corner, above the 1.5 V that the lv tail device may see from drain to gate.

Two diode-connected npn13G2 in series now clamp the tail to ground. With the clock transistor and
the clamp carrying the same leakage current, the tail settles near two thirds of the clock high
level, 1.2 V at the fast corner. At the 0.6 to 0.9 V of the tail in operation the clamp carries
under 20 nA.
