v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=strobe}
C {opin.sym} -400 -340 0 0 {name=p4 lab=dec}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {evaluate while strobe is high} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20 630 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l4 lab=vss}
T {small, so the pair stays saturated while dp and dn fall and its gain hides the latch offset} 35 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 2 0 {name=l5 lab=dp}
C {lab_pin.sym} -20 450 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 480 2 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 450 2 0 {name=l8 lab=vss}
T {20 um2 a side for offset, twice the floor because the latch adds its own, and 0.5u keeps the 2 nm length spread small} 35 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 450 0 0 {name=MN2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 420 2 0 {name=l9 lab=dn}
C {lab_pin.sym} 230 450 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 270 480 2 0 {name=l11 lab=tail}
C {lab_pin.sym} 270 450 2 0 {name=l12 lab=vss}
T {as MN1} 285 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l13 lab=xp}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=xn}
C {lab_pin.sym} 20 330 2 0 {name=l15 lab=dp}
C {lab_pin.sym} 20 300 2 0 {name=l16 lab=vss}
T {4 um2, the largest offset term after the pair} 35 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MN4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 2 0 {name=l17 lab=xn}
C {lab_pin.sym} 230 300 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 270 330 2 0 {name=l19 lab=dn}
C {lab_pin.sym} 270 300 2 0 {name=l20 lab=vss}
T {as MN3} 285 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MP1 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 20 180 2 0 {name=l23 lab=xp}
C {lab_pin.sym} 20 150 2 0 {name=l24 lab=vdd}
T {short for regeneration speed, and it acts last, so its offset sees the most gain} 35 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=MP2 l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 120 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 230 150 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 270 180 2 0 {name=l27 lab=xn}
C {lab_pin.sym} 270 150 2 0 {name=l28 lab=vdd}
T {as MP1} 285 95 0 0 0.2 0.2 {}
T {precharge while strobe is low} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 620 30 2 0 {name=l31 lab=xp}
C {lab_pin.sym} 620 0 2 0 {name=l32 lab=vdd}
T {2u holds xn within 0.17 V of vdd at the fast corner while xp is pulled up} 635 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -30 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 830 0 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 870 30 2 0 {name=l35 lab=xn}
C {lab_pin.sym} 870 0 2 0 {name=l36 lab=vdd}
T {as MP3} 885 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 150 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 620 180 2 0 {name=l39 lab=dp}
C {lab_pin.sym} 620 150 2 0 {name=l40 lab=vdd}
T {resets dp and dn, so no decision carries over} 635 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 150 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 120 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 830 150 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 870 180 2 0 {name=l43 lab=dn}
C {lab_pin.sym} 870 150 2 0 {name=l44 lab=vdd}
T {as MP5} 885 95 0 0 0.2 0.2 {}
T {output inverters} 1200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l46 lab=xp}
C {lab_pin.sym} 1220 30 2 0 {name=l47 lab=sp}
C {lab_pin.sym} 1220 0 2 0 {name=l48 lab=vdd}
T {0.5u over 1u puts the threshold low, so the common-mode dip of xp and xn sets nothing} 1235 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 2 0 {name=l49 lab=sp}
C {lab_pin.sym} 1180 150 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 1220 180 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 150 2 0 {name=l52 lab=vss}
T {with MP7} 1235 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 1520 30 2 0 {name=l55 lab=sn}
C {lab_pin.sym} 1520 0 2 0 {name=l56 lab=vdd}
T {as MP7} 1535 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 2 0 {name=l57 lab=sn}
C {lab_pin.sym} 1480 150 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 1520 180 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 1520 150 2 0 {name=l60 lab=vss}
T {with MP8} 1535 95 0 0 0.2 0.2 {}
T {nor latch, set by sp, reset by sn} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l62 lab=sn}
C {lab_pin.sym} 1820 30 2 0 {name=l63 lab=h1}
C {lab_pin.sym} 1820 0 2 0 {name=l64 lab=vdd}
T {1u stacks and 0.5u pull-downs drive dec and 5 fF of logic input} 1835 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 150 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 120 2 0 {name=l65 lab=h1}
C {lab_pin.sym} 1780 150 0 0 {name=l66 lab=decb}
C {lab_pin.sym} 1820 180 2 0 {name=l67 lab=dec}
C {lab_pin.sym} 1820 150 2 0 {name=l68 lab=vdd}
T {as MP9} 1835 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l69 lab=dec}
C {lab_pin.sym} 1780 300 0 0 {name=l70 lab=sn}
C {lab_pin.sym} 1820 330 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 1820 300 2 0 {name=l72 lab=vss}
T {as MP9} 1835 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 300 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 270 2 0 {name=l73 lab=dec}
C {lab_pin.sym} 2030 300 0 0 {name=l74 lab=decb}
C {lab_pin.sym} 2070 330 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 2070 300 2 0 {name=l76 lab=vss}
T {as MP9} 2085 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l78 lab=sp}
C {lab_pin.sym} 2320 30 2 0 {name=l79 lab=h2}
C {lab_pin.sym} 2320 0 2 0 {name=l80 lab=vdd}
T {as MP9} 2335 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 150 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 120 2 0 {name=l81 lab=h2}
C {lab_pin.sym} 2280 150 0 0 {name=l82 lab=dec}
C {lab_pin.sym} 2320 180 2 0 {name=l83 lab=decb}
C {lab_pin.sym} 2320 150 2 0 {name=l84 lab=vdd}
T {as MP9} 2335 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 2 0 {name=l85 lab=decb}
C {lab_pin.sym} 2280 300 0 0 {name=l86 lab=sp}
C {lab_pin.sym} 2320 330 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 2320 300 2 0 {name=l88 lab=vss}
T {as MP9} 2335 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 300 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 270 2 0 {name=l89 lab=decb}
C {lab_pin.sym} 2530 300 0 0 {name=l90 lab=dec}
C {lab_pin.sym} 2570 330 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 2570 300 2 0 {name=l92 lab=vss}
T {as MP9} 2585 245 0 0 0.2 0.2 {}
T {h1 and h2 float while sn or sp is high. Without these caps the latch's own edge lifted h2 to 1.44 V at the fast corner} 1800 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l93 lab=h1}
C {lab_pin.sym} 1800 630 0 0 {name=l94 lab=vss}
T {2 fF} 1820 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 600 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l95 lab=h2}
C {lab_pin.sym} 2300 630 0 0 {name=l96 lab=vss}
T {2 fF} 2320 650 0 0 0.2 0.2 {}
T {each input is coupled to the opposite drain as much as to its own, so the unequal drain swings of a decision put no differential charge back on the averager} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 0 930 0 0 {name=l98 lab=dn}
T {27 fF, inp to dn, cut the residual at the next strobe from -0.62 to under 0.1 mV at the slow corner} 20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C4 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l99 lab=inn}
C {lab_pin.sym} 300 930 0 0 {name=l100 lab=dp}
T {as C3, inn to dp} 320 950 0 0 0.2 0.2 {}
