# ck_dcc: cascode base and tap resistors

The input stage's cascodes Q3 and Q4 had their bases on VCC. Their collectors sit below the offset taps, which fall by the signal current and by the offset current through 400 Ω, so at the range ends a collector sat up to 0.6 V below VCC and the cascode's base-collector junction was that far forward. The 100 Ω resistors below the taps, R5 and R6, were 0.116 µm long at 1 µm width, under the 0.50 µm minimum length of rppd, so they could not be drawn and their model ran outside its range.

The cascode bases now sit on vcb, 0.2 V below VCC from a 4 kΩ and 46 kΩ divider held to VCC by 150 fF. The input pair keeps about 0.5 V of Vce at the slow corner with the bench's 1.65 V input high level. R5 and R6 are 3 µm wide and 0.885 µm long for the same 100 Ω, 107 Ω at the slow corner's sheet resistance.
