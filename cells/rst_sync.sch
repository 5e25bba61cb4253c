v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=rst_n}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=ckp}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ckn}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ck1g25}
C {opin.sym} -400 -320 0 0 {name=p5 lab=rstp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=rstn}
C {opin.sym} -400 -280 0 0 {name=p7 lab=rtspc_n}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=nb}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
T {rst_n to the data level, as in lvl_cmos2cml} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=lvn}
T {1 kohm, 0.3 V at 0.3 mA} 35 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 250 30 0 0 {name=l15 lab=lvp}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=4"}
C {lab_pin.sym} 20 170 2 0 {name=l16 lab=lvn}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=ncas}
C {lab_pin.sym} 20 230 2 0 {name=l18 lab=e1}
C {lab_pin.sym} 20 200 2 0 {name=l19 lab=vss}
T {Nx=1, 0.3 mA} 35 145 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 250 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 270 170 2 0 {name=l20 lab=lvp}
C {lab_pin.sym} 230 200 0 0 {name=l21 lab=ncas}
C {lab_pin.sym} 270 230 2 0 {name=l22 lab=e2}
C {lab_pin.sym} 270 200 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l24 lab=e1}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=rst_n}
C {lab_pin.sym} 20 430 2 0 {name=l26 lab=tail0}
C {lab_pin.sym} 20 400 2 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 2 0 {name=l28 lab=e2}
C {lab_pin.sym} 230 400 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 270 430 2 0 {name=l30 lab=tail0}
C {lab_pin.sym} 270 400 2 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 125 600 0 0 {name=M3 l=0.5u w=4u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 145 570 2 0 {name=l32 lab=tail0}
C {lab_pin.sym} 105 600 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 145 630 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 145 600 2 0 {name=l35 lab=vss}
T {7 units, 0.35 mA} 160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R5 w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l36 lab=e1}
C {lab_pin.sym} 500 430 0 0 {name=l37 lab=vss}
T {bleeds hold an idle emitter at nx} 535 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=R6 w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l38 lab=e2}
C {lab_pin.sym} 700 430 0 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 650 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 620 0 0 {name=l40 lab=e1}
C {lab_pin.sym} 500 680 0 0 {name=l41 lab=vss}
T {absorbs the gate-drain kick while Q1 is off} 535 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 650 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 620 0 0 {name=l42 lab=e2}
C {lab_pin.sym} 700 680 0 0 {name=l43 lab=vss}
C {sg13g2_pr/rhigh.sym} 950 0 0 0 {name=R7 w=0.5e-6 l=9.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 -30 0 0 {name=l44 lab=vcc}
C {lab_pin.sym} 950 30 0 0 {name=l45 lab=ncas}
C {sg13g2_pr/npn13G2.sym} 950 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 970 170 2 0 {name=l46 lab=ncas}
C {lab_pin.sym} 930 200 0 0 {name=l47 lab=ncas}
C {lab_pin.sym} 970 230 2 0 {name=l48 lab=nx}
C {lab_pin.sym} 970 200 2 0 {name=l49 lab=vss}
T {cascode bias, a replica of the bleed path} 985 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 950 400 0 0 {name=R8 w=0.5e-6 l=24e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 950 370 0 0 {name=l50 lab=nx}
C {lab_pin.sym} 950 430 0 0 {name=l51 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1150 200 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1150 170 0 0 {name=l52 lab=vcc}
C {lab_pin.sym} 1150 230 0 0 {name=l53 lab=ncas}
T {to vcc, so that ncas comes up with the supply} 1185 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 0 0 0 {name=R3 w=0.5e-6 l=9.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1350 30 0 0 {name=l55 lab=vref}
T {vref at 0.72 VDD} 1385 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 200 0 0 {name=R4 w=0.5e-6 l=24.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 170 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 1350 230 0 0 {name=l57 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1550 200 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 170 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 1550 230 0 0 {name=l59 lab=vss}
C {capa.sym} 1750 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1750 -30 0 0 {name=l60 lab=lvp}
C {lab_pin.sym} 1750 30 0 0 {name=l61 lab=vss}
T {20 um of wire} 1785 -55 0 0 0.2 0.2 {}
C {capa.sym} 1950 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1950 -30 0 0 {name=l62 lab=lvn}
C {lab_pin.sym} 1950 30 0 0 {name=l63 lab=vss}
T {20 um of wire} 1985 -55 0 0 0.2 0.2 {}
T {master, transparent while ckp is low, rstp side high in reset} 0 950 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rm1 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l64 lab=vcc}
C {lab_pin.sym} 0 1130 0 0 {name=l65 lab=mn}
T {750 ohm, 0.3 V at 0.4 mA} 35 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 1100 0 0 {name=Rm2 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1070 0 0 {name=l66 lab=vcc}
C {lab_pin.sym} 250 1130 0 0 {name=l67 lab=mp}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 20 1270 2 0 {name=l68 lab=mn}
C {lab_pin.sym} -20 1300 0 0 {name=l69 lab=lvn}
C {lab_pin.sym} 20 1330 2 0 {name=l70 lab=med}
C {lab_pin.sym} 20 1300 2 0 {name=l71 lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 1300 0 0 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1.5"}
C {lab_pin.sym} 270 1270 2 0 {name=l72 lab=mp}
C {lab_pin.sym} 230 1300 0 0 {name=l73 lab=lvp}
C {lab_pin.sym} 270 1330 2 0 {name=l74 lab=med}
C {lab_pin.sym} 270 1300 2 0 {name=l75 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1300 0 0 {name=Qm3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 520 1270 2 0 {name=l76 lab=mn}
C {lab_pin.sym} 480 1300 0 0 {name=l77 lab=mp}
C {lab_pin.sym} 520 1330 2 0 {name=l78 lab=meh}
C {lab_pin.sym} 520 1300 2 0 {name=l79 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 1300 0 0 {name=Qm4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 770 1270 2 0 {name=l80 lab=mp}
C {lab_pin.sym} 730 1300 0 0 {name=l81 lab=mn}
C {lab_pin.sym} 770 1330 2 0 {name=l82 lab=meh}
C {lab_pin.sym} 770 1300 2 0 {name=l83 lab=vss}
C {sg13g2_pr/npn13G2.sym} 125 1500 0 0 {name=Qm5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 145 1470 2 0 {name=l84 lab=med}
C {lab_pin.sym} 105 1500 0 0 {name=l85 lab=ckn}
C {lab_pin.sym} 145 1530 2 0 {name=l86 lab=mt}
C {lab_pin.sym} 145 1500 2 0 {name=l87 lab=vss}
C {sg13g2_pr/npn13G2.sym} 625 1500 0 0 {name=Qm6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 645 1470 2 0 {name=l88 lab=meh}
C {lab_pin.sym} 605 1500 0 0 {name=l89 lab=ckp}
C {lab_pin.sym} 645 1530 2 0 {name=l90 lab=mt}
C {lab_pin.sym} 645 1500 2 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 375 1700 0 0 {name=Mm l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 395 1670 2 0 {name=l92 lab=mt}
C {lab_pin.sym} 355 1700 0 0 {name=l93 lab=nb}
C {lab_pin.sym} 395 1730 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 395 1700 2 0 {name=l95 lab=vss}
T {8 units, 0.4 mA} 410 1645 0 0 0.2 0.2 {}
C {capa.sym} 1000 1100 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1070 0 0 {name=l96 lab=mp}
C {lab_pin.sym} 1000 1130 0 0 {name=l97 lab=vss}
T {20 um of wire} 1035 1045 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1070 0 0 {name=l98 lab=mn}
C {lab_pin.sym} 1200 1130 0 0 {name=l99 lab=vss}
T {20 um of wire} 1235 1045 0 0 0.2 0.2 {}
T {slave, transparent while ckp is high} 0 1850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=Rs1 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l100 lab=vcc}
C {lab_pin.sym} 0 2030 0 0 {name=l101 lab=rstn}
T {750 ohm, 0.3 V at 0.4 mA} 35 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 2000 0 0 {name=Rs2 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 1970 0 0 {name=l102 lab=vcc}
C {lab_pin.sym} 250 2030 0 0 {name=l103 lab=rstp}
C {sg13g2_pr/npn13G2.sym} 0 2200 0 0 {name=Qs1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 20 2170 2 0 {name=l104 lab=rstn}
C {lab_pin.sym} -20 2200 0 0 {name=l105 lab=mp}
C {lab_pin.sym} 20 2230 2 0 {name=l106 lab=sed}
C {lab_pin.sym} 20 2200 2 0 {name=l107 lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 2200 0 0 {name=Qs2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1.5"}
C {lab_pin.sym} 270 2170 2 0 {name=l108 lab=rstp}
C {lab_pin.sym} 230 2200 0 0 {name=l109 lab=mn}
C {lab_pin.sym} 270 2230 2 0 {name=l110 lab=sed}
C {lab_pin.sym} 270 2200 2 0 {name=l111 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 2200 0 0 {name=Qs3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 520 2170 2 0 {name=l112 lab=rstn}
C {lab_pin.sym} 480 2200 0 0 {name=l113 lab=rstp}
C {lab_pin.sym} 520 2230 2 0 {name=l114 lab=seh}
C {lab_pin.sym} 520 2200 2 0 {name=l115 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 2200 0 0 {name=Qs4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=1"}
C {lab_pin.sym} 770 2170 2 0 {name=l116 lab=rstp}
C {lab_pin.sym} 730 2200 0 0 {name=l117 lab=rstn}
C {lab_pin.sym} 770 2230 2 0 {name=l118 lab=seh}
C {lab_pin.sym} 770 2200 2 0 {name=l119 lab=vss}
C {sg13g2_pr/npn13G2.sym} 125 2400 0 0 {name=Qs5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 145 2370 2 0 {name=l120 lab=sed}
C {lab_pin.sym} 105 2400 0 0 {name=l121 lab=ckp}
C {lab_pin.sym} 145 2430 2 0 {name=l122 lab=st}
C {lab_pin.sym} 145 2400 2 0 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} 625 2400 0 0 {name=Qs6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 645 2370 2 0 {name=l124 lab=seh}
C {lab_pin.sym} 605 2400 0 0 {name=l125 lab=ckn}
C {lab_pin.sym} 645 2430 2 0 {name=l126 lab=st}
C {lab_pin.sym} 645 2400 2 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 375 2600 0 0 {name=Ms l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 395 2570 2 0 {name=l128 lab=st}
C {lab_pin.sym} 355 2600 0 0 {name=l129 lab=nb}
C {lab_pin.sym} 395 2630 2 0 {name=l130 lab=vss}
C {lab_pin.sym} 395 2600 2 0 {name=l131 lab=vss}
T {8 units, 0.4 mA} 410 2545 0 0 0.2 0.2 {}
C {capa.sym} 1000 2000 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 1970 0 0 {name=l132 lab=rstp}
C {lab_pin.sym} 1000 2030 0 0 {name=l133 lab=vss}
T {100 um to the two div2_cml} 1035 1945 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 1970 0 0 {name=l134 lab=rstn}
C {lab_pin.sym} 1200 2030 0 0 {name=l135 lab=vss}
T {100 um to the two div2_cml} 1235 1945 0 0 0.2 0.2 {}
T {rtspc_n, two rising ck1g25 after release} 0 2750 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 100 2900 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 10 2880 0 0 {name=l136 lab=ck1g25}
C {lab_pin.sym} 10 2900 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 10 2920 0 0 {name=l138 lab=rst_n}
C {lab_pin.sym} 190 2880 2 0 {name=l139 lab=rt1}
C {lab_pin.sym} 190 2900 2 0 {name=l140 lab=rt1b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 2900 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 2880 0 0 {name=l141 lab=ck1g25}
C {lab_pin.sym} 410 2900 0 0 {name=l142 lab=rt1}
C {lab_pin.sym} 410 2920 0 0 {name=l143 lab=rst_n}
C {lab_pin.sym} 590 2880 2 0 {name=l144 lab=rtspc_n}
C {lab_pin.sym} 590 2900 2 0 {name=l145 lab=rt2b}
C {capa.sym} 800 2900 0 0 {name=Cw7 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 2870 0 0 {name=l146 lab=rtspc_n}
C {lab_pin.sym} 800 2930 0 0 {name=l147 lab=vss}
T {200 um to the three div2_tspc} 835 2845 0 0 0.2 0.2 {}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} 0 60 0 0 0.2 0.2 {}
