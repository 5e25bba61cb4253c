v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=ckinp}
C {ipin.sym} -700 -480 0 0 {name=p2 lab=ckinn}
C {opin.sym} -700 -460 0 0 {name=p3 lab=ckp}
C {opin.sym} -700 -440 0 0 {name=p4 lab=ckn}
C {ipin.sym} -700 -420 0 0 {name=p5 lab=dc0}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=dc1}
C {ipin.sym} -700 -380 0 0 {name=p7 lab=dc2}
C {ipin.sym} -700 -360 0 0 {name=p8 lab=dc3}
C {ipin.sym} -700 -340 0 0 {name=p9 lab=dc4}
C {ipin.sym} -700 -320 0 0 {name=p10 lab=dc5}
C {ipin.sym} -700 -300 0 0 {name=p11 lab=nb}
C {iopin.sym} -700 -280 0 0 {name=p12 lab=vcc}
C {iopin.sym} -700 -260 0 0 {name=p13 lab=vdd}
C {iopin.sym} -700 -240 0 0 {name=p14 lab=vss}
T {100 ohm termination, centre tap held by C1 and biased from cr} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -560 0 0 {name=R1 w=4e-6 l=0.501e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -590 2 0 {name=l15 lab=ckinp}
C {lab_pin.sym} -200 -530 0 0 {name=l16 lab=cm}
T {50 ohm, 4 um for 3 mA peak} -170 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -440 0 0 {name=R2 w=4e-6 l=0.501e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -470 2 0 {name=l17 lab=cm}
C {lab_pin.sym} -200 -410 0 0 {name=l18 lab=ckinn}
C {sg13g2_pr/cap_cmim.sym} -60 -440 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -470 2 0 {name=l19 lab=cm}
C {lab_pin.sym} -60 -410 0 0 {name=l20 lab=vss}
T {1.4 pF, 23 ohm at 5 GHz} -30 -485 0 0 0.2 0.2 {}
T {centre-tap bias at vcc - Vbe - 0.25 V, between the tail's headroom and Q1's base-collector} -700 -1200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -620 -1120 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} -600 -1150 2 0 {name=l206 lab=vcc}
C {lab_pin.sym} -640 -1120 0 0 {name=l207 lab=vcc}
C {lab_pin.sym} -600 -1090 2 0 {name=l208 lab=cd}
C {lab_pin.sym} -600 -1120 2 0 {name=l209 lab=vss}
T {diode, 25 uA} -590 -1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -1020 0 0 {name=R16 w=0.5e-6 l=18.962e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -1050 2 0 {name=l210 lab=cd}
C {lab_pin.sym} -600 -990 0 0 {name=l211 lab=cr}
T {10 kohm, 0.25 V at 25 uA} -570 -1065 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -920 0 0 {name=R17 w=0.5e-6 l=61.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -950 2 0 {name=l212 lab=cr}
C {lab_pin.sym} -600 -890 0 0 {name=l213 lab=cs}
T {32 kohm, puts cs near 0.6 V for the lv sink} -570 -965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -820 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -850 2 0 {name=l214 lab=cs}
C {lab_pin.sym} -640 -820 0 0 {name=l215 lab=nb}
C {lab_pin.sym} -600 -790 2 0 {name=l216 lab=vss}
C {lab_pin.sym} -600 -820 2 0 {name=l217 lab=vss}
T {1 half unit, 25 uA} -590 -865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -920 0 0 {name=R18 w=0.5e-6 l=9.346e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -950 2 0 {name=l218 lab=cr}
C {lab_pin.sym} -400 -890 0 0 {name=l219 lab=cm}
T {5 kohm, so a dc-coupled source's 25 ohm sets the common mode} -370 -965 0 0 0.2 0.2 {}
T {input stage, its collector time constant sets the duty step} 200 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -760 0 0 {name=R3 w=1e-6 l=1.277e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -790 2 0 {name=l21 lab=vcc}
C {lab_pin.sym} 300 -730 0 0 {name=l22 lab=tn}
T {400 ohm, carries the offset current} 330 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -760 0 0 {name=R4 w=1e-6 l=1.277e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -790 2 0 {name=l23 lab=vcc}
C {lab_pin.sym} 700 -730 0 0 {name=l24 lab=tp}
C {sg13g2_pr/rppd.sym} 300 -660 0 0 {name=R5 w=3e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -690 2 0 {name=l25 lab=tn}
C {lab_pin.sym} 300 -630 0 0 {name=l26 lab=an}
T {100 ohm below the tap, 3 um wide for the 0.5 um minimum length} 330 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -660 0 0 {name=R6 w=3e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -690 2 0 {name=l27 lab=tp}
C {lab_pin.sym} 700 -630 0 0 {name=l28 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 500 -560 0 0 {name=C2 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -590 2 0 {name=l29 lab=ap}
C {lab_pin.sym} 500 -530 0 0 {name=l30 lab=an}
T {about 12 fF across the collectors} 530 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 300 -550 2 0 {name=l31 lab=an}
C {lab_pin.sym} 260 -520 0 0 {name=l32 lab=vcb}
C {lab_pin.sym} 300 -490 2 0 {name=l33 lab=xn}
C {lab_pin.sym} 300 -520 2 0 {name=l34 lab=vss}
T {cascode, base on vcb} 310 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 680 -520 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=3"}
C {lab_pin.sym} 700 -550 2 0 {name=l35 lab=ap}
C {lab_pin.sym} 660 -520 0 0 {name=l36 lab=vcb}
C {lab_pin.sym} 700 -490 2 0 {name=l37 lab=xp}
C {lab_pin.sym} 700 -520 2 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=R7 w=0.5e-6 l=19.189e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -450 2 0 {name=l39 lab=xn}
C {lab_pin.sym} 500 -390 0 0 {name=l40 lab=xp}
T {keeps the off cascode on} 530 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -360 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 300 -390 2 0 {name=l41 lab=xn}
C {lab_pin.sym} 260 -360 0 0 {name=l42 lab=ckinp}
C {lab_pin.sym} 300 -330 2 0 {name=l43 lab=ta}
C {lab_pin.sym} 300 -360 2 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 -360 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2.5"}
C {lab_pin.sym} 700 -390 2 0 {name=l45 lab=xp}
C {lab_pin.sym} 660 -360 0 0 {name=l46 lab=ckinn}
C {lab_pin.sym} 700 -330 2 0 {name=l47 lab=ta}
C {lab_pin.sym} 700 -360 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -240 0 0 {name=M1 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -270 2 0 {name=l49 lab=ta}
C {lab_pin.sym} 460 -240 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 500 -210 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 500 -240 2 0 {name=l52 lab=vss}
T {12 units, 0.6 mA, 0.3 V swing} 510 -285 0 0 0.2 0.2 {}
T {offset: each half unit on dp lowers an, each on dn lowers ap; dn carries the sign} 1200 -820 0 0 0.3 0.3 {}
T {so the differential offset follows the signed code, about 7.7 mV a code} 1200 -790 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1100 -700 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 1120 -730 2 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1080 -700 0 0 {name=l54 lab=vcc}
C {lab_pin.sym} 1120 -670 2 0 {name=l55 lab=g1}
C {lab_pin.sym} 1120 -700 2 0 {name=l56 lab=vss}
T {cascode gate at vcc - Vbe} 1130 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -600 0 0 {name=R8 w=0.5e-6 l=38.651e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -630 2 0 {name=l57 lab=g1}
C {lab_pin.sym} 1120 -570 0 0 {name=l58 lab=gs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 2 0 {name=l59 lab=gs}
C {lab_pin.sym} 1080 -500 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 1120 -470 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 1120 -500 2 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -700 0 0 {name=M3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -730 2 0 {name=l63 lab=tn}
C {lab_pin.sym} 1680 -700 0 0 {name=l64 lab=g1}
C {lab_pin.sym} 1720 -670 2 0 {name=l65 lab=dp}
C {lab_pin.sym} 1720 -700 2 0 {name=l66 lab=vss}
T {hv, the taps sit near vcc} 1730 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -700 0 0 {name=M4 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -730 2 0 {name=l67 lab=tp}
C {lab_pin.sym} 2180 -700 0 0 {name=l68 lab=g1}
C {lab_pin.sym} 2220 -670 2 0 {name=l69 lab=dn}
C {lab_pin.sym} 2220 -700 2 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -510 2 0 {name=l71 lab=dp}
C {lab_pin.sym} 1380 -480 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 1420 -450 2 0 {name=l73 lab=vss}
C {lab_pin.sym} 1420 -480 2 0 {name=l74 lab=vss}
T {always on, keeps dp and dn below 1.2 V} 1430 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -360 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 2 0 {name=l75 lab=dn}
C {lab_pin.sym} 1380 -360 0 0 {name=l76 lab=nb}
C {lab_pin.sym} 1420 -330 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 1420 -360 2 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -510 2 0 {name=l79 lab=dp}
C {lab_pin.sym} 1580 -480 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 1620 -450 2 0 {name=l81 lab=s0}
C {lab_pin.sym} 1620 -480 2 0 {name=l82 lab=vss}
T {1 half unit} 1630 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -360 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 2 0 {name=l83 lab=s0}
C {lab_pin.sym} 1580 -360 0 0 {name=l84 lab=dc0}
C {lab_pin.sym} 1620 -330 2 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 -360 2 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -480 0 0 {name=M7 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 2 0 {name=l87 lab=dp}
C {lab_pin.sym} 1780 -480 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 1820 -450 2 0 {name=l89 lab=s1}
C {lab_pin.sym} 1820 -480 2 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -360 0 0 {name=M8 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -390 2 0 {name=l91 lab=s1}
C {lab_pin.sym} 1780 -360 0 0 {name=l92 lab=dc1}
C {lab_pin.sym} 1820 -330 2 0 {name=l93 lab=vss}
C {lab_pin.sym} 1820 -360 2 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -480 0 0 {name=M9 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 2 0 {name=l95 lab=dp}
C {lab_pin.sym} 1980 -480 0 0 {name=l96 lab=nb}
C {lab_pin.sym} 2020 -450 2 0 {name=l97 lab=s2}
C {lab_pin.sym} 2020 -480 2 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -360 0 0 {name=M10 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -390 2 0 {name=l99 lab=s2}
C {lab_pin.sym} 1980 -360 0 0 {name=l100 lab=dc2}
C {lab_pin.sym} 2020 -330 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 2020 -360 2 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -480 0 0 {name=M11 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -510 2 0 {name=l103 lab=dp}
C {lab_pin.sym} 2180 -480 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 2220 -450 2 0 {name=l105 lab=s3}
C {lab_pin.sym} 2220 -480 2 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -360 0 0 {name=M12 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -390 2 0 {name=l107 lab=s3}
C {lab_pin.sym} 2180 -360 0 0 {name=l108 lab=dc3}
C {lab_pin.sym} 2220 -330 2 0 {name=l109 lab=vss}
C {lab_pin.sym} 2220 -360 2 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=M13 l=0.5u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -510 2 0 {name=l111 lab=dp}
C {lab_pin.sym} 2380 -480 0 0 {name=l112 lab=nb}
C {lab_pin.sym} 2420 -450 2 0 {name=l113 lab=s4}
C {lab_pin.sym} 2420 -480 2 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -360 0 0 {name=M14 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -390 2 0 {name=l115 lab=s4}
C {lab_pin.sym} 2380 -360 0 0 {name=l116 lab=dc4}
C {lab_pin.sym} 2420 -330 2 0 {name=l117 lab=vss}
C {lab_pin.sym} 2420 -360 2 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -480 0 0 {name=M15 l=0.5u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -510 2 0 {name=l119 lab=dn}
C {lab_pin.sym} 2580 -480 0 0 {name=l120 lab=nb}
C {lab_pin.sym} 2620 -450 2 0 {name=l121 lab=s5}
C {lab_pin.sym} 2620 -480 2 0 {name=l122 lab=vss}
T {32 half units} 2630 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -360 0 0 {name=M16 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -390 2 0 {name=l123 lab=s5}
C {lab_pin.sym} 2580 -360 0 0 {name=l124 lab=dc5}
C {lab_pin.sym} 2620 -330 2 0 {name=l125 lab=vss}
C {lab_pin.sym} 2620 -360 2 0 {name=l126 lab=vss}
T {output stage} 2600 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2700 -760 0 0 {name=R9 w=1e-6 l=1.664e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -790 2 0 {name=l127 lab=vcc}
C {lab_pin.sym} 2700 -730 0 0 {name=l128 lab=bn}
T {500 ohm, 0.3 V swing} 2730 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 -760 0 0 {name=R10 w=1e-6 l=1.664e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -790 2 0 {name=l129 lab=vcc}
C {lab_pin.sym} 3100 -730 0 0 {name=l130 lab=bp}
C {sg13g2_pr/npn13G2.sym} 2680 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 2700 -630 2 0 {name=l131 lab=bn}
C {lab_pin.sym} 2660 -600 0 0 {name=l132 lab=ap}
C {lab_pin.sym} 2700 -570 2 0 {name=l133 lab=eb}
C {lab_pin.sym} 2700 -600 2 0 {name=l134 lab=vss}
T {data-level input, no cascode needed} 2710 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3080 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2.5"}
C {lab_pin.sym} 3100 -630 2 0 {name=l135 lab=bp}
C {lab_pin.sym} 3060 -600 0 0 {name=l136 lab=an}
C {lab_pin.sym} 3100 -570 2 0 {name=l137 lab=eb}
C {lab_pin.sym} 3100 -600 2 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 2900 -500 0 0 {name=R11 w=1e-6 l=5.533e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -530 2 0 {name=l139 lab=eb}
C {lab_pin.sym} 2900 -470 0 0 {name=l140 lab=tb}
T {takes 0.9 V off the tail} 2930 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -380 0 0 {name=M17 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -410 2 0 {name=l141 lab=tb}
C {lab_pin.sym} 2860 -380 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 2900 -350 2 0 {name=l143 lab=vss}
C {lab_pin.sym} 2900 -380 2 0 {name=l144 lab=vss}
T {12 units, 0.6 mA} 2910 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 -700 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=7.5"}
C {lab_pin.sym} 3620 -730 2 0 {name=l145 lab=vcc}
C {lab_pin.sym} 3580 -700 0 0 {name=l146 lab=bp}
C {lab_pin.sym} 3620 -670 2 0 {name=l147 lab=ckp}
C {lab_pin.sym} 3620 -700 2 0 {name=l148 lab=vss}
T {follower, 0.6 mA} 3630 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 -700 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=7.5"}
C {lab_pin.sym} 4020 -730 2 0 {name=l149 lab=vcc}
C {lab_pin.sym} 3980 -700 0 0 {name=l150 lab=bn}
C {lab_pin.sym} 4020 -670 2 0 {name=l151 lab=ckn}
C {lab_pin.sym} 4020 -700 2 0 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 3620 -600 0 0 {name=R12 w=1e-6 l=2.941e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3620 -630 2 0 {name=l153 lab=ckp}
C {lab_pin.sym} 3620 -570 0 0 {name=l154 lab=fp}
T {takes 0.5 V off the sink} 3650 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4020 -600 0 0 {name=R13 w=1e-6 l=2.941e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4020 -630 2 0 {name=l155 lab=ckn}
C {lab_pin.sym} 4020 -570 0 0 {name=l156 lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -500 0 0 {name=M18 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 2 0 {name=l157 lab=fp}
C {lab_pin.sym} 3580 -500 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 3620 -470 2 0 {name=l159 lab=vss}
C {lab_pin.sym} 3620 -500 2 0 {name=l160 lab=vss}
T {12 units} 3630 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -500 0 0 {name=M19 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -530 2 0 {name=l161 lab=fn}
C {lab_pin.sym} 3980 -500 0 0 {name=l162 lab=nb}
C {lab_pin.sym} 4020 -470 2 0 {name=l163 lab=vss}
C {lab_pin.sym} 4020 -500 2 0 {name=l164 lab=vss}
C {capa.sym} 2400 -700 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 2400 -730 2 0 {name=l165 lab=ap}
C {lab_pin.sym} 2400 -670 0 0 {name=l166 lab=vss}
T {20 um} 2430 -745 0 0 0.2 0.2 {}
C {capa.sym} 2460 -700 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 2460 -730 2 0 {name=l167 lab=an}
C {lab_pin.sym} 2460 -670 0 0 {name=l168 lab=vss}
C {capa.sym} 3400 -860 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 3400 -890 2 0 {name=l169 lab=bp}
C {lab_pin.sym} 3400 -830 0 0 {name=l170 lab=vss}
T {20 um} 3430 -905 0 0 0.2 0.2 {}
C {capa.sym} 3460 -860 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 3460 -890 2 0 {name=l171 lab=bn}
C {lab_pin.sym} 3460 -830 0 0 {name=l172 lab=vss}
T {cascode base 0.2 V below vcc: the tap falls by up to 0.6 V at the range ends, and a base on vcc put the cascode's base-collector that far forward} 200 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -960 0 0 {name=R14 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -990 2 0 {name=l200 lab=vcc}
C {lab_pin.sym} 900 -930 0 0 {name=l201 lab=vcb}
T {4 kohm, 0.2 V at 50 uA} 930 -1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -860 0 0 {name=R15 w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -890 2 0 {name=l202 lab=vcb}
C {lab_pin.sym} 900 -830 0 0 {name=l203 lab=vss}
T {46 kohm sets the 50 uA} 930 -905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -900 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -930 2 0 {name=l204 lab=vcc}
C {lab_pin.sym} 1000 -870 0 0 {name=l205 lab=vcb}
T {150 fF holds vcb to vcc} 1030 -945 0 0 0.2 0.2 {}
T {self-heating off for the solver; dtemp holds each npn at its own dissipation, about 11 K/mW at one emitter} -700 -30 0 0 0.2 0.2 {}
T {the kit HBT model hits NaN in its self-heating limiter at the first iteration without a starting point} -700 0 0 0 0.2 0.2 {}
C {code_shown.sym} -700 30 0 0 {name=s1 only_toplevel=false value=".nodeset v(xn)=1.45 v(xp)=1.45 v(ta)=0.8 v(eb)=1.6 v(vcb)=2.3"}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} -620 -1260 0 0 0.2 0.2 {}
