v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=nb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R1 w=2e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 2 0 {name=l8 lab=vcc}
C {lab_pin.sym} 0 -390 0 0 {name=l9 lab=cn}
T {150 ohm, 0.30 V swing} 30 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -420 0 0 {name=R2 w=2e-6 l=0.887e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -450 2 0 {name=l10 lab=vcc}
C {lab_pin.sym} 300 -390 0 0 {name=l11 lab=cp}
C {sg13g2_pr/npn13G2.sym} -20 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 0 -330 2 0 {name=l12 lab=cn}
C {lab_pin.sym} -40 -300 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 0 -270 2 0 {name=l14 lab=xn}
C {lab_pin.sym} 0 -300 2 0 {name=l15 lab=vss}
T {cascode, base on vcc, holds the pair near 0.9 V Vce} 10 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 300 -330 2 0 {name=l16 lab=cp}
C {lab_pin.sym} 260 -300 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 300 -270 2 0 {name=l18 lab=xp}
C {lab_pin.sym} 300 -300 2 0 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} 130 -220 0 0 {name=R3 w=0.5e-6 l=19.189e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 130 -250 2 0 {name=l20 lab=xn}
C {lab_pin.sym} 130 -190 0 0 {name=l21 lab=xp}
T {keeps the off cascode conducting a few uA} 160 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -20 -140 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 0 -170 2 0 {name=l22 lab=xn}
C {lab_pin.sym} -40 -140 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 0 -110 2 0 {name=l24 lab=tail}
C {lab_pin.sym} 0 -140 2 0 {name=l25 lab=vss}
T {2.0 mA switched} 10 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 280 -140 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 300 -170 2 0 {name=l26 lab=xp}
C {lab_pin.sym} 260 -140 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 300 -110 2 0 {name=l28 lab=tail}
C {lab_pin.sym} 300 -140 2 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -20 0 0 {name=M1 l=0.5u w=4u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -50 2 0 {name=l30 lab=tail}
C {lab_pin.sym} 100 -20 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 140 10 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 140 -20 2 0 {name=l33 lab=vss}
T {40 units, 2.0 mA} 150 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -420 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 -450 2 0 {name=l34 lab=vcc}
C {lab_pin.sym} 680 -420 0 0 {name=l35 lab=cp}
C {lab_pin.sym} 720 -390 2 0 {name=l36 lab=outp}
C {lab_pin.sym} 720 -420 2 0 {name=l37 lab=vss}
T {follower, 4 emitters for the 250 fF load} 730 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -420 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1120 -450 2 0 {name=l38 lab=vcc}
C {lab_pin.sym} 1080 -420 0 0 {name=l39 lab=cn}
C {lab_pin.sym} 1120 -390 2 0 {name=l40 lab=outn}
C {lab_pin.sym} 1120 -420 2 0 {name=l41 lab=vss}
C {sg13g2_pr/rppd.sym} 720 -300 0 0 {name=R4 w=1e-6 l=2.941e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -330 2 0 {name=l42 lab=outp}
C {lab_pin.sym} 720 -270 0 0 {name=l43 lab=sp}
T {takes about 0.5 V off the sink} 750 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=R5 w=1e-6 l=2.941e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -330 2 0 {name=l44 lab=outn}
C {lab_pin.sym} 1120 -270 0 0 {name=l45 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M2 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 2 0 {name=l46 lab=sp}
C {lab_pin.sym} 680 -200 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 720 -170 2 0 {name=l48 lab=vss}
C {lab_pin.sym} 720 -200 2 0 {name=l49 lab=vss}
T {12 units, static sink} 730 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M3 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 2 0 {name=l50 lab=sn}
C {lab_pin.sym} 1080 -200 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 1120 -170 2 0 {name=l52 lab=vss}
C {lab_pin.sym} 1120 -200 2 0 {name=l53 lab=vss}
T {pull-down: the rising opposite output charges C1 or C2 through Q7 or Q8,} 1500 -560 0 0 0.25 0.25 {}
T {which takes several mA out of the falling output for the length of its edge} 1500 -530 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1600 -420 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -450 2 0 {name=l54 lab=outp}
C {lab_pin.sym} 1580 -420 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 1620 -390 2 0 {name=l56 lab=ep}
C {lab_pin.sym} 1620 -420 2 0 {name=l57 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 -420 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2020 -450 2 0 {name=l58 lab=outn}
C {lab_pin.sym} 1980 -420 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 2020 -390 2 0 {name=l60 lab=en}
C {lab_pin.sym} 2020 -420 2 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 -300 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -330 2 0 {name=l62 lab=ep}
C {lab_pin.sym} 1740 -270 0 0 {name=l63 lab=vss}
T {about 150 fF} 1770 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2140 -300 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 -330 2 0 {name=l64 lab=en}
C {lab_pin.sym} 2140 -270 0 0 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=M4 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 2 0 {name=l66 lab=ep}
C {lab_pin.sym} 1580 -200 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 1620 -170 2 0 {name=l68 lab=vss}
C {lab_pin.sym} 1620 -200 2 0 {name=l69 lab=vss}
T {12 units, recharge C1 within the half period} 1630 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M5 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 2 0 {name=l70 lab=en}
C {lab_pin.sym} 1980 -200 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 2020 -170 2 0 {name=l72 lab=vss}
C {lab_pin.sym} 2020 -200 2 0 {name=l73 lab=vss}
C {capa.sym} 500 -560 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 500 -590 2 0 {name=l74 lab=cp}
C {lab_pin.sym} 500 -530 0 0 {name=l75 lab=vss}
T {30 um} 530 -605 0 0 0.2 0.2 {}
C {capa.sym} 560 -560 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 560 -590 2 0 {name=l76 lab=cn}
C {lab_pin.sym} 560 -530 0 0 {name=l77 lab=vss}
C {capa.sym} 2600 -420 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 2600 -450 2 0 {name=l78 lab=outp}
C {lab_pin.sym} 2600 -390 0 0 {name=l79 lab=vss}
T {20 um to the cell edge} 2630 -465 0 0 0.2 0.2 {}
C {capa.sym} 2660 -420 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 2660 -450 2 0 {name=l80 lab=outn}
C {lab_pin.sym} 2660 -390 0 0 {name=l81 lab=vss}
T {the kit HBT model hits NaN in its self-heating limiter at the first iteration without a starting point} -400 120 0 0 0.2 0.2 {}
C {code_shown.sym} -400 150 0 0 {name=s1 only_toplevel=false value=".nodeset v(cn)=2.5 v(cp)=2.2 v(xn)=1.75 v(xp)=1.62 v(tail)=0.78 v(outp)=1.35 v(outn)=1.65 v(sp)=0.85 v(sn)=1.15 v(ep)=0.8 v(en)=0.5"}
