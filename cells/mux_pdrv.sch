v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ckp}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ckn}
C {opin.sym} -400 -480 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -460 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=nb}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
C {spiral.sym} 0 -800 0 0 {name=L1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} 0 -770 0 0 {name=l13 lab=mxla}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R1 w=1.5e-6 l=1.404e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l14 lab=mxla}
C {lab_pin.sym} 0 -670 0 0 {name=l15 lab=mxn}
C {spiral.sym} 200 -800 0 0 {name=L2 spiceprefix=X}
C {lab_pin.sym} 200 -830 0 0 {name=l16 lab=vcc}
C {lab_pin.sym} 200 -770 0 0 {name=l17 lab=mxlb}
C {sg13g2_pr/rppd.sym} 200 -700 0 0 {name=R2 w=1.5e-6 l=1.404e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -730 0 0 {name=l18 lab=mxlb}
C {lab_pin.sym} 200 -670 0 0 {name=l19 lab=mxp}
T {300 ohm with the spiral, 0.3 V at 1.00 mA} 260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 -500 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} -80 -530 2 0 {name=l20 lab=mxn}
C {lab_pin.sym} -120 -500 0 0 {name=l21 lab=ap}
C {lab_pin.sym} -80 -470 2 0 {name=l22 lab=ea}
C {lab_pin.sym} -80 -500 2 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 120 -530 2 0 {name=l24 lab=mxp}
C {lab_pin.sym} 80 -500 0 0 {name=l25 lab=an}
C {lab_pin.sym} 120 -470 2 0 {name=l26 lab=ea}
C {lab_pin.sym} 120 -500 2 0 {name=l27 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 320 -530 2 0 {name=l28 lab=mxn}
C {lab_pin.sym} 280 -500 0 0 {name=l29 lab=bp}
C {lab_pin.sym} 320 -470 2 0 {name=l30 lab=eb}
C {lab_pin.sym} 320 -500 2 0 {name=l31 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 520 -530 2 0 {name=l32 lab=mxp}
C {lab_pin.sym} 480 -500 0 0 {name=l33 lab=bn}
C {lab_pin.sym} 520 -470 2 0 {name=l34 lab=eb}
C {lab_pin.sym} 520 -500 2 0 {name=l35 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -350 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=3"}
C {lab_pin.sym} 20 -380 2 0 {name=l36 lab=ea}
C {lab_pin.sym} -20 -350 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 20 -320 2 0 {name=l38 lab=tm}
C {lab_pin.sym} 20 -350 2 0 {name=l39 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -350 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=3"}
C {lab_pin.sym} 420 -380 2 0 {name=l40 lab=eb}
C {lab_pin.sym} 380 -350 0 0 {name=l41 lab=ckn}
C {lab_pin.sym} 420 -320 2 0 {name=l42 lab=tm}
C {lab_pin.sym} 420 -350 2 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 l=0.5u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 2 0 {name=l44 lab=tm}
C {lab_pin.sym} 180 -200 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 220 -170 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 -200 2 0 {name=l47 lab=vss}
T {2 emitters, 0.5 mA each} 540 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 150 -120 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 170 -150 2 0 {name=l48 lab=tm}
C {lab_pin.sym} 130 -120 0 0 {name=l49 lab=tm}
C {lab_pin.sym} 170 -90 2 0 {name=l50 lab=tmd}
C {lab_pin.sym} 170 -120 2 0 {name=l51 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -50 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 170 -80 2 0 {name=l52 lab=tmd}
C {lab_pin.sym} 130 -50 0 0 {name=l53 lab=tmd}
C {lab_pin.sym} 170 -20 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 170 -50 2 0 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -120 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1470 -150 2 0 {name=l56 lab=tp}
C {lab_pin.sym} 1430 -120 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 1470 -90 2 0 {name=l58 lab=tpd}
C {lab_pin.sym} 1470 -120 2 0 {name=l59 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -50 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 1470 -80 2 0 {name=l60 lab=tpd}
C {lab_pin.sym} 1430 -50 0 0 {name=l61 lab=tpd}
C {lab_pin.sym} 1470 -20 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 1470 -50 2 0 {name=l63 lab=vss}
T {idle clamps: hold the tails near VCC / 2 with nb at 0 V, so lv drains stay under 1.5 V and Vce under 1.4 V; 4 emitters on the predriver tail to keep it lower} 240 -20 0 0 0.2 0.2 {}
T {20 units of 50 uA} 240 -220 0 0 0.2 0.2 {}
T {clock pair 2 emitters} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=6.5"}
C {lab_pin.sym} 820 -630 2 0 {name=l68 lab=vf}
C {lab_pin.sym} 780 -600 0 0 {name=l69 lab=mxp}
C {lab_pin.sym} 820 -570 2 0 {name=l70 lab=fp}
C {lab_pin.sym} 820 -600 2 0 {name=l71 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 -600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=6"}
C {lab_pin.sym} 1120 -630 2 0 {name=l72 lab=vf}
C {lab_pin.sym} 1080 -600 0 0 {name=l73 lab=mxn}
C {lab_pin.sym} 1120 -570 2 0 {name=l74 lab=fn}
C {lab_pin.sym} 1120 -600 2 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -450 0 0 {name=M2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -480 2 0 {name=l76 lab=fp}
C {lab_pin.sym} 780 -450 0 0 {name=l77 lab=vcas}
C {lab_pin.sym} 820 -420 2 0 {name=l78 lab=sp}
C {lab_pin.sym} 820 -450 2 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -450 0 0 {name=M3 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 2 0 {name=l80 lab=fn}
C {lab_pin.sym} 1080 -450 0 0 {name=l81 lab=vcas}
C {lab_pin.sym} 1120 -420 2 0 {name=l82 lab=sn}
C {lab_pin.sym} 1120 -450 2 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M4 l=0.5u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 2 0 {name=l84 lab=sp}
C {lab_pin.sym} 780 -300 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 820 -270 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 820 -300 2 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M5 l=0.5u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 2 0 {name=l88 lab=sn}
C {lab_pin.sym} 1080 -300 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 1120 -270 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 1120 -300 2 0 {name=l91 lab=vss}
T {0.70 mA a side; a lower current keeps the followers' Vbe, and the predriver's Vce, down} 1160 -320 0 0 0.2 0.2 {}
T {1 emitter each} 1160 -620 0 0 0.2 0.2 {}
T {40 um: about 0.9 V Vgs at 0.5 mA, so the units keep 0.4 V} 1160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -900 0 0 {name=R3 w=3.0e-6 l=2.29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -930 0 0 {name=l92 lab=vcc}
C {lab_pin.sym} 1500 -870 0 0 {name=l93 lab=cm}
T {222 ohm, 3 um for 3.4 mA: the pair's 2.4 mA and R6's 0.97 mA set the high level about 0.75 V below VCC, which the driver's cascodes leave room for} 1540 -920 0 0 0.2 0.2 {}
C {spiral.sym} 1400 -800 0 0 {name=L3 spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 0 {name=l94 lab=cm}
C {lab_pin.sym} 1400 -770 0 0 {name=l95 lab=pla}
C {sg13g2_pr/rppd.sym} 1400 -700 0 0 {name=R4 w=4.0e-6 l=1.533e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -730 0 0 {name=l96 lab=pla}
C {lab_pin.sym} 1400 -670 0 0 {name=l97 lab=outn}
C {spiral.sym} 1600 -800 0 0 {name=L4 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 0 {name=l98 lab=cm}
C {lab_pin.sym} 1600 -770 0 0 {name=l99 lab=plb}
C {sg13g2_pr/rppd.sym} 1600 -700 0 0 {name=R5 w=4.0e-6 l=1.533e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l100 lab=plb}
C {lab_pin.sym} 1600 -670 0 0 {name=l101 lab=outp}
T {128 ohm with the spiral} 1660 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -500 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2.5"}
C {lab_pin.sym} 1420 -530 2 0 {name=l102 lab=outn}
C {lab_pin.sym} 1380 -500 0 0 {name=l103 lab=fp}
C {lab_pin.sym} 1420 -470 2 0 {name=l104 lab=tp}
C {lab_pin.sym} 1420 -500 2 0 {name=l105 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -500 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2.5"}
C {lab_pin.sym} 1620 -530 2 0 {name=l106 lab=outp}
C {lab_pin.sym} 1580 -500 0 0 {name=l107 lab=fn}
C {lab_pin.sym} 1620 -470 2 0 {name=l108 lab=tp}
C {lab_pin.sym} 1620 -500 2 0 {name=l109 lab=vss}
T {4 emitters, about 0.55 mA each} 1640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M6 l=0.5u w=4u ng=1 m=42 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 2 0 {name=l110 lab=tp}
C {lab_pin.sym} 1480 -300 0 0 {name=l111 lab=nb}
C {lab_pin.sym} 1520 -270 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 1520 -300 2 0 {name=l113 lab=vss}
T {42 units of 50 uA: 0.30 V across the 128 ohm loads, which switches the driver and keeps the dip of its emitters small} 1540 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -500 0 0 {name=R8 w=0.5e-6 l=38.651e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -530 0 0 {name=l122 lab=vcc}
C {lab_pin.sym} 2100 -470 0 0 {name=l123 lab=vcas}
C {sg13g2_pr/rppd.sym} 2100 -400 0 0 {name=R9 w=0.5e-6 l=54.220e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -430 0 0 {name=l124 lab=vcas}
C {lab_pin.sym} 2100 -370 0 0 {name=l125 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2250 -400 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -430 0 0 {name=l126 lab=vcas}
C {lab_pin.sym} 2250 -370 0 0 {name=l127 lab=vss}
T {0.58 VCC; keeps the cascodes biased with nb at 0 V, so the units see under 1 V in idle} 2140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -900 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -930 0 0 {name=l128 lab=vcc}
C {lab_pin.sym} 2400 -870 0 0 {name=l129 lab=cm}
T {0.5 pF: holds cm through each crossing, where the pair's current dips; without it cm rose 60 mV and added to the off device's Vce} 2440 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 -800 0 0 {name=R10 w=2.0e-6 l=0.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -830 0 0 {name=l130 lab=vcc}
C {lab_pin.sym} 950 -770 0 0 {name=l131 lab=vf}
T {113 ohm under both followers' 1.4 mA: takes 0.16 V off their Vce, which the mux output's ringing at each clock edge had pushed to the rating} 990 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=R6 w=1.5e-6 l=10.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l118 lab=cm}
C {lab_pin.sym} 1300 -170 0 0 {name=l119 lab=vss}
T {1.8 kohm, 1.5 um for 1 mA: a floor of about 0.2 V under the shift that no bias current sets, which holds the off device's Vce while the bias comes back after idle and the pair already switches} 1340 -160 0 0 0.2 0.2 {}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} -100 -740 0 0 0.2 0.2 {}
