v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=rstn}
C {opin.sym} -400 -360 0 0 {name=p3 lab=q}
C {opin.sym} -400 -340 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l7 lab=rst}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=rstn}
C {lab_pin.sym} 20 -30 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l10 lab=vdd}
T {reset inverter, sets the release recovery time} 35 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 2 0 {name=l11 lab=rst}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=rstn}
C {lab_pin.sym} 20 180 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 150 2 0 {name=l14 lab=vss}
T {stage 1, transparent while ck is low} 250 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 2 0 {name=l15 lab=n1}
C {lab_pin.sym} 230 0 0 0 {name=l16 lab=s}
C {lab_pin.sym} 270 -30 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 270 0 2 0 {name=l18 lab=vdd}
T {stacked pmos, twice the nmos width} 285 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 150 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 180 2 0 {name=l19 lab=x}
C {lab_pin.sym} 230 150 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 270 120 2 0 {name=l21 lab=n1}
C {lab_pin.sym} 270 150 2 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 2 0 {name=l23 lab=x}
C {lab_pin.sym} 230 300 0 0 {name=l24 lab=s}
C {lab_pin.sym} 270 330 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 270 300 2 0 {name=l26 lab=vss}
T {stage 2, precharged while ck is low} 500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 2 0 {name=l27 lab=n2}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=rst}
C {lab_pin.sym} 520 -30 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 520 0 2 0 {name=l30 lab=vdd}
T {cuts the precharge in reset} 535 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 180 2 0 {name=l31 lab=y}
C {lab_pin.sym} 480 150 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 520 120 2 0 {name=l33 lab=n2}
C {lab_pin.sym} 520 150 2 0 {name=l34 lab=vdd}
T {0.8 um: y has the whole low phase to precharge, and a narrower device lifts a floating y less at the rising ck} 535 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 2 0 {name=l35 lab=y}
C {lab_pin.sym} 480 300 0 0 {name=l36 lab=x}
C {lab_pin.sym} 520 330 2 0 {name=l37 lab=n3}
C {lab_pin.sym} 520 300 2 0 {name=l38 lab=vss}
T {two-high stack} 535 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 2 0 {name=l39 lab=n3}
C {lab_pin.sym} 480 450 0 0 {name=l40 lab=ck}
C {lab_pin.sym} 520 480 2 0 {name=l41 lab=vss}
C {lab_pin.sym} 520 450 2 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 2 0 {name=l43 lab=y}
C {lab_pin.sym} 680 300 0 0 {name=l44 lab=rst}
C {lab_pin.sym} 720 330 2 0 {name=l45 lab=vss}
C {lab_pin.sym} 720 300 2 0 {name=l46 lab=vss}
T {holds y low in reset, so s stays high} 735 245 0 0 0.2 0.2 {}
T {stage 3, s = not d while ck is high} 950 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=MP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 30 2 0 {name=l47 lab=s}
C {lab_pin.sym} 930 0 0 0 {name=l48 lab=y}
C {lab_pin.sym} 970 -30 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 970 0 2 0 {name=l50 lab=vdd}
T {as the stacked pmos, since s rising sets the q fall delay} 985 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 150 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 120 2 0 {name=l51 lab=s}
C {lab_pin.sym} 930 150 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 970 180 2 0 {name=l53 lab=n4}
C {lab_pin.sym} 970 150 2 0 {name=l54 lab=vss}
T {two-high stack} 985 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 270 2 0 {name=l55 lab=n4}
C {lab_pin.sym} 930 300 0 0 {name=l56 lab=y}
C {lab_pin.sym} 970 330 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 970 300 2 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 2 0 {name=l59 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l60 lab=s}
C {lab_pin.sym} 1220 -30 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l62 lab=vdd}
T {drives the next divider, a buf_4 and 50 um of wire} 1235 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 2 0 {name=l63 lab=q}
C {lab_pin.sym} 1180 150 0 0 {name=l64 lab=s}
C {lab_pin.sym} 1220 180 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 1220 150 2 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 0 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 30 2 0 {name=l67 lab=qb}
C {lab_pin.sym} 1430 0 0 0 {name=l68 lab=q}
C {lab_pin.sym} 1470 -30 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1470 0 2 0 {name=l70 lab=vdd}
T {spare output} 1485 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 150 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 120 2 0 {name=l71 lab=qb}
C {lab_pin.sym} 1430 150 0 0 {name=l72 lab=q}
C {lab_pin.sym} 1470 180 2 0 {name=l73 lab=vss}
C {lab_pin.sym} 1470 150 2 0 {name=l74 lab=vss}
C {capa.sym} 1700 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1700 -30 0 0 {name=l75 lab=q}
C {lab_pin.sym} 1700 30 0 0 {name=l76 lab=vss}
T {50 um of wire} 1735 -55 0 0 0.2 0.2 {}
T {feedthrough caps: the floating nodes are held within about 0.15 V of the rails against the ck and s edges, which pushed x to -0.30 V and n3 to -0.24 V at the fast corner} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l80 lab=x}
C {lab_pin.sym} 0 690 0 0 {name=l81 lab=vss}
T {4 fF: x floats low while ck is high and s falls, then ck falling pulls it further} 20 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 660 0 0 {name=C2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 630 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 250 690 0 0 {name=l83 lab=vss}
T {4 fF: n1 floats high when s rises with ck high} 270 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 660 0 0 {name=C3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l84 lab=n3}
C {lab_pin.sym} 500 690 0 0 {name=l85 lab=vss}
T {4 fF: n3 floats low when ck falls with x low} 520 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 660 0 0 {name=C4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 630 0 0 {name=l86 lab=n4}
C {lab_pin.sym} 750 690 0 0 {name=l87 lab=vss}
T {4 fF: n4 floats low when ck falls with y low} 770 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 660 0 0 {name=C6 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 630 0 0 {name=l90 lab=s}
C {lab_pin.sym} 1250 690 0 0 {name=l91 lab=vss}
T {2 fF: s floats while ck is low; small, since s is on the ck to q path} 1270 710 0 0 0.2 0.2 {}
