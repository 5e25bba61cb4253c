v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist ffe_unit"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=code dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=main dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=tap dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=nb dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=nb_swing0 dir=in}
B 5 17.5 57.5 22.5 62.5 {name=nb_swing1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vg dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {code} -36 -25 0 0 0.15 0.15 {}
T {nb} -36 -5 0 0 0.15 0.15 {}
T {vg} -36 15 0 0 0.15 0.15 {}
T {main} -28 -36 0 0 0.15 0.15 {}
T {tap} 12 -36 0 0 0.15 0.15 {}
T {vss} -8 24 0 0 0.15 0.15 {}
T {s0} -28 24 0 0 0.15 0.15 {}
T {s1} 12 24 0 0 0.15 0.15 {}
T {@name} 45 -50 0 0 0.2 0.2 {}
T {ffe_unit} 45 42 0 0 0.2 0.2 {}
