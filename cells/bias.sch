v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -100 -380 0 0 {name=p2 lab=pd}
C {opin.sym} -100 -360 0 0 {name=p3 lab=nb_clk}
C {opin.sym} -100 -340 0 0 {name=p4 lab=nb_dat}
C {iopin.sym} -100 -320 0 0 {name=p5 lab=vcc}
C {iopin.sym} -100 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -100 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l8 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 220 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l11 sig_type=std_logic lab=vss}
T {unit} 245 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R1 w=0.5u l=14.91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 3 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 -70 1 0 {name=l13 sig_type=std_logic lab=nb_clk}
T {7.8 kohm lifts M1 0.37 V above M2, so the reference units average about 0.65 V} 345 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l14 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 420 30 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 2 0 {name=l17 sig_type=std_logic lab=vss}
T {unit, 100 uA shared with M1} 445 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 3 0 {name=l18 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 550 30 1 0 {name=l19 sig_type=std_logic lab=vss}
T {1.9 pF} 595 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M3 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 2 0 {name=l20 sig_type=std_logic lab=casc}
C {lab_pin.sym} 180 400 0 0 {name=l21 sig_type=std_logic lab=cg}
C {lab_pin.sym} 220 430 2 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 2 0 {name=l23 sig_type=std_logic lab=vss}
T {two units, 100 uA} 245 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l24 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 20 630 2 0 {name=l26 sig_type=std_logic lab=cg}
C {lab_pin.sym} 20 600 2 0 {name=l27 sig_type=std_logic lab=vss}
T {weak, so the wake draws little charge from nb_clk at a time} 45 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 2 0 {name=l28 sig_type=std_logic lab=cg}
C {lab_pin.sym} 380 600 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 630 2 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 2 0 {name=l31 sig_type=std_logic lab=vss}
T {copy off in idle} 445 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M18 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 2 0 {name=l32 sig_type=std_logic lab=mir}
C {lab_pin.sym} 180 200 0 0 {name=l33 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 230 2 0 {name=l34 sig_type=std_logic lab=casc}
C {lab_pin.sym} 220 200 2 0 {name=l35 sig_type=std_logic lab=vss}
T {hv cascode: holds the copy drain at the mean drain voltage of M1 and M2, and takes up to 2.3 V at wake} 245 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M5 l=2u w=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 130 2 0 {name=l36 sig_type=std_logic lab=mir}
C {lab_pin.sym} 180 100 0 0 {name=l37 sig_type=std_logic lab=mir}
C {lab_pin.sym} 220 70 2 0 {name=l38 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 100 2 0 {name=l39 sig_type=std_logic lab=vcc}
T {hv: mir is 1.3 to 1.7 V, and near vcc in idle} 245 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M6 l=2u w=100u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 2 0 {name=l40 sig_type=std_logic lab=dat}
C {lab_pin.sym} 380 100 0 0 {name=l41 sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 70 2 0 {name=l42 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 100 2 0 {name=l43 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} -250 0 0 0 {name=R3 w=0.5u l=427.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -30 3 0 {name=l44 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -250 30 1 0 {name=l45 sig_type=std_logic lab=vb}
T {start-up, 5 uA} -205 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -50 0 0 {name=M14 l=2u w=43u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -20 2 0 {name=l46 sig_type=std_logic lab=vb}
C {lab_pin.sym} -170 -50 0 0 {name=l47 sig_type=std_logic lab=mir}
C {lab_pin.sym} -130 -80 2 0 {name=l48 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -130 -50 2 0 {name=l49 sig_type=std_logic lab=vcc}
T {43 uA, the vb stack current with R3} -105 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M19 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 2 0 {name=l50 sig_type=std_logic lab=vb}
C {lab_pin.sym} -220 100 0 0 {name=l51 sig_type=std_logic lab=vb}
C {lab_pin.sym} -180 130 2 0 {name=l52 sig_type=std_logic lab=vbe}
C {lab_pin.sym} -180 100 2 0 {name=l53 sig_type=std_logic lab=vss}
T {replica of M18 at half its current} -155 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -180 200 0 0 {name=R4 w=0.5u l=7.512u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -180 170 3 0 {name=l54 sig_type=std_logic lab=vbe}
C {lab_pin.sym} -180 230 1 0 {name=l55 sig_type=std_logic lab=vgs}
T {4 kohm: with the cascode Vgs it puts the copy drain on the mean drain voltage of M1 and M2} -135 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 2 0 {name=l56 sig_type=std_logic lab=vgs}
C {lab_pin.sym} -220 300 0 0 {name=l57 sig_type=std_logic lab=vgs}
C {lab_pin.sym} -180 330 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 300 2 0 {name=l59 sig_type=std_logic lab=vss}
T {unit} -155 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 2 0 {name=l60 sig_type=std_logic lab=dat}
C {lab_pin.sym} 580 300 0 0 {name=l61 sig_type=std_logic lab=nb_dat}
C {lab_pin.sym} 620 330 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 2 0 {name=l63 sig_type=std_logic lab=vss}
T {unit} 645 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R2 w=0.5u l=14.91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 3 0 {name=l64 sig_type=std_logic lab=dat}
C {lab_pin.sym} 700 230 1 0 {name=l65 sig_type=std_logic lab=nb_dat}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 2 0 {name=l66 sig_type=std_logic lab=nb_dat}
C {lab_pin.sym} 780 300 0 0 {name=l67 sig_type=std_logic lab=nb_dat}
C {lab_pin.sym} 820 330 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 2 0 {name=l69 sig_type=std_logic lab=vss}
T {unit} 845 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 2 0 {name=l70 sig_type=std_logic lab=casc}
C {lab_pin.sym} -20 200 0 0 {name=l71 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 20 170 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 2 0 {name=l73 sig_type=std_logic lab=vdd}
T {keeps the copy drain at vdd in idle} 45 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 270 2 0 {name=l74 sig_type=std_logic lab=nb_dat}
C {lab_pin.sym} 930 300 0 0 {name=l75 sig_type=std_logic lab=pd}
C {lab_pin.sym} 970 330 2 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 300 2 0 {name=l77 sig_type=std_logic lab=vss}
T {pull-down in idle} 995 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 3 0 {name=l78 sig_type=std_logic lab=nb_dat}
C {lab_pin.sym} 1100 330 1 0 {name=l79 sig_type=std_logic lab=vss}
T {1.9 pF} 1145 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 2 0 {name=l80 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -20 400 0 0 {name=l81 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 370 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l84 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -20 500 0 0 {name=l85 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 530 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 2 0 {name=l87 sig_type=std_logic lab=vss}
