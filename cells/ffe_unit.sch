v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=code}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=main}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=tap}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=nb}
C {ipin.sym} -300 -330 0 0 {name=p7 lab=nb_swing0}
C {ipin.sym} -300 -325 0 0 {name=p8 lab=nb_swing1}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=vg}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l1 lab=vg}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=code}
C {lab_pin.sym} 20 -270 2 0 {name=l3 lab=gm}
C {lab_pin.sym} 20 -300 2 0 {name=l4 lab=vg}
T {hv on the vg rail, which shifts the 1.2 V code; 1 um drives one switch gate} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l5 lab=gm}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=code}
C {lab_pin.sym} 20 -170 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l8 lab=vss}
T {as small as MP1, for one switch gate} 120 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 2 0 {name=l9 lab=vg}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=gm}
C {lab_pin.sym} 20 -20 2 0 {name=l11 lab=gt}
C {lab_pin.sym} 20 -50 2 0 {name=l12 lab=vg}
T {second inverter as the first, for the complementary tap gate} 120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 2 0 {name=l13 lab=gt}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=gm}
C {lab_pin.sym} 20 80 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 50 2 0 {name=l16 lab=vss}
T {as MN1} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MS1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l17 lab=main}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=gm}
C {lab_pin.sym} 20 230 2 0 {name=l19 lab=u}
C {lab_pin.sym} 20 200 2 0 {name=l20 lab=vss}
T {20 um keeps the unit above 0.36 V at the slow corner with little drain on the emitter node; hv for the 2 V emitters in idle} 120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l21 lab=tap}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=gt}
C {lab_pin.sym} 20 330 2 0 {name=l23 lab=u}
C {lab_pin.sym} 20 300 2 0 {name=l24 lab=vss}
T {as MS1, on the tap's emitter node} 120 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MU l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 2 0 {name=l25 lab=u}
C {lab_pin.sym} -20 450 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 480 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 450 2 0 {name=l28 lab=vss}
T {8 bias units of 50 uA, 0.4 mA at swing code 0} 120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MUS0 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 2 0 {name=l29 lab=u}
C {lab_pin.sym} -20 550 0 0 {name=l30 lab=nb_swing0}
C {lab_pin.sym} 20 580 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 550 2 0 {name=l32 lab=vss}
T {2 units on swing bit 0: one code step is a fifth of the 0.5 mA at code 1} 120 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MUS1 l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 2 0 {name=l33 lab=u}
C {lab_pin.sym} -20 650 0 0 {name=l34 lab=nb_swing1}
C {lab_pin.sym} 20 680 2 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 650 2 0 {name=l36 lab=vss}
T {4 units on swing bit 1, two steps} 120 640 0 0 0.2 0.2 {}
T {no wire loads here: the tail wires come with the drawn ffe_drv's extraction} -300 760 0 0 0.2 0.2 {}
