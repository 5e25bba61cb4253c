v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -380 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -360 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=nb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l9 lab=outn}
T {1 kohm, 0.33 V at 0.33 mA} 35 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 250 30 0 0 {name=l11 lab=outp}
T {as R1} 285 -55 0 0 0.2 0.2 {}
C {capa.sym} 500 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 500 -30 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 500 30 0 0 {name=l13 lab=vss}
T {50 um of wire} 535 -55 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 -30 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 700 30 0 0 {name=l15 lab=vss}
T {50 um of wire} 735 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 20 170 2 0 {name=l16 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=ncas}
C {lab_pin.sym} 20 230 2 0 {name=l18 lab=e1}
C {lab_pin.sym} 20 200 2 0 {name=l19 lab=vss}
T {Nx=1, 0.33 mA} 35 145 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 270 170 2 0 {name=l20 lab=outp}
C {lab_pin.sym} 230 200 0 0 {name=l21 lab=ncas}
C {lab_pin.sym} 270 230 2 0 {name=l22 lab=e2}
C {lab_pin.sym} 270 200 2 0 {name=l23 lab=vss}
T {as Q1} 285 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l24 lab=e1}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=in}
C {lab_pin.sym} 20 430 2 0 {name=l26 lab=tail}
C {lab_pin.sym} 20 400 2 0 {name=l27 lab=vss}
T {10 um, leaves the tail at 0.41 V at slow_cold with either gate at VDD} 35 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 2 0 {name=l28 lab=e2}
C {lab_pin.sym} 230 400 0 0 {name=l29 lab=inb}
C {lab_pin.sym} 270 430 2 0 {name=l30 lab=tail}
C {lab_pin.sym} 270 400 2 0 {name=l31 lab=vss}
T {as M1, gate on inb} 285 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 125 600 0 0 {name=M3 l=0.5u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 145 570 2 0 {name=l32 lab=tail}
C {lab_pin.sym} 105 600 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 145 630 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 145 600 2 0 {name=l35 lab=vss}
T {7 units, 0.35 mA, about 0.33 mA with the tail at 0.5 V} 160 545 0 0 0.2 0.2 {}
T {bleeds hold an idle emitter at nx} 500 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R5 w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l36 lab=e1}
C {lab_pin.sym} 500 430 0 0 {name=l37 lab=vss}
T {71 kohm, 18 uA} 535 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=R6 w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l38 lab=e2}
C {lab_pin.sym} 700 430 0 0 {name=l39 lab=vss}
T {as R5} 735 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 650 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 620 0 0 {name=l40 lab=e1}
C {lab_pin.sym} 500 680 0 0 {name=l41 lab=vss}
T {absorbs the gate-drain kick while Q1 is off} 535 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 650 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 620 0 0 {name=l42 lab=e2}
C {lab_pin.sym} 700 680 0 0 {name=l43 lab=vss}
T {as C3} 735 595 0 0 0.2 0.2 {}
T {cascode bias: the emitters sit at nx, 1.25 V at 2.5 V} 950 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 950 0 0 0 {name=R7 w=0.5e-6 l=9.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -30 0 0 {name=l44 lab=vcc}
C {lab_pin.sym} 950 30 0 0 {name=l45 lab=ncas}
T {28 kohm} 985 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 950 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 970 170 2 0 {name=l46 lab=ncas}
C {lab_pin.sym} 930 200 0 0 {name=l47 lab=ncas}
C {lab_pin.sym} 970 230 2 0 {name=l48 lab=nx}
C {lab_pin.sym} 970 200 2 0 {name=l49 lab=vss}
C {sg13g2_pr/rhigh.sym} 950 400 0 0 {name=R8 w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 370 0 0 {name=l50 lab=nx}
C {lab_pin.sym} 950 430 0 0 {name=l51 lab=vss}
T {71 kohm, as the bleeds} 985 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 200 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 170 0 0 {name=l52 lab=vcc}
C {lab_pin.sym} 1150 230 0 0 {name=l53 lab=ncas}
T {to vcc, so that ncas comes up with the supply} 1185 145 0 0 0.2 0.2 {}
T {inverted copy of in for M2, on vdd} 1350 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 2 0 {name=l54 lab=inb}
C {lab_pin.sym} 1330 0 0 0 {name=l55 lab=in}
C {lab_pin.sym} 1370 -30 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1370 0 2 0 {name=l57 lab=vdd}
T {3 um, twice M5 for a threshold near VDD/2} 1385 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 200 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 170 2 0 {name=l58 lab=inb}
C {lab_pin.sym} 1330 200 0 0 {name=l59 lab=in}
C {lab_pin.sym} 1370 230 2 0 {name=l60 lab=vss}
C {lab_pin.sym} 1370 200 2 0 {name=l61 lab=vss}
T {1.5 um, inb lags in by 30 to 70 ps, set by the edge of in and not by this size} 1385 145 0 0 0.2 0.2 {}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} 0 60 0 0 0.2 0.2 {}
