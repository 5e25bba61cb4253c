v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -100 -380 0 0 {name=p2 lab=dn}
C {ipin.sym} -100 -360 0 0 {name=p3 lab=ckp}
C {ipin.sym} -100 -340 0 0 {name=p4 lab=ckn}
C {opin.sym} -100 -320 0 0 {name=p5 lab=qp}
C {opin.sym} -100 -300 0 0 {name=p6 lab=qn}
C {iopin.sym} -100 -280 0 0 {name=p7 lab=nb}
C {iopin.sym} -100 -260 0 0 {name=p8 lab=vcc}
C {iopin.sym} -100 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1 w=1u l=2.631u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 3 0 {name=l10 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 -270 1 0 {name=l11 sig_type=std_logic lab=qn}
T {750 ohm, 0.3 V at 0.4 mA} 445 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R2 w=1u l=2.631u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 3 0 {name=l12 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -270 1 0 {name=l13 sig_type=std_logic lab=qp}
C {capa.sym} 1000 -200 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 1000 -230 3 0 {name=l14 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1000 -170 1 0 {name=l15 sig_type=std_logic lab=vss}
T {30 um to the next stage} 1045 -220 0 0 0.2 0.2 {}
C {capa.sym} 1150 -200 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 1150 -230 3 0 {name=l16 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1150 -170 1 0 {name=l17 sig_type=std_logic lab=vss}
T {30 um to the next stage} 1195 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 320 -180 2 0 {name=l18 sig_type=std_logic lab=qn}
C {lab_pin.sym} 280 -150 0 0 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 -120 2 0 {name=l20 sig_type=std_logic lab=ed}
C {lab_pin.sym} 320 -150 2 0 {name=l21 sig_type=std_logic lab=vss}
T {Nx=1, 0.4 mA} 345 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -150 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 520 -180 2 0 {name=l22 sig_type=std_logic lab=qp}
C {lab_pin.sym} 480 -150 0 0 {name=l23 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 -120 2 0 {name=l24 sig_type=std_logic lab=ed}
C {lab_pin.sym} 520 -150 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -150 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 720 -180 2 0 {name=l26 sig_type=std_logic lab=qn}
C {lab_pin.sym} 680 -150 0 0 {name=l27 sig_type=std_logic lab=qp}
C {lab_pin.sym} 720 -120 2 0 {name=l28 sig_type=std_logic lab=eh}
C {lab_pin.sym} 720 -150 2 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -150 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0.5"}
C {lab_pin.sym} 920 -180 2 0 {name=l30 sig_type=std_logic lab=qp}
C {lab_pin.sym} 880 -150 0 0 {name=l31 sig_type=std_logic lab=qn}
C {lab_pin.sym} 920 -120 2 0 {name=l32 sig_type=std_logic lab=eh}
C {lab_pin.sym} 920 -150 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 420 -30 2 0 {name=l34 sig_type=std_logic lab=ed}
C {lab_pin.sym} 380 0 0 0 {name=l35 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 420 30 2 0 {name=l36 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 2 0 {name=l37 sig_type=std_logic lab=vss}
T {Nx=1, 0.4 mA} 445 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=2"}
C {lab_pin.sym} 820 -30 2 0 {name=l38 sig_type=std_logic lab=eh}
C {lab_pin.sym} 780 0 0 0 {name=l39 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 820 30 2 0 {name=l40 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 2 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M1 l=0.5u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 2 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 150 0 0 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 180 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 2 0 {name=l45 sig_type=std_logic lab=vss}
T {m=8 units, 0.4 mA} 645 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 150 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 870 120 2 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 830 150 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 870 180 2 0 {name=l48 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 870 150 2 0 {name=l49 sig_type=std_logic lab=vss}
T {idle clamp: two Vbe hold the tail near 2/3 of the clock high with nb at 0 V, pA in operation} 895 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 850 250 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0 dtemp=0"}
C {lab_pin.sym} 870 220 2 0 {name=l50 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 830 250 0 0 {name=l51 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 870 280 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 250 2 0 {name=l53 sig_type=std_logic lab=vss}
T {selft=0 on every npn: with self-heating the operating point of multi-latch decks fails; 2 to 3 K at these currents} -100 -480 0 0 0.2 0.2 {}
T {dtemp written by tools/dtemp.py from a typical lane run (LANE_POWER=1): Rth(Nx) of the kit's model times each npn13G2's mean power, rounded to 0.5 K, with self-heating off} 300 -290 0 0 0.2 0.2 {}
