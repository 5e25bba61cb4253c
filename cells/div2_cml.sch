v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=ckp}
C {ipin.sym} -600 -480 0 0 {name=p2 lab=ckn}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=rstp}
C {ipin.sym} -600 -440 0 0 {name=p4 lab=rstn}
C {opin.sym} -600 -420 0 0 {name=p5 lab=qp}
C {opin.sym} -600 -400 0 0 {name=p6 lab=qn}
C {ipin.sym} -600 -380 0 0 {name=p7 lab=nb}
C {iopin.sym} -600 -360 0 0 {name=p8 lab=vcc}
C {iopin.sym} -600 -340 0 0 {name=p9 lab=vss}
T {master, transparent while ckn > ckp, forced to m low while rstp is high} -300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -560 0 0 {name=R1 w=0.5e-6 l=1.187e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -590 2 0 {name=l10 lab=vcc}
C {lab_pin.sym} -200 -530 0 0 {name=l11 lab=mp}
T {750 ohm, 0.30 V swing} -170 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -560 0 0 {name=R2 w=0.5e-6 l=1.187e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -590 2 0 {name=l12 lab=vcc}
C {lab_pin.sym} 200 -530 0 0 {name=l13 lab=mn}
C {sg13g2_pr/npn13G2.sym} -220 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} -200 -430 2 0 {name=l14 lab=mn}
C {lab_pin.sym} -240 -400 0 0 {name=l15 lab=yn}
C {lab_pin.sym} -200 -370 2 0 {name=l16 lab=d1}
C {lab_pin.sym} -200 -400 2 0 {name=l17 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 20 -430 2 0 {name=l18 lab=mp}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=yp}
C {lab_pin.sym} 20 -370 2 0 {name=l20 lab=d1}
C {lab_pin.sym} 20 -400 2 0 {name=l21 lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 -400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 240 -430 2 0 {name=l22 lab=mp}
C {lab_pin.sym} 200 -400 0 0 {name=l23 lab=rstp}
C {lab_pin.sym} 240 -370 2 0 {name=l24 lab=d1}
C {lab_pin.sym} 240 -400 2 0 {name=l25 lab=vss}
T {reset, beats yp and yn by 0.08 V} 250 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 -400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 460 -430 2 0 {name=l26 lab=mn}
C {lab_pin.sym} 420 -400 0 0 {name=l27 lab=mp}
C {lab_pin.sym} 460 -370 2 0 {name=l28 lab=h1}
C {lab_pin.sym} 460 -400 2 0 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 660 -400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 680 -430 2 0 {name=l30 lab=mp}
C {lab_pin.sym} 640 -400 0 0 {name=l31 lab=mn}
C {lab_pin.sym} 680 -370 2 0 {name=l32 lab=h1}
C {lab_pin.sym} 680 -400 2 0 {name=l33 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 20 -290 2 0 {name=l34 lab=d1}
C {lab_pin.sym} -20 -260 0 0 {name=l35 lab=ckn}
C {lab_pin.sym} 20 -230 2 0 {name=l36 lab=t1}
C {lab_pin.sym} 20 -260 2 0 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 -260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 460 -290 2 0 {name=l38 lab=h1}
C {lab_pin.sym} 420 -260 0 0 {name=l39 lab=ckp}
C {lab_pin.sym} 460 -230 2 0 {name=l40 lab=t1}
C {lab_pin.sym} 460 -260 2 0 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=M1 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -170 2 0 {name=l42 lab=t1}
C {lab_pin.sym} 180 -140 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 220 -110 2 0 {name=l44 lab=vss}
C {lab_pin.sym} 220 -140 2 0 {name=l45 lab=vss}
T {8 units, 0.4 mA} 230 -185 0 0 0.2 0.2 {}
T {slave, transparent while ckp > ckn, loads 0.08 V below vcc} 900 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -660 0 0 {name=R3 w=1e-6 l=0.503e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -690 2 0 {name=l46 lab=vcc}
C {lab_pin.sym} 1200 -630 0 0 {name=l47 lab=x2}
T {200 ohm, drops yp and yn below a high rstp} 1230 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -560 0 0 {name=R4 w=0.5e-6 l=1.187e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -590 2 0 {name=l48 lab=x2}
C {lab_pin.sym} 1000 -530 0 0 {name=l49 lab=yp}
C {sg13g2_pr/rppd.sym} 1400 -560 0 0 {name=R5 w=0.5e-6 l=1.187e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -590 2 0 {name=l50 lab=x2}
C {lab_pin.sym} 1400 -530 0 0 {name=l51 lab=yn}
C {sg13g2_pr/npn13G2.sym} 980 -400 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 1000 -430 2 0 {name=l52 lab=yn}
C {lab_pin.sym} 960 -400 0 0 {name=l53 lab=mp}
C {lab_pin.sym} 1000 -370 2 0 {name=l54 lab=d2}
C {lab_pin.sym} 1000 -400 2 0 {name=l55 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 1220 -430 2 0 {name=l56 lab=yp}
C {lab_pin.sym} 1180 -400 0 0 {name=l57 lab=mn}
C {lab_pin.sym} 1220 -370 2 0 {name=l58 lab=d2}
C {lab_pin.sym} 1220 -400 2 0 {name=l59 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1640 -400 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 1660 -430 2 0 {name=l60 lab=yn}
C {lab_pin.sym} 1620 -400 0 0 {name=l61 lab=yp}
C {lab_pin.sym} 1660 -370 2 0 {name=l62 lab=h2}
C {lab_pin.sym} 1660 -400 2 0 {name=l63 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1860 -400 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 1880 -430 2 0 {name=l64 lab=yp}
C {lab_pin.sym} 1840 -400 0 0 {name=l65 lab=yn}
C {lab_pin.sym} 1880 -370 2 0 {name=l66 lab=h2}
C {lab_pin.sym} 1880 -400 2 0 {name=l67 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -260 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 1220 -290 2 0 {name=l68 lab=d2}
C {lab_pin.sym} 1180 -260 0 0 {name=l69 lab=ckp}
C {lab_pin.sym} 1220 -230 2 0 {name=l70 lab=t2}
C {lab_pin.sym} 1220 -260 2 0 {name=l71 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1640 -260 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 1660 -290 2 0 {name=l72 lab=h2}
C {lab_pin.sym} 1620 -260 0 0 {name=l73 lab=ckn}
C {lab_pin.sym} 1660 -230 2 0 {name=l74 lab=t2}
C {lab_pin.sym} 1660 -260 2 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=M2 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 2 0 {name=l76 lab=t2}
C {lab_pin.sym} 1380 -140 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 1420 -110 2 0 {name=l78 lab=vss}
C {lab_pin.sym} 1420 -140 2 0 {name=l79 lab=vss}
C {sg13g2_pr/rppd.sym} 2320 -620 0 0 {name=R8 w=0.5e-6 l=1.187e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -650 2 0 {name=l80 lab=vcc}
C {lab_pin.sym} 2320 -590 0 0 {name=l81 lab=fp}
T {0.3 V off the follower, whose Vce reaches 1.4 V in the clock glitches} 2350 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 -620 0 0 {name=R9 w=0.5e-6 l=1.187e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -650 2 0 {name=l82 lab=vcc}
C {lab_pin.sym} 2620 -590 0 0 {name=l83 lab=fn}
C {sg13g2_pr/npn13G2.sym} 2300 -500 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=3.5"}
C {lab_pin.sym} 2320 -530 2 0 {name=l84 lab=fp}
C {lab_pin.sym} 2280 -500 0 0 {name=l85 lab=yp}
C {lab_pin.sym} 2320 -470 2 0 {name=l86 lab=qp}
C {lab_pin.sym} 2320 -500 2 0 {name=l87 lab=vss}
T {follower, 0.4 mA} 2330 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -500 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=3.5"}
C {lab_pin.sym} 2620 -530 2 0 {name=l88 lab=fn}
C {lab_pin.sym} 2580 -500 0 0 {name=l89 lab=yn}
C {lab_pin.sym} 2620 -470 2 0 {name=l90 lab=qn}
C {lab_pin.sym} 2620 -500 2 0 {name=l91 lab=vss}
C {sg13g2_pr/rppd.sym} 2320 -400 0 0 {name=R6 w=0.5e-6 l=2.160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -430 2 0 {name=l92 lab=qp}
C {lab_pin.sym} 2320 -370 0 0 {name=l93 lab=sp}
T {takes about 0.5 V off the sink} 2350 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 -400 0 0 {name=R7 w=0.5e-6 l=2.160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 -430 2 0 {name=l94 lab=qn}
C {lab_pin.sym} 2620 -370 0 0 {name=l95 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=M3 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 2 0 {name=l96 lab=sp}
C {lab_pin.sym} 2280 -300 0 0 {name=l97 lab=nb}
C {lab_pin.sym} 2320 -270 2 0 {name=l98 lab=vss}
C {lab_pin.sym} 2320 -300 2 0 {name=l99 lab=vss}
T {8 units} 2330 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=M4 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 2 0 {name=l100 lab=sn}
C {lab_pin.sym} 2580 -300 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 2620 -270 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 2620 -300 2 0 {name=l103 lab=vss}
C {capa.sym} 800 -640 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 800 -670 2 0 {name=l104 lab=mp}
C {lab_pin.sym} 800 -610 0 0 {name=l105 lab=vss}
T {20 um, master to slave} 830 -685 0 0 0.2 0.2 {}
C {capa.sym} 860 -640 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 860 -670 2 0 {name=l106 lab=mn}
C {lab_pin.sym} 860 -610 0 0 {name=l107 lab=vss}
C {capa.sym} 2000 -640 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 2000 -670 2 0 {name=l108 lab=yp}
C {lab_pin.sym} 2000 -610 0 0 {name=l109 lab=vss}
T {30 um, slave to master and followers} 2030 -685 0 0 0.2 0.2 {}
C {capa.sym} 2060 -640 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 2060 -670 2 0 {name=l110 lab=yn}
C {lab_pin.sym} 2060 -610 0 0 {name=l111 lab=vss}
T {self-heating off for the solver; dtemp holds each npn at its own dissipation, about 11 K/mW at one emitter} -600 -30 0 0 0.2 0.2 {}
T {starting point in the reset state; without it the kit HBT model hits NaN in its self-heating limiter} -600 0 0 0 0.2 0.2 {}
C {code_shown.sym} -600 30 0 0 {name=s1 only_toplevel=false value=".nodeset v(d1)=1.6 v(h1)=1.6 v(d2)=1.6 v(h2)=1.6 v(mp)=2.2 v(mn)=2.5 v(yp)=2.12 v(yn)=2.42"}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} -220 -640 0 0 0.2 0.2 {}
