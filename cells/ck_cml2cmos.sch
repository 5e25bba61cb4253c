v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -460 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=nb}
C {iopin.sym} -600 -420 0 0 {name=p5 lab=vcc}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p7 lab=vss}
T {level shift: 50 uA through R1 or R2 takes the clock level down by about 0.55 V, C1 and C2 pass the edges} -300 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 -640 0 0 {name=R1 w=0.5e-6 l=21.135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -670 2 0 {name=l8 lab=inp}
C {lab_pin.sym} -200 -610 0 0 {name=l9 lab=gp}
T {11 kohm} -170 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -640 0 0 {name=R2 w=0.5e-6 l=21.135e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -670 2 0 {name=l10 lab=inn}
C {lab_pin.sym} 200 -610 0 0 {name=l11 lab=gn}
C {sg13g2_pr/cap_cmim.sym} -60 -640 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -670 2 0 {name=l12 lab=inp}
C {lab_pin.sym} -60 -610 0 0 {name=l13 lab=gp}
T {about 40 fF} -30 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 -640 0 0 {name=C2 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -670 2 0 {name=l14 lab=inn}
C {lab_pin.sym} 340 -610 0 0 {name=l15 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -500 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -530 2 0 {name=l16 lab=gp}
C {lab_pin.sym} -240 -500 0 0 {name=l17 lab=nb}
C {lab_pin.sym} -200 -470 2 0 {name=l18 lab=vss}
C {lab_pin.sym} -200 -500 2 0 {name=l19 lab=vss}
T {one unit} -190 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -500 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -530 2 0 {name=l20 lab=gn}
C {lab_pin.sym} 160 -500 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 200 -470 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 200 -500 2 0 {name=l23 lab=vss}
T {two mirror-loaded pairs of opposite sense; oa follows inp, ob follows inn} 700 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -760 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 2 0 {name=l24 lab=da}
C {lab_pin.sym} 780 -760 0 0 {name=l25 lab=da}
C {lab_pin.sym} 820 -790 2 0 {name=l26 lab=vdd}
C {lab_pin.sym} 820 -760 2 0 {name=l27 lab=vdd}
T {mirror load} 830 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -760 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 2 0 {name=l28 lab=oa}
C {lab_pin.sym} 1080 -760 0 0 {name=l29 lab=da}
C {lab_pin.sym} 1120 -790 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1120 -760 2 0 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -620 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -650 2 0 {name=l32 lab=da}
C {lab_pin.sym} 780 -620 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 820 -590 2 0 {name=l34 lab=ta}
C {lab_pin.sym} 820 -620 2 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -620 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -650 2 0 {name=l36 lab=oa}
C {lab_pin.sym} 1080 -620 0 0 {name=l37 lab=gn}
C {lab_pin.sym} 1120 -590 2 0 {name=l38 lab=ta}
C {lab_pin.sym} 1120 -620 2 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -500 0 0 {name=M7 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 -530 2 0 {name=l40 lab=ta}
C {lab_pin.sym} 930 -500 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 970 -470 2 0 {name=l42 lab=vss}
C {lab_pin.sym} 970 -500 2 0 {name=l43 lab=vss}
T {8 units} 980 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -760 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 2 0 {name=l44 lab=db}
C {lab_pin.sym} 1480 -760 0 0 {name=l45 lab=db}
C {lab_pin.sym} 1520 -790 2 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1520 -760 2 0 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -760 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 2 0 {name=l48 lab=ob}
C {lab_pin.sym} 1780 -760 0 0 {name=l49 lab=db}
C {lab_pin.sym} 1820 -790 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1820 -760 2 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -620 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -650 2 0 {name=l52 lab=db}
C {lab_pin.sym} 1480 -620 0 0 {name=l53 lab=gn}
C {lab_pin.sym} 1520 -590 2 0 {name=l54 lab=tb}
C {lab_pin.sym} 1520 -620 2 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -620 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -650 2 0 {name=l56 lab=ob}
C {lab_pin.sym} 1780 -620 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 1820 -590 2 0 {name=l58 lab=tb}
C {lab_pin.sym} 1820 -620 2 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -500 0 0 {name=M12 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -530 2 0 {name=l60 lab=tb}
C {lab_pin.sym} 1630 -500 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 1670 -470 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 1670 -500 2 0 {name=l63 lab=vss}
T {the cross-coupled pair M17 to M20 ties a1 and b1 together, so both halves switch at the mean of their thresholds} 2200 -860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -760 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -730 2 0 {name=l64 lab=a1}
C {lab_pin.sym} 2280 -760 0 0 {name=l65 lab=oa}
C {lab_pin.sym} 2320 -790 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2320 -760 2 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -640 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -670 2 0 {name=l68 lab=a1}
C {lab_pin.sym} 2280 -640 0 0 {name=l69 lab=oa}
C {lab_pin.sym} 2320 -610 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 2320 -640 2 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -760 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -730 2 0 {name=l72 lab=b1}
C {lab_pin.sym} 2580 -760 0 0 {name=l73 lab=ob}
C {lab_pin.sym} 2620 -790 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2620 -760 2 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -640 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -670 2 0 {name=l76 lab=b1}
C {lab_pin.sym} 2580 -640 0 0 {name=l77 lab=ob}
C {lab_pin.sym} 2620 -610 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 2620 -640 2 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -760 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -730 2 0 {name=l80 lab=b1}
C {lab_pin.sym} 2880 -760 0 0 {name=l81 lab=a1}
C {lab_pin.sym} 2920 -790 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2920 -760 2 0 {name=l83 lab=vdd}
T {half of M13 and M14} 2930 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -640 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -670 2 0 {name=l84 lab=b1}
C {lab_pin.sym} 2880 -640 0 0 {name=l85 lab=a1}
C {lab_pin.sym} 2920 -610 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 2920 -640 2 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -760 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -730 2 0 {name=l88 lab=a1}
C {lab_pin.sym} 3180 -760 0 0 {name=l89 lab=b1}
C {lab_pin.sym} 3220 -790 2 0 {name=l90 lab=vdd}
C {lab_pin.sym} 3220 -760 2 0 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -640 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -670 2 0 {name=l92 lab=a1}
C {lab_pin.sym} 3180 -640 0 0 {name=l93 lab=b1}
C {lab_pin.sym} 3220 -610 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 3220 -640 2 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -760 0 0 {name=M21 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -730 2 0 {name=l96 lab=out}
C {lab_pin.sym} 3480 -760 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 3520 -790 2 0 {name=l98 lab=vdd}
C {lab_pin.sym} 3520 -760 2 0 {name=l99 lab=vdd}
T {output} 3530 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -640 0 0 {name=M22 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -670 2 0 {name=l100 lab=out}
C {lab_pin.sym} 3480 -640 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 3520 -610 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 3520 -640 2 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -760 0 0 {name=M23 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -730 2 0 {name=l104 lab=bx}
C {lab_pin.sym} 3780 -760 0 0 {name=l105 lab=b1}
C {lab_pin.sym} 3820 -790 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 3820 -760 2 0 {name=l107 lab=vdd}
T {twin of the output, loads b1 as out loads a1} 3830 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -640 0 0 {name=M24 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -670 2 0 {name=l108 lab=bx}
C {lab_pin.sym} 3780 -640 0 0 {name=l109 lab=b1}
C {lab_pin.sym} 3820 -610 2 0 {name=l110 lab=vss}
C {lab_pin.sym} 3820 -640 2 0 {name=l111 lab=vss}
C {capa.sym} 500 -500 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 500 -530 2 0 {name=l112 lab=gp}
C {lab_pin.sym} 500 -470 0 0 {name=l113 lab=vss}
T {10 um} 530 -545 0 0 0.2 0.2 {}
C {capa.sym} 560 -500 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 560 -530 2 0 {name=l114 lab=gn}
C {lab_pin.sym} 560 -470 0 0 {name=l115 lab=vss}
C {capa.sym} 2200 -500 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 2200 -530 2 0 {name=l116 lab=oa}
C {lab_pin.sym} 2200 -470 0 0 {name=l117 lab=vss}
T {10 um} 2230 -545 0 0 0.2 0.2 {}
C {capa.sym} 2260 -500 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 2260 -530 2 0 {name=l118 lab=ob}
C {lab_pin.sym} 2260 -470 0 0 {name=l119 lab=vss}
C {capa.sym} 3300 -500 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 3300 -530 2 0 {name=l120 lab=a1}
C {lab_pin.sym} 3300 -470 0 0 {name=l121 lab=vss}
T {10 um} 3330 -545 0 0 0.2 0.2 {}
C {capa.sym} 3360 -500 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 3360 -530 2 0 {name=l122 lab=b1}
C {lab_pin.sym} 3360 -470 0 0 {name=l123 lab=vss}
