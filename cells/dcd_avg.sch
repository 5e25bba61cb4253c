v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -500 0 0 {name=p1 lab=ckp}
C {ipin.sym} -700 -480 0 0 {name=p2 lab=ckn}
C {ipin.sym} -700 -460 0 0 {name=p3 lab=chop}
C {opin.sym} -700 -440 0 0 {name=p4 lab=avp}
C {opin.sym} -700 -420 0 0 {name=p5 lab=avn}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=nb}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=vcc}
C {iopin.sym} -700 -360 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -340 0 0 {name=p9 lab=vss}
T {polarity selector, chop low passes the clock straight and chop high swaps it} -300 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 2 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -770 0 0 {name=l2 lab=seln}
T {1 kohm, 0.3 V swing at 0.3 mA, about 3 mV a ps of high time in the mean} 30 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -800 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -830 2 0 {name=l3 lab=vcc}
C {lab_pin.sym} 300 -770 0 0 {name=l4 lab=selp}
C {sg13g2_pr/npn13G2.sym} -20 -640 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 0 -670 2 0 {name=l5 lab=seln}
C {lab_pin.sym} -40 -640 0 0 {name=l6 lab=csp}
C {lab_pin.sym} 0 -610 2 0 {name=l7 lab=xp}
C {lab_pin.sym} 0 -640 2 0 {name=l8 lab=vss}
T {steering quad, static, about 0.15 V forward base-collector while on} 10 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 -640 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 200 -670 2 0 {name=l9 lab=selp}
C {lab_pin.sym} 160 -640 0 0 {name=l10 lab=csn}
C {lab_pin.sym} 200 -610 2 0 {name=l11 lab=xp}
C {lab_pin.sym} 200 -640 2 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 380 -640 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 400 -670 2 0 {name=l13 lab=selp}
C {lab_pin.sym} 360 -640 0 0 {name=l14 lab=csp}
C {lab_pin.sym} 400 -610 2 0 {name=l15 lab=xn}
C {lab_pin.sym} 400 -640 2 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 580 -640 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 600 -670 2 0 {name=l17 lab=seln}
C {lab_pin.sym} 560 -640 0 0 {name=l18 lab=csn}
C {lab_pin.sym} 600 -610 2 0 {name=l19 lab=xn}
C {lab_pin.sym} 600 -640 2 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 80 -460 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1.5"}
C {lab_pin.sym} 100 -490 2 0 {name=l21 lab=xp}
C {lab_pin.sym} 60 -460 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 100 -430 2 0 {name=l23 lab=tail}
C {lab_pin.sym} 100 -460 2 0 {name=l24 lab=vss}
T {one emitter at 0.3 mA switches fully on the 0.3 V clock and loads the buffer little} 110 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -460 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1.5"}
C {lab_pin.sym} 500 -490 2 0 {name=l25 lab=xn}
C {lab_pin.sym} 460 -460 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 500 -430 2 0 {name=l27 lab=tail}
C {lab_pin.sym} 500 -460 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=M1 l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -330 2 0 {name=l29 lab=tail}
C {lab_pin.sym} 240 -300 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 280 -270 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 -300 2 0 {name=l32 lab=vss}
T {6 units, 0.3 mA} 290 -345 0 0 0.2 0.2 {}
C {capa.sym} 800 -800 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 800 -830 2 0 {name=l33 lab=ckp}
C {lab_pin.sym} 800 -770 0 0 {name=l34 lab=vss}
T {50 um from the clock line} 830 -845 0 0 0.2 0.2 {}
C {capa.sym} 860 -800 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 860 -830 2 0 {name=l35 lab=ckn}
C {lab_pin.sym} 860 -770 0 0 {name=l36 lab=vss}
C {capa.sym} 800 -640 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 800 -670 2 0 {name=l37 lab=selp}
C {lab_pin.sym} 800 -610 0 0 {name=l38 lab=vss}
T {20 um} 830 -685 0 0 0.2 0.2 {}
C {capa.sym} 860 -640 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 860 -670 2 0 {name=l39 lab=seln}
C {lab_pin.sym} 860 -610 0 0 {name=l40 lab=vss}
T {chop level shift, static} 1100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 -800 0 0 {name=l42 lab=chop}
C {lab_pin.sym} 1220 -770 2 0 {name=l43 lab=chopb}
C {lab_pin.sym} 1220 -800 2 0 {name=l44 lab=vdd}
T {inverter, near minimum} 1230 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -660 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -690 2 0 {name=l45 lab=chopb}
C {lab_pin.sym} 1180 -660 0 0 {name=l46 lab=chop}
C {lab_pin.sym} 1220 -630 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 -660 2 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -800 0 0 {name=R3 w=0.5e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -830 2 0 {name=l49 lab=vcc}
C {lab_pin.sym} 1500 -770 0 0 {name=l50 lab=vls}
T {3 kohm puts the high level 0.15 V below vcc, which splits the forward base-collector bias between quad and pair} 1530 -845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -680 0 0 {name=R4 w=0.5e-6 l=13.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -710 2 0 {name=l51 lab=vls}
C {lab_pin.sym} 1500 -650 0 0 {name=l52 lab=csp}
T {7 kohm, 0.35 V at 50 uA holds the idle quad side off} 1530 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -680 0 0 {name=R5 w=0.5e-6 l=13.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -710 2 0 {name=l53 lab=vls}
C {lab_pin.sym} 1700 -650 0 0 {name=l54 lab=csn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -540 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 2 0 {name=l55 lab=csp}
C {lab_pin.sym} 1480 -540 0 0 {name=l56 lab=chop}
C {lab_pin.sym} 1520 -510 2 0 {name=l57 lab=ls}
C {lab_pin.sym} 1520 -540 2 0 {name=l58 lab=vss}
T {hv, the off drain sits near vcc} 1530 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -540 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -570 2 0 {name=l59 lab=csn}
C {lab_pin.sym} 1680 -540 0 0 {name=l60 lab=chopb}
C {lab_pin.sym} 1720 -510 2 0 {name=l61 lab=ls}
C {lab_pin.sym} 1720 -540 2 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 2 0 {name=l63 lab=ls}
C {lab_pin.sym} 1580 -400 0 0 {name=l64 lab=nb}
C {lab_pin.sym} 1620 -370 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 1620 -400 2 0 {name=l66 lab=vss}
T {1 unit, 50 uA} 1630 -445 0 0 0.2 0.2 {}
T {average and divider, inside the chopper so that their mismatch reverses with chop} -300 -150 0 0 0.3 0.3 {}
T {poles near 7.6 and 13 ns with 30 fF of comparator gate, and 0.298 of the selector mean puts the outputs near 0.7 V} -300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R6 w=0.5e-6 l=56.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 2 0 {name=l67 lab=selp}
C {lab_pin.sym} 0 30 0 0 {name=l68 lab=ap}
T {29 kohm, first pole with C1} 30 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 60 0 0 {name=C1 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 30 2 0 {name=l69 lab=ap}
C {lab_pin.sym} 150 90 0 0 {name=l70 lab=vss}
T {400 fF, 16 um square, near the least rppd and MIM area for this pole} 180 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R7 w=0.5e-6 l=213.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 2 0 {name=l71 lab=ap}
C {lab_pin.sym} 300 30 0 0 {name=l72 lab=avp}
T {110 kohm, second pole with C2} 330 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 60 0 0 {name=C2 model=cap_cmim w=12.25e-6 l=12.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 30 2 0 {name=l73 lab=avp}
C {lab_pin.sym} 450 90 0 0 {name=l74 lab=vss}
T {225 fF, also holds the comparator kickback} 480 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=R8 w=0.5e-6 l=115.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 30 2 0 {name=l75 lab=avp}
C {lab_pin.sym} 600 90 0 0 {name=l76 lab=vss}
T {59.4 kohm sets the ratio, all rppd so that it holds over corners} 630 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R11 w=0.5e-6 l=56.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 2 0 {name=l77 lab=seln}
C {lab_pin.sym} 700 30 0 0 {name=l78 lab=an}
C {sg13g2_pr/cap_cmim.sym} 850 60 0 0 {name=C3 model=cap_cmim w=16.33e-6 l=16.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 30 2 0 {name=l79 lab=an}
C {lab_pin.sym} 850 90 0 0 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R12 w=0.5e-6 l=213.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 2 0 {name=l81 lab=an}
C {lab_pin.sym} 1000 30 0 0 {name=l82 lab=avn}
C {sg13g2_pr/cap_cmim.sym} 1150 60 0 0 {name=C4 model=cap_cmim w=12.25e-6 l=12.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 30 2 0 {name=l83 lab=avn}
C {lab_pin.sym} 1150 90 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 60 0 0 {name=R13 w=0.5e-6 l=115.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 30 2 0 {name=l85 lab=avn}
C {lab_pin.sym} 1300 90 0 0 {name=l86 lab=vss}
T {self-heating off for the solver, dtemp holds each npn at its own dissipation (about 0.1 mW, 11 K/mW at one emitter)} -300 250 0 0 0.2 0.2 {}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} -20 -780 0 0 0.2 0.2 {}
