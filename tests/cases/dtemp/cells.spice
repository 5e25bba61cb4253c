** pair
.subckt pair c1 c2 b1 b2 e
XQ1 c1 b1 e 0 npn13G2 Nx=1 selft=0 dtemp=5
XQ2 c2 b2 e 0 npn13G2 Nx=4 selft=0
.ends
