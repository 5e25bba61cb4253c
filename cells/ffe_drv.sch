v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=prep}
C {ipin.sym} -600 -880 0 0 {name=p2 lab=pren}
C {ipin.sym} -600 -860 0 0 {name=p3 lab=mainp}
C {ipin.sym} -600 -840 0 0 {name=p4 lab=mainn}
C {ipin.sym} -600 -820 0 0 {name=p5 lab=postp}
C {ipin.sym} -600 -800 0 0 {name=p6 lab=postn}
C {opin.sym} -600 -780 0 0 {name=p7 lab=txp}
C {opin.sym} -600 -760 0 0 {name=p8 lab=txn}
C {ipin.sym} -600 -740 0 0 {name=p9 lab=pre[0..6]}
C {ipin.sym} -600 -720 0 0 {name=p10 lab=post[0..14]}
C {ipin.sym} -600 -710 0 0 {name=p15 lab=swing[0..1]}
C {ipin.sym} -600 -700 0 0 {name=p11 lab=nb}
C {iopin.sym} -600 -680 0 0 {name=p12 lab=vcc}
C {iopin.sym} -600 -660 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -640 0 0 {name=p14 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R1 w=16e-6 l=2.809e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 0 -770 0 0 {name=l36 lab=txp}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=R2 w=16e-6 l=2.809e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -830 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 200 -770 0 0 {name=l38 lab=txn}
T {50 ohm with both heads, 16 um for the 18 mA peak of swing code 3 at the fast corner} 260 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 20 -630 2 0 {name=l43 lab=ctn}
C {lab_pin.sym} -20 -600 0 0 {name=l44 lab=mainp}
C {lab_pin.sym} 20 -570 2 0 {name=l45 lab=em}
C {lab_pin.sym} 20 -600 2 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 170 -630 2 0 {name=l47 lab=ctn}
C {lab_pin.sym} 130 -600 0 0 {name=l48 lab=mainp}
C {lab_pin.sym} 170 -570 2 0 {name=l49 lab=em}
C {lab_pin.sym} 170 -600 2 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2.5"}
C {lab_pin.sym} 320 -630 2 0 {name=l51 lab=ctp}
C {lab_pin.sym} 280 -600 0 0 {name=l52 lab=mainn}
C {lab_pin.sym} 320 -570 2 0 {name=l53 lab=em}
C {lab_pin.sym} 320 -600 2 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 -600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2.5"}
C {lab_pin.sym} 470 -630 2 0 {name=l55 lab=ctp}
C {lab_pin.sym} 430 -600 0 0 {name=l56 lab=mainn}
C {lab_pin.sym} 470 -570 2 0 {name=l57 lab=em}
C {lab_pin.sym} 470 -600 2 0 {name=l58 lab=vss}
T {main, 2 x 8 emitters a side, 1 mA each at 16 mA; collectors on the cascodes} -40 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 720 -630 2 0 {name=l59 lab=ctp}
C {lab_pin.sym} 680 -600 0 0 {name=l60 lab=prep}
C {lab_pin.sym} 720 -570 2 0 {name=l61 lab=ep}
C {lab_pin.sym} 720 -600 2 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 850 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 870 -630 2 0 {name=l63 lab=ctn}
C {lab_pin.sym} 830 -600 0 0 {name=l64 lab=pren}
C {lab_pin.sym} 870 -570 2 0 {name=l65 lab=ep}
C {lab_pin.sym} 870 -600 2 0 {name=l66 lab=vss}
T {pre, 4 emitters for 3.5 mA} 660 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 1120 -630 2 0 {name=l67 lab=ctp}
C {lab_pin.sym} 1080 -600 0 0 {name=l68 lab=postp}
C {lab_pin.sym} 1120 -570 2 0 {name=l69 lab=eo}
C {lab_pin.sym} 1120 -600 2 0 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 -600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 1270 -630 2 0 {name=l71 lab=ctn}
C {lab_pin.sym} 1230 -600 0 0 {name=l72 lab=postn}
C {lab_pin.sym} 1270 -570 2 0 {name=l73 lab=eo}
C {lab_pin.sym} 1270 -600 2 0 {name=l74 lab=vss}
T {post, 8 emitters for 7.5 mA} 1060 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -600 0 0 {name=R3 w=0.5e-6 l=32.812e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -630 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1900 -570 0 0 {name=l82 lab=vg}
C {sg13g2_pr/rppd.sym} 1900 -500 0 0 {name=R4 w=0.5e-6 l=63.951e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -530 0 0 {name=l83 lab=vg}
C {lab_pin.sym} 1900 -470 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2050 -500 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2050 -530 0 0 {name=l85 lab=vg}
C {lab_pin.sym} 2050 -470 0 0 {name=l86 lab=vss}
T {switch gate high level, 0.66 VCC; an on switch holds its unit near 0.45 V and shields it in idle} 1940 -660 0 0 0.2 0.2 {}
C {ffe_unit.sym} 200 200 0 0 {name=unit[21..0] spiceprefix=X}
C {lab_pin.sym} 140 180 0 0 {name=l87 lab=post[14..0],pre[6..0]}
C {lab_pin.sym} 180 140 3 0 {name=l88 lab=em}
C {lab_pin.sym} 220 140 3 0 {name=l89 lab=15*eo,7*ep}
C {lab_pin.sym} 140 200 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 140 220 0 0 {name=l91 lab=vg}
C {lab_pin.sym} 200 260 1 0 {name=l92 lab=vss}
C {lab_pin.sym} 180 260 1 0 {name=l160 lab=nb_swing0}
C {lab_pin.sym} 220 260 1 0 {name=l161 lab=nb_swing1}
T {units 0 to 21: unit k < 7 steered to pre by pre<k>, unit 7 + k to post by post<k>} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MS1 l=0.45u w=20u ng=4 m=10 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 2 0 {name=l93 lab=em}
C {lab_pin.sym} 580 200 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 620 230 2 0 {name=l95 lab=uf}
C {lab_pin.sym} 620 200 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MU1 l=0.5u w=4u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 2 0 {name=l97 lab=uf}
C {lab_pin.sym} 580 350 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 620 380 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 350 2 0 {name=l100 lab=vss}
T {units 22 to 31, always main: ten unit switches with the gate on vg} 660 190 0 0 0.2 0.2 {}
T {their ten unit sources, 80 bias units, and 20 and 40 more on the swing bits} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MU2 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 2 0 {name=l162 lab=uf}
C {lab_pin.sym} 580 450 0 0 {name=l163 lab=nb_swing0}
C {lab_pin.sym} 620 480 2 0 {name=l164 lab=vss}
C {lab_pin.sym} 620 450 2 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MU3 l=0.5u w=4u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 2 0 {name=l166 lab=uf}
C {lab_pin.sym} 580 550 0 0 {name=l167 lab=nb_swing1}
C {lab_pin.sym} 620 580 2 0 {name=l168 lab=vss}
C {lab_pin.sym} 620 550 2 0 {name=l169 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -1100 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=4.5"}
C {lab_pin.sym} 20 -1130 2 0 {name=l101 lab=txp}
C {lab_pin.sym} -20 -1100 0 0 {name=l102 lab=vcb}
C {lab_pin.sym} 20 -1070 2 0 {name=l103 lab=ctp}
C {lab_pin.sym} 20 -1100 2 0 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -1100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=4.5"}
C {lab_pin.sym} 170 -1130 2 0 {name=l105 lab=txp}
C {lab_pin.sym} 130 -1100 0 0 {name=l106 lab=vcb}
C {lab_pin.sym} 170 -1070 2 0 {name=l107 lab=ctp}
C {lab_pin.sym} 170 -1100 2 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -1100 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=4"}
C {lab_pin.sym} 320 -1130 2 0 {name=l109 lab=txn}
C {lab_pin.sym} 280 -1100 0 0 {name=l110 lab=vcb}
C {lab_pin.sym} 320 -1070 2 0 {name=l111 lab=ctn}
C {lab_pin.sym} 320 -1100 2 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 -1100 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=4"}
C {lab_pin.sym} 470 -1130 2 0 {name=l113 lab=txn}
C {lab_pin.sym} 430 -1100 0 0 {name=l114 lab=vcb}
C {lab_pin.sym} 470 -1070 2 0 {name=l115 lab=ctn}
C {lab_pin.sym} 470 -1100 2 0 {name=l116 lab=vss}
T {cascodes, 2 x 8 emitters a side as the main pair: the pairs' Vce is the shift less the base's drop below VCC, whatever Vbe does} -40 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -1100 0 0 {name=R5 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -1130 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} 700 -1070 0 0 {name=l118 lab=vcb}
C {sg13g2_pr/rppd.sym} 700 -1000 0 0 {name=R6 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -1030 0 0 {name=l119 lab=vcb}
C {lab_pin.sym} 700 -970 0 0 {name=l120 lab=vss}
T {3 kohm over 37 kohm: vcb about 0.25 V below VCC with the cascodes' 25 uA of base current} 740 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -1100 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -1130 0 0 {name=l121 lab=vcc}
C {lab_pin.sym} 900 -1070 0 0 {name=l122 lab=vcb}
T {0.6 pF to vcc holds vcb on the supply through each crossing} 940 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -1100 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1220 -1130 2 0 {name=l123 lab=ctp}
C {lab_pin.sym} 1180 -1100 0 0 {name=l124 lab=prep}
C {lab_pin.sym} 1220 -1070 2 0 {name=l125 lab=ctp}
C {lab_pin.sym} 1220 -1100 2 0 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1350 -1100 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1370 -1130 2 0 {name=l127 lab=ctn}
C {lab_pin.sym} 1330 -1100 0 0 {name=l128 lab=pren}
C {lab_pin.sym} 1370 -1070 2 0 {name=l129 lab=ctn}
C {lab_pin.sym} 1370 -1100 2 0 {name=l130 lab=vss}
T {pre dummies, 16 emitters a side, emitter and collector on the cascode's emitter: about 0.4 V forward at most, so they carry nothing and load the pre predriver as the main pair loads its own} 1160 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 -1100 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1620 -1130 2 0 {name=l131 lab=ctp}
C {lab_pin.sym} 1580 -1100 0 0 {name=l132 lab=postp}
C {lab_pin.sym} 1620 -1070 2 0 {name=l133 lab=ctp}
C {lab_pin.sym} 1620 -1100 2 0 {name=l134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1750 -1100 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1770 -1130 2 0 {name=l135 lab=ctn}
C {lab_pin.sym} 1730 -1100 0 0 {name=l136 lab=postn}
C {lab_pin.sym} 1770 -1070 2 0 {name=l137 lab=ctn}
C {lab_pin.sym} 1770 -1100 2 0 {name=l138 lab=vss}
T {post dummies, 8 emitters a side, as the pre dummies} 1560 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 -1300 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1220 -1330 2 0 {name=l139 lab=ctp}
C {lab_pin.sym} 1180 -1300 0 0 {name=l140 lab=prep}
C {lab_pin.sym} 1220 -1270 2 0 {name=l141 lab=ctp}
C {lab_pin.sym} 1220 -1300 2 0 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1350 -1300 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1370 -1330 2 0 {name=l143 lab=ctn}
C {lab_pin.sym} 1330 -1300 0 0 {name=l144 lab=pren}
C {lab_pin.sym} 1370 -1270 2 0 {name=l145 lab=ctn}
C {lab_pin.sym} 1370 -1300 2 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 -1100 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -1130 0 0 {name=l147 lab=vcc}
C {lab_pin.sym} 2000 -1070 0 0 {name=l148 lab=prep}
C {sg13g2_pr/cap_cmim.sym} 2100 -1100 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1130 0 0 {name=l149 lab=vcc}
C {lab_pin.sym} 2100 -1070 0 0 {name=l150 lab=pren}
C {sg13g2_pr/cap_cmim.sym} 2200 -1100 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -1130 0 0 {name=l151 lab=vcc}
C {lab_pin.sym} 2200 -1070 0 0 {name=l152 lab=postp}
C {sg13g2_pr/cap_cmim.sym} 2300 -1100 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -1130 0 0 {name=l153 lab=vcc}
C {lab_pin.sym} 2300 -1070 0 0 {name=l154 lab=postn}
T {55 fF on each pre and post input: the rest of the main pair's diffusion capacitance, which unbiased emitters can't give} 1960 -1180 0 0 0.2 0.2 {}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} 0 -1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 2 0 {name=l170 lab=swing_n0}
C {lab_pin.sym} -20 800 0 0 {name=l171 lab=swing0}
C {lab_pin.sym} 20 770 2 0 {name=l172 lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l174 lab=swing_n0}
C {lab_pin.sym} -20 900 0 0 {name=l175 lab=swing0}
C {lab_pin.sym} 20 930 2 0 {name=l176 lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MT0N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l178 lab=nb}
C {lab_pin.sym} -20 1000 0 0 {name=l179 lab=swing0}
C {lab_pin.sym} 20 1030 2 0 {name=l180 lab=nb_swing0}
C {lab_pin.sym} 20 1000 2 0 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MT0P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 2 0 {name=l182 lab=nb}
C {lab_pin.sym} -20 1100 0 0 {name=l183 lab=swing_n0}
C {lab_pin.sym} 20 1070 2 0 {name=l184 lab=nb_swing0}
C {lab_pin.sym} 20 1100 2 0 {name=l185 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l186 lab=nb_swing0}
C {lab_pin.sym} -20 1200 0 0 {name=l187 lab=swing_n0}
C {lab_pin.sym} 20 1230 2 0 {name=l188 lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l189 lab=vss}
T {swing bit 0 inverter, minimum: it drives two switch gates} 120 790 0 0 0.2 0.2 {}
T {pass gate, both halves, since nb sits near 0.55 V; about 300 ohm against 64 unit gates, so the bit's units settle within a few ns} 120 990 0 0 0.2 0.2 {}
T {holds the bit's units off when the bit is low} 120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 2 0 {name=l190 lab=swing_n1}
C {lab_pin.sym} 980 800 0 0 {name=l191 lab=swing1}
C {lab_pin.sym} 1020 770 2 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1020 800 2 0 {name=l193 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 2 0 {name=l194 lab=swing_n1}
C {lab_pin.sym} 980 900 0 0 {name=l195 lab=swing1}
C {lab_pin.sym} 1020 930 2 0 {name=l196 lab=vss}
C {lab_pin.sym} 1020 900 2 0 {name=l197 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MT1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 2 0 {name=l198 lab=nb}
C {lab_pin.sym} 980 1000 0 0 {name=l199 lab=swing1}
C {lab_pin.sym} 1020 1030 2 0 {name=l200 lab=nb_swing1}
C {lab_pin.sym} 1020 1000 2 0 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MT1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 2 0 {name=l202 lab=nb}
C {lab_pin.sym} 980 1100 0 0 {name=l203 lab=swing_n1}
C {lab_pin.sym} 1020 1070 2 0 {name=l204 lab=nb_swing1}
C {lab_pin.sym} 1020 1100 2 0 {name=l205 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 2 0 {name=l206 lab=nb_swing1}
C {lab_pin.sym} 980 1200 0 0 {name=l207 lab=swing_n1}
C {lab_pin.sym} 1020 1230 2 0 {name=l208 lab=vss}
C {lab_pin.sym} 1020 1200 2 0 {name=l209 lab=vss}
T {swing bit 1 inverter, minimum: it drives two switch gates} 1120 790 0 0 0.2 0.2 {}
T {pass gate, both halves, since nb sits near 0.55 V; about 300 ohm against 128 unit gates, so the bit's units settle within a few ns} 1120 990 0 0 0.2 0.2 {}
T {holds the bit's units off when the bit is low} 1120 1190 0 0 0.2 0.2 {}
