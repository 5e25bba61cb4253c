# mux_pdrv: predriver Vce at the cold corners

The lane reached 1.45 V of Vce on the predriver pair (Q9, Q10) at the fast corner. The lane's data bias net had sagged, so the predriver carried less current and its high level sat closer to VCC than the 0.46 V that the block bench gives. In the block bench with its full bias, the pair still reached 1.37 V at slow-cold (ss, 2.375 V, 0 °C) when held off, and 1.39 V with the bench's 2 GHz probe on top.

The off device's Vce is about two Vbe (follower and predriver) less the shift below VCC, and the driver's main pair sees about one Vbe plus the shift, so both peak at 0 °C. The resistors that lent the predriver tail part of the followers' current raised the shift as Vbe fell, which is the wrong way for the predriver: at slow-cold the shift was at its smallest (0.47 V) and at slow, 100 °C, at its largest (0.56 V), where the main pair already had its highest Vce (1.32 V). A larger predriver current alone would have raised the swing with the shift, and a larger swing deepens the dip of the main pair's emitters at each crossing.

R3 now also carries about 0.95 mA from a 1.8 kΩ resistor (R6) to vss, which the pair does not switch, and the pair's tail is 42 units with nothing lent from the followers. The followers went from 20 to 14 units each, which keeps their Vbe where it was. The shift is now 0.52 to 0.58 V over the five corners and the swing 0.29 to 0.31 V, against 0.46 to 0.56 V and 0.36 to 0.43 V before. The shift no longer follows Vbe: it comes from the bias current and the rppd resistors alone. The smaller swing costs some Nyquist swing at the slow corner, 834 mVppd in the block bench against 856 before.

The driver bench then showed the pre tap's predriver 0.10 to 0.14 V above the main tap's. Its output rose up to 0.10 V above cm after a transition, since the pre pair is the lightest load and the spirals are sized for the main pair, and cm itself rose by up to 60 mV at each crossing, where the pair's current dips. A 0.5 pF cap_cmim from cm to vcc (C2) now holds cm, which took the pre tap at the typical corner from 1.36 V to 1.31 V. It also removed a lift of the main pair's emitters at each crossing, and the main pair's largest Vce rose by about 20 mV in the block bench. The overshoot of the lightly loaded taps remains, and the 0.30 V swing, down from 0.34 V in the first pass of this change, was chosen for it: at the fast corner with seven pre units the pre tap's predriver went from 1.38 V to 1.32 V, while the driver's main pair reached 1.345 V against its 1.35 V window.

The 2 GHz and 3 GHz probes that read the peaking were cut from 0.2 and 0.1 mA to 0.05 mA, since the larger one alone added 24 mV to the predriver's Vce.
