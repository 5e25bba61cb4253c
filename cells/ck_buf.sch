v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -1000 -980 0 0 {name=p2 lab=inn}
C {opin.sym} -1000 -960 0 0 {name=p3 lab=outp}
C {opin.sym} -1000 -940 0 0 {name=p4 lab=outn}
C {ipin.sym} -1000 -920 0 0 {name=p5 lab=nb}
C {iopin.sym} -1000 -900 0 0 {name=p6 lab=vcc}
C {iopin.sym} -1000 -880 0 0 {name=p7 lab=vss}
T {pair with cascodes, resistive loads and emitter followers, for 5 GHz} -300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R1 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 2 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -530 0 0 {name=l2 lab=cn}
T {230 ohm, 0.30 V swing at 1.3 mA} 30 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -560 0 0 {name=R2 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -590 2 0 {name=l3 lab=vcc}
C {lab_pin.sym} 300 -530 0 0 {name=l4 lab=cp}
C {sg13g2_pr/npn13G2.sym} -20 -440 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=6"}
C {lab_pin.sym} 0 -470 2 0 {name=l5 lab=cn}
C {lab_pin.sym} -40 -440 0 0 {name=l6 lab=vcb}
C {lab_pin.sym} 0 -410 2 0 {name=l7 lab=xn}
C {lab_pin.sym} 0 -440 2 0 {name=l8 lab=vss}
T {cascode, base on vcb} 10 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -440 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=6"}
C {lab_pin.sym} 300 -470 2 0 {name=l9 lab=cp}
C {lab_pin.sym} 260 -440 0 0 {name=l10 lab=vcb}
C {lab_pin.sym} 300 -410 2 0 {name=l11 lab=xp}
C {lab_pin.sym} 300 -440 2 0 {name=l12 lab=vss}
T {0.2 V below vcc: the pair keeps 0.5 V Vce at the slow corner and the cascode's base-collector stays within 0.1 V of zero bias} -20 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 -340 0 0 {name=R3 w=0.5e-6 l=19.189e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 -370 2 0 {name=l13 lab=xn}
C {lab_pin.sym} 130 -310 0 0 {name=l14 lab=xp}
T {10 kohm, keeps the off cascode conducting a few uA} 160 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 -260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=5"}
C {lab_pin.sym} 0 -290 2 0 {name=l15 lab=xn}
C {lab_pin.sym} -40 -260 0 0 {name=l16 lab=inp}
C {lab_pin.sym} 0 -230 2 0 {name=l17 lab=tail}
C {lab_pin.sym} 0 -260 2 0 {name=l18 lab=vss}
T {1.3 mA switched, one emitter} 10 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=5"}
C {lab_pin.sym} 300 -290 2 0 {name=l19 lab=xp}
C {lab_pin.sym} 260 -260 0 0 {name=l20 lab=inn}
C {lab_pin.sym} 300 -230 2 0 {name=l21 lab=tail}
C {lab_pin.sym} 300 -260 2 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -140 0 0 {name=M1 l=0.5u w=4u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -170 2 0 {name=l23 lab=tail}
C {lab_pin.sym} 100 -140 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 140 -110 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 140 -140 2 0 {name=l26 lab=vss}
T {26 units, 1.30 mA} 150 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -560 0 0 {name=R6 w=0.5e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -590 2 0 {name=l27 lab=vcc}
C {lab_pin.sym} 700 -530 0 0 {name=l28 lab=vcb}
T {4 kohm, 0.2 V at 50 uA} 730 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -440 0 0 {name=R7 w=0.5e-6 l=88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -470 2 0 {name=l29 lab=vcb}
C {lab_pin.sym} 700 -410 0 0 {name=l30 lab=vss}
T {46 kohm sets the 50 uA} 730 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 2 0 {name=l31 lab=vcc}
C {lab_pin.sym} 900 -470 0 0 {name=l32 lab=vcb}
T {150 fF holds vcb to vcc at the cascodes' base current steps} 930 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -560 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=8.5"}
C {lab_pin.sym} 1120 -590 2 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1080 -560 0 0 {name=l34 lab=cp}
C {lab_pin.sym} 1120 -530 2 0 {name=l35 lab=outp}
C {lab_pin.sym} 1120 -560 2 0 {name=l36 lab=vss}
T {follower, 0.70 mA, one emitter} 1130 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -560 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=8.5"}
C {lab_pin.sym} 1520 -590 2 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1480 -560 0 0 {name=l38 lab=cn}
C {lab_pin.sym} 1520 -530 2 0 {name=l39 lab=outn}
C {lab_pin.sym} 1520 -560 2 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1120 -440 0 0 {name=R4 w=1e-6 l=2.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -470 2 0 {name=l41 lab=outp}
C {lab_pin.sym} 1120 -410 0 0 {name=l42 lab=sp}
T {takes 0.5 V off the sink} 1150 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1520 -440 0 0 {name=R5 w=1e-6 l=2.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -470 2 0 {name=l43 lab=outn}
C {lab_pin.sym} 1520 -410 0 0 {name=l44 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -320 0 0 {name=M2 l=0.5u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -350 2 0 {name=l45 lab=sp}
C {lab_pin.sym} 1080 -320 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1120 -290 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1120 -320 2 0 {name=l48 lab=vss}
T {14 units} 1130 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -320 0 0 {name=M3 l=0.5u w=4u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -350 2 0 {name=l49 lab=sn}
C {lab_pin.sym} 1480 -320 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1520 -290 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 -320 2 0 {name=l52 lab=vss}
C {capa.sym} 1900 -560 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1900 -590 2 0 {name=l53 lab=cp}
C {lab_pin.sym} 1900 -530 0 0 {name=l54 lab=vss}
T {30 um} 1930 -605 0 0 0.2 0.2 {}
C {capa.sym} 1960 -560 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 1960 -590 2 0 {name=l55 lab=cn}
C {lab_pin.sym} 1960 -530 0 0 {name=l56 lab=vss}
C {capa.sym} 1900 -400 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1900 -430 2 0 {name=l57 lab=outp}
C {lab_pin.sym} 1900 -370 0 0 {name=l58 lab=vss}
T {20 um to the cell edge} 1930 -445 0 0 0.2 0.2 {}
C {capa.sym} 1960 -400 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1960 -430 2 0 {name=l59 lab=outn}
C {lab_pin.sym} 1960 -370 0 0 {name=l60 lab=vss}
T {self-heating off for the solver; dtemp holds each device at its own dissipation, about 11 K/mW at one emitter} -300 0 0 0 0.2 0.2 {}
T {the kit HBT model hits NaN in its self-heating limiter at the first iteration without a starting point} -300 30 0 0 0.2 0.2 {}
C {code_shown.sym} -300 60 0 0 {name=s1 only_toplevel=false value=".nodeset v(xn)=1.45 v(xp)=1.45 v(tail)=0.78 v(vcb)=2.3 v(outp)=1.45 v(outn)=1.45"}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} -20 -700 0 0 0.2 0.2 {}
