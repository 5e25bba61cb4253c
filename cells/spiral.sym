v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist spiral"
template="name=L1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -10 0 0 0.2 0.2 {}
T {spiral} 10 2 0 0 0.2 0.2 {}
