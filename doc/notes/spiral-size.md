# Spiral: outer size raised from 15.0 to 15.5 µm

The first geometry was 15.0 µm square with 2.5 µm lines and 1.75 turns a layer on Metal2 to Metal5, and it gave 0.41 nH against the 0.5 nH that the peaking wants. More turns at 15.0 µm reach 0.5 nH only with lines of 2.4 µm or narrower (2.25 turns give 0.503 nH at 2.4 µm). Such a line carries 4.8 mA at the 2 mA/µm limit of Metal2 to Metal5 (SG13G2 Process Specification, section 2.15), and the predriver's load carries 5 mA.

The outer size is now 15.5 µm, with 2.56 µm lines and 2.25 turns a layer. That gives 0.50 nH and 11.3 Ω, and the lines and the 25 vias at each change of layer (as Magic draws the array) carry 5.1 mA and 10 mA. `python3 -m minpex.spiral --search` lists the best geometry for each size from 14 to 16 µm.
