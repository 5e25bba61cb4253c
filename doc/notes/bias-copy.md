# bias: copy of the reference into the data branch

The first data branch copied the clock reference with two units whose drain sat on an lv PMOS
diode from VDD. That drain was 0.35 to 0.45 V, against the 0.6 V mean drain voltage of the
reference units, so the copy ran 7 to 13 % low and nb_dat with it. VDD leaves no room to raise
that node, because the PMOS needs 0.75 to 0.8 V at 100 µA.

The copy now feeds an sg13_hv PMOS mirror from VCC through a cascode. The cascode gate is one unit
Vgs, a 4 kΩ drop and one cascode Vgs (a replica at half the current) above ground, so the copy
drain follows the reference mean over the corners and nb_dat stays within 1.2 % of nb_clk.

A series switch in the copy drain lost up to 150 mV at the slow corner, where its gate drive is
only 0.5 V. The branch is now cut at the copy gate instead. A transmission gate there, with a long
PMOS, made the operating point of larger decks fail, so the gate switch is a single weak NMOS.

The cascode was first an npn13G2. In idle the hv PMOS diode rises to about VCC − 0.15 V, and at the
wake the copy pulls the cascode emitter to 0.26 V within a nanosecond, while the PMOS gate takes
about 10 ns to come down. That put 2.2 V across the npn, against its 1.4 V BVCEO. The cascode is now
an sg13_hv NMOS, and a small PMOS holds the copy drain at VDD in idle.
