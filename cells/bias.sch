v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -500 0 0 {name=p1 lab=iref}
C {ipin.sym} -100 -480 0 0 {name=p2 lab=pd}
C {opin.sym} -100 -460 0 0 {name=p3 lab=nb_clk}
C {opin.sym} -100 -440 0 0 {name=p4 lab=nb_drv}
C {opin.sym} -100 -420 0 0 {name=p5 lab=nb_mux}
C {opin.sym} -100 -400 0 0 {name=p6 lab=nb_rt}
C {opin.sym} -100 -380 0 0 {name=p7 lab=nb_ser}
C {iopin.sym} -100 -360 0 0 {name=p8 lab=vcc}
C {iopin.sym} -100 -340 0 0 {name=p9 lab=vdd}
C {iopin.sym} -100 -320 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l8 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l11 sig_type=std_logic lab=vss}
T {unit} 45 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5u l=14.91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 3 0 {name=l12 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 30 1 0 {name=l13 sig_type=std_logic lab=nref}
T {7.8 kohm lifts M1 0.37 V above M2, so the reference units average about 0.65 V} 445 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l14 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1220 30 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l17 sig_type=std_logic lab=vss}
T {unit, 100 uA shared with M1} 1245 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C0 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 3 0 {name=l18 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2000 30 1 0 {name=l19 sig_type=std_logic lab=vss}
T {1 pF, holds nref while the data copy's gate charges at wake} 2045 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=0.5u l=427.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 3 0 {name=l20 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 230 1 0 {name=l21 sig_type=std_logic lab=vb}
T {start-up, 5 uA} 45 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M14 l=1u w=8.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 2 0 {name=l22 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 200 0 0 {name=l23 sig_type=std_logic lab=pclk}
C {lab_pin.sym} 420 170 2 0 {name=l24 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 200 2 0 {name=l25 sig_type=std_logic lab=vcc}
T {43 uA with R3 for the vb stack, from the clock mirror so vb stays up in idle} 445 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M19 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 2 0 {name=l26 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1580 200 0 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1620 230 2 0 {name=l28 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1620 200 2 0 {name=l29 sig_type=std_logic lab=vss}
T {replica of M18 and M9 at half their current} 1645 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R4 w=0.5u l=7.512u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 3 0 {name=l30 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 2400 230 1 0 {name=l31 sig_type=std_logic lab=vgs}
T {4 kohm: with the cascode Vgs it puts the copy drains on the mean drain voltage of M1 and M2} 2445 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 2 0 {name=l32 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 3580 200 0 0 {name=l33 sig_type=std_logic lab=vgs}
C {lab_pin.sym} 3620 230 2 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 200 2 0 {name=l35 sig_type=std_logic lab=vss}
T {unit} 3645 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l36 sig_type=std_logic lab=cclk}
C {lab_pin.sym} -20 400 0 0 {name=l37 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 430 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l39 sig_type=std_logic lab=vss}
T {two units, 100 uA, on in idle} 45 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M18 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 2 0 {name=l40 sig_type=std_logic lab=pclk}
C {lab_pin.sym} 780 400 0 0 {name=l41 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 430 2 0 {name=l42 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 820 400 2 0 {name=l43 sig_type=std_logic lab=vss}
T {hv cascode: holds the copy drain at the mean drain voltage of M1 and M2} 845 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=M5 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 2 0 {name=l44 sig_type=std_logic lab=pclk}
C {lab_pin.sym} 1980 400 0 0 {name=l45 sig_type=std_logic lab=pclk}
C {lab_pin.sym} 2020 370 2 0 {name=l46 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2020 400 2 0 {name=l47 sig_type=std_logic lab=vcc}
T {two p units of 50 uA at about 1.2 V Vsg, hv since the outputs take up to VCC in idle} 2045 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 2 0 {name=l48 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 20 630 2 0 {name=l50 sig_type=std_logic lab=cg}
C {lab_pin.sym} 20 600 2 0 {name=l51 sig_type=std_logic lab=vss}
T {weak, so the wake draws little charge from nref at a time} 45 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 2 0 {name=l52 sig_type=std_logic lab=cg}
C {lab_pin.sym} 780 600 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 630 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 2 0 {name=l55 sig_type=std_logic lab=vss}
T {copy off in idle} 845 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M8 l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 2 0 {name=l56 sig_type=std_logic lab=cdat}
C {lab_pin.sym} 1580 600 0 0 {name=l57 sig_type=std_logic lab=cg}
C {lab_pin.sym} 1620 630 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 600 2 0 {name=l59 sig_type=std_logic lab=vss}
T {two units, 100 uA} 1645 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=M9 l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 2 0 {name=l60 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 2380 600 0 0 {name=l61 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2420 630 2 0 {name=l62 sig_type=std_logic lab=cdat}
C {lab_pin.sym} 2420 600 2 0 {name=l63 sig_type=std_logic lab=vss}
T {hv cascode, takes up to 2.3 V at wake} 2445 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 630 2 0 {name=l64 sig_type=std_logic lab=cdat}
C {lab_pin.sym} 3180 600 0 0 {name=l65 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 3220 570 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 600 2 0 {name=l67 sig_type=std_logic lab=vdd}
T {keeps the copy drain at vdd in idle} 3245 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 600 0 0 {name=M6 l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 630 2 0 {name=l68 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 3980 600 0 0 {name=l69 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 4020 570 2 0 {name=l70 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4020 600 2 0 {name=l71 sig_type=std_logic lab=vcc}
T {two p units, 100 uA, near vcc in idle} 4045 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 2 0 {name=l72 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -20 800 0 0 {name=l73 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 770 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 2 0 {name=l75 sig_type=std_logic lab=vdd}
T {pd inverter, near minimum} 45 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 2 0 {name=l76 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 780 800 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 830 2 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 2 0 {name=l79 sig_type=std_logic lab=vss}
T {pd inverter, near minimum} 845 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=Mclko l=1u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 2 0 {name=l80 sig_type=std_logic lab=iclk}
C {lab_pin.sym} -20 1100 0 0 {name=l81 sig_type=std_logic lab=pclk}
C {lab_pin.sym} 20 1070 2 0 {name=l82 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1100 2 0 {name=l83 sig_type=std_logic lab=vcc}
T {8 p units, 400 uA, 1:46 of the group's 369 unit gates} 45 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=Mclka l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 2 0 {name=l84 sig_type=std_logic lab=iclk}
C {lab_pin.sym} 980 1100 0 0 {name=l85 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 1020 1130 2 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1100 2 0 {name=l87 sig_type=std_logic lab=vss}
T {lifted by Rclk, so the 8 units average 0.71 V of drain, near the group's tails} 1045 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1100 0 0 {name=Rclk w=1u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1070 3 0 {name=l88 sig_type=std_logic lab=iclk}
C {lab_pin.sym} 2000 1130 1 0 {name=l89 sig_type=std_logic lab=nb_clk}
T {2.5 kohm at 200 uA} 2045 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=Mclkb l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 2 0 {name=l90 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 2780 1100 0 0 {name=l91 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 2820 1130 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1100 2 0 {name=l93 sig_type=std_logic lab=vss}
T {diode, as many units as Mclka, so a wake puts at most 1.2 V on them} 2845 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1100 0 0 {name=Cclk model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1070 3 0 {name=l94 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 3400 1130 1 0 {name=l95 sig_type=std_logic lab=vss}
T {1.9 pF, holds the net against the tails' kickback} 3445 1080 0 0 0.2 0.2 {}
C {capa.sym} 3800 1100 0 0 {name=Cwclk m=1 value=60f}
C {lab_pin.sym} 3800 1070 3 0 {name=l96 sig_type=std_logic lab=nb_clk}
C {lab_pin.sym} 3800 1130 1 0 {name=l97 sig_type=std_logic lab=vss}
T {600 um of Metal2 to the group} 3845 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mdrvo l=1u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 2 0 {name=l98 sig_type=std_logic lab=idrv}
C {lab_pin.sym} -20 1400 0 0 {name=l99 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 20 1370 2 0 {name=l100 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1400 2 0 {name=l101 sig_type=std_logic lab=vcc}
T {8 p units, 400 uA, 1:40 of the group's 320 unit gates at swing code 1} 45 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=Mdrva l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 2 0 {name=l102 sig_type=std_logic lab=idrv}
C {lab_pin.sym} 980 1400 0 0 {name=l103 sig_type=std_logic lab=nb_drv}
C {lab_pin.sym} 1020 1430 2 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1400 2 0 {name=l105 sig_type=std_logic lab=vss}
T {lifted by Rdrv, so the 8 units average 0.51 V of drain, near the group's tails} 1045 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1400 0 0 {name=Rdrv w=1u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1370 3 0 {name=l106 sig_type=std_logic lab=idrv}
C {lab_pin.sym} 2000 1430 1 0 {name=l107 sig_type=std_logic lab=nb_drv}
T {0.5 kohm at 200 uA} 2045 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1400 0 0 {name=Mdrvb l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 2 0 {name=l108 sig_type=std_logic lab=nb_drv}
C {lab_pin.sym} 2780 1400 0 0 {name=l109 sig_type=std_logic lab=nb_drv}
C {lab_pin.sym} 2820 1430 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1400 2 0 {name=l111 sig_type=std_logic lab=vss}
T {diode, as many units as Mdrva, so a wake puts at most 1.2 V on them} 2845 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1400 0 0 {name=Cdrv model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1370 3 0 {name=l112 sig_type=std_logic lab=nb_drv}
C {lab_pin.sym} 3400 1430 1 0 {name=l113 sig_type=std_logic lab=vss}
T {1.9 pF, holds the net against the tails' kickback} 3445 1380 0 0 0.2 0.2 {}
C {capa.sym} 3800 1400 0 0 {name=Cwdrv m=1 value=40f}
C {lab_pin.sym} 3800 1370 3 0 {name=l114 sig_type=std_logic lab=nb_drv}
C {lab_pin.sym} 3800 1430 1 0 {name=l115 sig_type=std_logic lab=vss}
T {400 um of Metal2 to the group} 3845 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1400 0 0 {name=Mdrvp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1370 2 0 {name=l116 sig_type=std_logic lab=nb_drv}
C {lab_pin.sym} 4380 1400 0 0 {name=l117 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4420 1430 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1400 2 0 {name=l119 sig_type=std_logic lab=vss}
T {pull-down in idle} 4445 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=Mmuxo l=1u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 2 0 {name=l120 sig_type=std_logic lab=imux}
C {lab_pin.sym} -20 1700 0 0 {name=l121 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 20 1670 2 0 {name=l122 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1700 2 0 {name=l123 sig_type=std_logic lab=vcc}
T {8 p units, 400 uA, 1:36 of the group's 288 unit gates} 45 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=Mmuxa l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 2 0 {name=l124 sig_type=std_logic lab=imux}
C {lab_pin.sym} 980 1700 0 0 {name=l125 sig_type=std_logic lab=nb_mux}
C {lab_pin.sym} 1020 1730 2 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1700 2 0 {name=l127 sig_type=std_logic lab=vss}
T {lifted by Rmux, so the 8 units average 0.67 V of drain, near the group's tails} 1045 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1700 0 0 {name=Rmux w=1u l=7.81u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1670 3 0 {name=l128 sig_type=std_logic lab=imux}
C {lab_pin.sym} 2000 1730 1 0 {name=l129 sig_type=std_logic lab=nb_mux}
T {2.1 kohm at 200 uA} 2045 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1700 0 0 {name=Mmuxb l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1670 2 0 {name=l130 sig_type=std_logic lab=nb_mux}
C {lab_pin.sym} 2780 1700 0 0 {name=l131 sig_type=std_logic lab=nb_mux}
C {lab_pin.sym} 2820 1730 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1700 2 0 {name=l133 sig_type=std_logic lab=vss}
T {diode, as many units as Mmuxa, so a wake puts at most 1.2 V on them} 2845 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1700 0 0 {name=Cmux model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1670 3 0 {name=l134 sig_type=std_logic lab=nb_mux}
C {lab_pin.sym} 3400 1730 1 0 {name=l135 sig_type=std_logic lab=vss}
T {1.9 pF, holds the net against the tails' kickback} 3445 1680 0 0 0.2 0.2 {}
C {capa.sym} 3800 1700 0 0 {name=Cwmux m=1 value=30f}
C {lab_pin.sym} 3800 1670 3 0 {name=l136 sig_type=std_logic lab=nb_mux}
C {lab_pin.sym} 3800 1730 1 0 {name=l137 sig_type=std_logic lab=vss}
T {300 um of Metal2 to the group} 3845 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1700 0 0 {name=Mmuxp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1670 2 0 {name=l138 sig_type=std_logic lab=nb_mux}
C {lab_pin.sym} 4380 1700 0 0 {name=l139 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4420 1730 2 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1700 2 0 {name=l141 sig_type=std_logic lab=vss}
T {pull-down in idle} 4445 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=Mrto l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 2 0 {name=l142 sig_type=std_logic lab=irt}
C {lab_pin.sym} -20 2000 0 0 {name=l143 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 20 1970 2 0 {name=l144 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2000 2 0 {name=l145 sig_type=std_logic lab=vcc}
T {4 p units, 200 uA, 1:54 of the group's 216 unit gates} 45 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=Mrta l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 2 0 {name=l146 sig_type=std_logic lab=irt}
C {lab_pin.sym} 980 2000 0 0 {name=l147 sig_type=std_logic lab=nb_rt}
C {lab_pin.sym} 1020 2030 2 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2000 2 0 {name=l149 sig_type=std_logic lab=vss}
T {lifted by Rrt, so the 4 units average 0.71 V of drain, near the group's tails} 1045 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2000 0 0 {name=Rrt w=1u l=18.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1970 3 0 {name=l150 sig_type=std_logic lab=irt}
C {lab_pin.sym} 2000 2030 1 0 {name=l151 sig_type=std_logic lab=nb_rt}
T {5.0 kohm at 100 uA} 2045 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=Mrtb l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 2 0 {name=l152 sig_type=std_logic lab=nb_rt}
C {lab_pin.sym} 2780 2000 0 0 {name=l153 sig_type=std_logic lab=nb_rt}
C {lab_pin.sym} 2820 2030 2 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 2000 2 0 {name=l155 sig_type=std_logic lab=vss}
T {diode, as many units as Mrta, so a wake puts at most 1.2 V on them} 2845 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 2000 0 0 {name=Crt model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1970 3 0 {name=l156 sig_type=std_logic lab=nb_rt}
C {lab_pin.sym} 3400 2030 1 0 {name=l157 sig_type=std_logic lab=vss}
T {1.9 pF, holds the net against the tails' kickback} 3445 1980 0 0 0.2 0.2 {}
C {capa.sym} 3800 2000 0 0 {name=Cwrt m=1 value=30f}
C {lab_pin.sym} 3800 1970 3 0 {name=l158 sig_type=std_logic lab=nb_rt}
C {lab_pin.sym} 3800 2030 1 0 {name=l159 sig_type=std_logic lab=vss}
T {300 um of Metal2 to the group} 3845 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2000 0 0 {name=Mrtp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1970 2 0 {name=l160 sig_type=std_logic lab=nb_rt}
C {lab_pin.sym} 4380 2000 0 0 {name=l161 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4420 2030 2 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 2000 2 0 {name=l163 sig_type=std_logic lab=vss}
T {pull-down in idle} 4445 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=Msero l=1u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 2 0 {name=l164 sig_type=std_logic lab=iser}
C {lab_pin.sym} -20 2300 0 0 {name=l165 sig_type=std_logic lab=pdat}
C {lab_pin.sym} 20 2270 2 0 {name=l166 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 2300 2 0 {name=l167 sig_type=std_logic lab=vcc}
T {8 p units, 400 uA, 1:43 of the group's 344 unit gates} 45 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=Msera l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 2 0 {name=l168 sig_type=std_logic lab=iser}
C {lab_pin.sym} 980 2300 0 0 {name=l169 sig_type=std_logic lab=nb_ser}
C {lab_pin.sym} 1020 2330 2 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2300 2 0 {name=l171 sig_type=std_logic lab=vss}
T {lifted by Rser, so the 8 units average 0.71 V of drain, near the group's tails} 1045 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2300 0 0 {name=Rser w=1u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2270 3 0 {name=l172 sig_type=std_logic lab=iser}
C {lab_pin.sym} 2000 2330 1 0 {name=l173 sig_type=std_logic lab=nb_ser}
T {2.5 kohm at 200 uA} 2045 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2300 0 0 {name=Mserb l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2270 2 0 {name=l174 sig_type=std_logic lab=nb_ser}
C {lab_pin.sym} 2780 2300 0 0 {name=l175 sig_type=std_logic lab=nb_ser}
C {lab_pin.sym} 2820 2330 2 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 2300 2 0 {name=l177 sig_type=std_logic lab=vss}
T {diode, as many units as Msera, so a wake puts at most 1.2 V on them} 2845 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 2300 0 0 {name=Cser model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 2270 3 0 {name=l178 sig_type=std_logic lab=nb_ser}
C {lab_pin.sym} 3400 2330 1 0 {name=l179 sig_type=std_logic lab=vss}
T {1.9 pF, holds the net against the tails' kickback} 3445 2280 0 0 0.2 0.2 {}
C {capa.sym} 3800 2300 0 0 {name=Cwser m=1 value=50f}
C {lab_pin.sym} 3800 2270 3 0 {name=l180 sig_type=std_logic lab=nb_ser}
C {lab_pin.sym} 3800 2330 1 0 {name=l181 sig_type=std_logic lab=vss}
T {500 um of Metal2 to the group} 3845 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2300 0 0 {name=Mserp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 2270 2 0 {name=l182 sig_type=std_logic lab=nb_ser}
C {lab_pin.sym} 4380 2300 0 0 {name=l183 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4420 2330 2 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 2300 2 0 {name=l185 sig_type=std_logic lab=vss}
T {pull-down in idle} 4445 2280 0 0 0.2 0.2 {}
