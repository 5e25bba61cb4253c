* the kit's npn13G2 subcircuit cut to its thermal lines
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ cth = '1.60E-12*(Nx*0.25)**0.95'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
.ends npn13G2
