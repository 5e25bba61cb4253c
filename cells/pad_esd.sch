v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=pad}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vcc}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 2 0 {name=l4 lab=vcc}
C {lab_pin.sym} 0 -70 2 0 {name=l5 lab=pad}
C {lab_pin.sym} -30 -100 0 0 {name=l6 lab=vss}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 100 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 0 70 2 0 {name=l8 lab=pad}
C {lab_pin.sym} 0 130 2 0 {name=l9 lab=vss}
C {capa.sym} 200 0 0 0 {name=Cpad m=1 value=151f}
C {lab_pin.sym} 200 -30 0 0 {name=l10 lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=vss}
T {pad metal to substrate, an estimate: with the diodes, 200 fF at VCC - 0.2 V, typical corner} 240 -20 0 0 0.2 0.2 {}
T {2 kV diodes, about 49 fF together at VCC - 0.2 V} 40 -20 0 0 0.2 0.2 {}
