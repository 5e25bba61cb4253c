v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {opin.sym} -400 -340 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
T {d0 flop, z0 = not d0 from the rising ck} 0 -120 0 0 0.3 0.3 {}
T {1.2 um pmos, 0.6 um nmos, 0.8 um in two-high nmos stacks} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPf01 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l7 lab=f0a}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=d0}
C {lab_pin.sym} 20 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPf02 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 2 0 {name=l11 lab=f0x}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=ck}
C {lab_pin.sym} 20 120 2 0 {name=l13 lab=f0a}
C {lab_pin.sym} 20 150 2 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNf01 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l15 lab=f0x}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=d0}
C {lab_pin.sym} 20 330 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MPf03 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 2 0 {name=l19 lab=f0y}
C {lab_pin.sym} 230 0 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 270 -30 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 270 0 2 0 {name=l22 lab=vdd}
T {0.8 um: f0y has the whole low phase to precharge, and a narrower device pushes it less below vss at the falling ck} 285 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 150 0 0 {name=MNf02 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 120 2 0 {name=l23 lab=f0y}
C {lab_pin.sym} 230 150 0 0 {name=l24 lab=f0x}
C {lab_pin.sym} 270 180 2 0 {name=l25 lab=f0b}
C {lab_pin.sym} 270 150 2 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MNf03 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 2 0 {name=l27 lab=f0b}
C {lab_pin.sym} 230 300 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 270 330 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 270 300 2 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPf04 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 2 0 {name=l31 lab=z0}
C {lab_pin.sym} 480 0 0 0 {name=l32 lab=f0y}
C {lab_pin.sym} 520 -30 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 520 0 2 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MNf04 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 2 0 {name=l35 lab=z0}
C {lab_pin.sym} 480 150 0 0 {name=l36 lab=ck}
C {lab_pin.sym} 520 180 2 0 {name=l37 lab=f0c}
C {lab_pin.sym} 520 150 2 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNf05 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 2 0 {name=l39 lab=f0c}
C {lab_pin.sym} 480 300 0 0 {name=l40 lab=f0y}
C {lab_pin.sym} 520 330 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 520 300 2 0 {name=l42 lab=vss}
T {d1 flop, z1 = not d1 from the rising ck} 0 480 0 0 0.3 0.3 {}
T {1.2 um pmos, 0.6 um nmos, 0.8 um in two-high nmos stacks} 0 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPf11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l43 lab=f1a}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=d1}
C {lab_pin.sym} 20 570 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 600 2 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPf12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 2 0 {name=l47 lab=f1x}
C {lab_pin.sym} -20 750 0 0 {name=l48 lab=ck}
C {lab_pin.sym} 20 720 2 0 {name=l49 lab=f1a}
C {lab_pin.sym} 20 750 2 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNf11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 2 0 {name=l51 lab=f1x}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=d1}
C {lab_pin.sym} 20 930 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 20 900 2 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MPf13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 630 2 0 {name=l55 lab=f1y}
C {lab_pin.sym} 230 600 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 270 570 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 270 600 2 0 {name=l58 lab=vdd}
T {0.8 um, as MPf03} 285 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 750 0 0 {name=MNf12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 720 2 0 {name=l59 lab=f1y}
C {lab_pin.sym} 230 750 0 0 {name=l60 lab=f1x}
C {lab_pin.sym} 270 780 2 0 {name=l61 lab=f1b}
C {lab_pin.sym} 270 750 2 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MNf13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 870 2 0 {name=l63 lab=f1b}
C {lab_pin.sym} 230 900 0 0 {name=l64 lab=ck}
C {lab_pin.sym} 270 930 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 270 900 2 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPf14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 2 0 {name=l67 lab=z1}
C {lab_pin.sym} 480 600 0 0 {name=l68 lab=f1y}
C {lab_pin.sym} 520 570 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 520 600 2 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MNf14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 720 2 0 {name=l71 lab=z1}
C {lab_pin.sym} 480 750 0 0 {name=l72 lab=ck}
C {lab_pin.sym} 520 780 2 0 {name=l73 lab=f1c}
C {lab_pin.sym} 520 750 2 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MNf15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 2 0 {name=l75 lab=f1c}
C {lab_pin.sym} 480 900 0 0 {name=l76 lab=f1y}
C {lab_pin.sym} 520 930 2 0 {name=l77 lab=vss}
C {lab_pin.sym} 520 900 2 0 {name=l78 lab=vss}
T {d1 latch, transparent while ck is low, holds z1 through the next high phase} 800 480 0 0 0.3 0.3 {}
T {two stage-1 cells of a flop in series} 800 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPl1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 2 0 {name=l79 lab=la}
C {lab_pin.sym} 780 600 0 0 {name=l80 lab=z1}
C {lab_pin.sym} 820 570 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 820 600 2 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MPl2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 780 2 0 {name=l83 lab=lu}
C {lab_pin.sym} 780 750 0 0 {name=l84 lab=ck}
C {lab_pin.sym} 820 720 2 0 {name=l85 lab=la}
C {lab_pin.sym} 820 750 2 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNl1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 2 0 {name=l87 lab=lu}
C {lab_pin.sym} 780 900 0 0 {name=l88 lab=z1}
C {lab_pin.sym} 820 930 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 820 900 2 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 600 0 0 {name=MPl3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 630 2 0 {name=l91 lab=lb}
C {lab_pin.sym} 1030 600 0 0 {name=l92 lab=lu}
C {lab_pin.sym} 1070 570 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1070 600 2 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 750 0 0 {name=MPl4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 780 2 0 {name=l95 lab=z1l}
C {lab_pin.sym} 1030 750 0 0 {name=l96 lab=ck}
C {lab_pin.sym} 1070 720 2 0 {name=l97 lab=lb}
C {lab_pin.sym} 1070 750 2 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 900 0 0 {name=MNl2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 870 2 0 {name=l99 lab=z1l}
C {lab_pin.sym} 1030 900 0 0 {name=l100 lab=lu}
C {lab_pin.sym} 1070 930 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 1070 900 2 0 {name=l102 lab=vss}
T {selector: d0 while ck is low, d1 while ck is high} 1300 -120 0 0 0.3 0.3 {}
T {clocked inverters, sized as the flop stages} 1300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPs0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 2 0 {name=l103 lab=sa}
C {lab_pin.sym} 1280 0 0 0 {name=l104 lab=z0}
C {lab_pin.sym} 1320 -30 2 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1320 0 2 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MPs1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 180 2 0 {name=l107 lab=m}
C {lab_pin.sym} 1280 150 0 0 {name=l108 lab=ck}
C {lab_pin.sym} 1320 120 2 0 {name=l109 lab=sa}
C {lab_pin.sym} 1320 150 2 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MNs1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 2 0 {name=l111 lab=m}
C {lab_pin.sym} 1280 300 0 0 {name=l112 lab=ckb}
C {lab_pin.sym} 1320 330 2 0 {name=l113 lab=sb}
C {lab_pin.sym} 1320 300 2 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=MNs0 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 420 2 0 {name=l115 lab=sb}
C {lab_pin.sym} 1280 450 0 0 {name=l116 lab=z0}
C {lab_pin.sym} 1320 480 2 0 {name=l117 lab=vss}
C {lab_pin.sym} 1320 450 2 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 0 0 0 {name=MPs2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 30 2 0 {name=l119 lab=sc}
C {lab_pin.sym} 1530 0 0 0 {name=l120 lab=z1l}
C {lab_pin.sym} 1570 -30 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1570 0 2 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 150 0 0 {name=MPs3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 180 2 0 {name=l123 lab=m}
C {lab_pin.sym} 1530 150 0 0 {name=l124 lab=ckb}
C {lab_pin.sym} 1570 120 2 0 {name=l125 lab=sc}
C {lab_pin.sym} 1570 150 2 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=MNs3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 270 2 0 {name=l127 lab=m}
C {lab_pin.sym} 1530 300 0 0 {name=l128 lab=ck}
C {lab_pin.sym} 1570 330 2 0 {name=l129 lab=sd}
C {lab_pin.sym} 1570 300 2 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 450 0 0 {name=MNs2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 420 2 0 {name=l131 lab=sd}
C {lab_pin.sym} 1530 450 0 0 {name=l132 lab=z1l}
C {lab_pin.sym} 1570 480 2 0 {name=l133 lab=vss}
C {lab_pin.sym} 1570 450 2 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPc l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 2 0 {name=l135 lab=ckb}
C {lab_pin.sym} 1780 0 0 0 {name=l136 lab=ck}
C {lab_pin.sym} 1820 -30 2 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l138 lab=vdd}
T {ckb must fall before z0 moves} 1835 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MNc l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 2 0 {name=l139 lab=ckb}
C {lab_pin.sym} 1780 150 0 0 {name=l140 lab=ck}
C {lab_pin.sym} 1820 180 2 0 {name=l141 lab=vss}
C {lab_pin.sym} 1820 150 2 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 0 0 0 {name=MPo1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 30 2 0 {name=l143 lab=mb}
C {lab_pin.sym} 2030 0 0 0 {name=l144 lab=m}
C {lab_pin.sym} 2070 -30 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2070 0 2 0 {name=l146 lab=vdd}
T {light load on m} 2085 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 150 0 0 {name=MNo1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 120 2 0 {name=l147 lab=mb}
C {lab_pin.sym} 2030 150 0 0 {name=l148 lab=m}
C {lab_pin.sym} 2070 180 2 0 {name=l149 lab=vss}
C {lab_pin.sym} 2070 150 2 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPo2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 2 0 {name=l151 lab=q}
C {lab_pin.sym} 2280 0 0 0 {name=l152 lab=mb}
C {lab_pin.sym} 2320 -30 2 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2320 0 2 0 {name=l154 lab=vdd}
T {drives a mux2_tspc or lvl_cmos2cml input and 50 um of wire} 2335 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MNo2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 2 0 {name=l155 lab=q}
C {lab_pin.sym} 2280 150 0 0 {name=l156 lab=mb}
C {lab_pin.sym} 2320 180 2 0 {name=l157 lab=vss}
C {lab_pin.sym} 2320 150 2 0 {name=l158 lab=vss}
C {capa.sym} 2550 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2550 -30 0 0 {name=l159 lab=q}
C {lab_pin.sym} 2550 30 0 0 {name=l160 lab=vss}
T {50 um of wire} 2585 -55 0 0 0.2 0.2 {}
T {feedthrough caps: each floating node is held within about 0.2 V of the rails against the clock and data edges, which pushed the worst of them 0.27 V past the rails at the fast corner} 0 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C1 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l161 lab=f0x}
C {lab_pin.sym} 0 1330 0 0 {name=l162 lab=vss}
T {2 fF: f0x floats low while ck is high, and the falling d0 and ck pushed it to -0.25 V} 20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=C2 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1270 0 0 {name=l163 lab=f1x}
C {lab_pin.sym} 400 1330 0 0 {name=l164 lab=vss}
T {2 fF: as f0x} 420 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=C3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l165 lab=f0a}
C {lab_pin.sym} 800 1330 0 0 {name=l166 lab=vss}
T {4 fF: f0a floats high while d0 is high, and a sharp rising d0 lifted it 0.27 V above vdd} 820 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=C4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l167 lab=f1a}
C {lab_pin.sym} 1200 1330 0 0 {name=l168 lab=vss}
T {4 fF: as f0a} 1220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1300 0 0 {name=C5 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l169 lab=f0b}
C {lab_pin.sym} 1600 1330 0 0 {name=l170 lab=vss}
T {2 fF: f0b floats while ck is low and f0x is low, pushed below vss by the falling ck} 1620 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1300 0 0 {name=C6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1270 0 0 {name=l171 lab=f1b}
C {lab_pin.sym} 2000 1330 0 0 {name=l172 lab=vss}
T {2 fF: as f0b} 2020 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1550 0 0 {name=C7 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1520 0 0 {name=l173 lab=la}
C {lab_pin.sym} 0 1580 0 0 {name=l174 lab=vss}
T {2 fF: la floats high while z1 is high, lifted by the z1 and ck edges} 20 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1550 0 0 {name=C8 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=l175 lab=sa}
C {lab_pin.sym} 400 1580 0 0 {name=l176 lab=vss}
T {2 fF: sa floats high while z0 is high, lifted 0.24 V above vdd by the rising z0 and ck} 420 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1550 0 0 {name=C9 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1520 0 0 {name=l177 lab=sb}
C {lab_pin.sym} 800 1580 0 0 {name=l178 lab=vss}
T {2 fF: sb floats low while z0 is low, pushed 0.26 V below vss by the falling z0 and ckb} 820 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1550 0 0 {name=C10 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1520 0 0 {name=l179 lab=sc}
C {lab_pin.sym} 1200 1580 0 0 {name=l180 lab=vss}
T {2 fF: as sa, for z1l and ckb} 1220 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1550 0 0 {name=C11 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1520 0 0 {name=l181 lab=sd}
C {lab_pin.sym} 1600 1580 0 0 {name=l182 lab=vss}
T {2 fF: as sb, for z1l and ck} 1620 1600 0 0 0.2 0.2 {}
