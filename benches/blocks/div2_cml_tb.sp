div2_cml testbench, reset released in the high and the low clock phase, and a 2.5 GHz run
.include corner.spice
.include cells/div2_cml.spice
.include cells/ck_buf_lo.spice

.param vhi={vcc-0.86} vlo={vcc-1.16} tedge=25p
.param t0=100p per5=200p per25=400p
* releases in the high (a) and low (b) phase between the rising clock edges at 0.9125 and 1.1125 ns
.param trela=0.9625n trelb=1.0625n trelc=1.3125n

vcc vcc 0 {vcc}
vss vss 0 0
iref vcc nb 100u
xmb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

.subckt clk ckp ckn vss params: per=200p
vp sp 0 pulse({vlo} {vhi} {t0} {tedge} {tedge} {per/2-tedge} {per})
vn sn 0 pulse({vhi} {vlo} {t0} {tedge} {tedge} {per/2-tedge} {per})
xrp sp ckp vss rppd w=2e-6 l=0.128e-6 m=1 b=0
xrn sn ckn vss rppd w=2e-6 l=0.128e-6 m=1 b=0
.ends

* reset at the data level from a latch-like 750 ohm source
.subckt rst rstp rstn vss params: trel=1n
vp sp 0 pwl(0 {vcc} {trel-15p} {vcc} {trel+15p} {vcc-0.3})
vn sn 0 pwl(0 {vcc-0.3} {trel-15p} {vcc-0.3} {trel+15p} {vcc})
xrp sp rstp vss rppd w=0.5e-6 l=1.187e-6 m=1 b=0
xrn sn rstn vss rppd w=0.5e-6 l=1.187e-6 m=1 b=0
.ends

* the next stage, two ck_buf_lo with a light load
.subckt nextbuf inp inn nb vcc vss
xb inp inn outp outn nb vcc vss ck_buf_lo
xc inp inn outq outr nb vcc vss ck_buf_lo
c1 outp 0 100f
c2 outn 0 100f
.ends

xcka ckpa ckna vss clk per={per5}
xrsa rstpa rstna vss rst trel={trela}
vdut vcc vcca 0
xa ckpa ckna rstpa rstna qpa qna nb vcca vss div2_cml
xla qpa qna nb vcc vss nextbuf
cw1 qpa 0 10f
cw2 qna 0 10f

xckb ckpb cknb vss clk per={per5}
xrsb rstpb rstnb vss rst trel={trelb}
xb ckpb cknb rstpb rstnb qpb qnb nb vcc vss div2_cml
xlb qpb qnb nb vcc vss nextbuf
cw3 qpb 0 10f
cw4 qnb 0 10f

xckc ckpc cknc vss clk per={per25}
xrsc rstpc rstnc vss rst trel={trelc}
xc ckpc cknc rstpc rstnc qpc qnc nb vcc vss div2_cml
xlc qpc qnc nb vcc vss nextbuf
cw5 qpc 0 10f
cw6 qnc 0 10f

.control
set num_threads=1
* operating point by a 50 ns transient with the sources held: direct iteration of the
* self-heating HBT model ends in NaN and gmin stepping fails at 100 C
optran 0 0 0 10p 50n 0
tran 0.5p 5n
let cka = v(ckpa) - v(ckna)
let ckc = v(ckpc) - v(cknc)
let qa = v(qpa) - v(qna)
let qb = v(qpb) - v(qnb)
let qc = v(qpc) - v(qnc)

* held while reset is asserted
meas tran qa_held max qa from=0.3n to=1.0n
meas tran qb_held max qb from=0.3n to=1.1n

* first rising output after release, and the clock edge it follows
meas tran tqa when qa=0 rise=1 td=1.0n
meas tran tqb when qb=0 rise=1 td=1.0n
let tda = tqa - 150p
let tdb = tqb - 150p
meas tran tcka when cka=0 rise=1 td=$&tda
meas tran tckb when cka=0 rise=1 td=$&tdb
let edgea = floor((tcka - 112.5p) / 200p + 0.5)
let edgeb = floor((tckb - 112.5p) / 200p + 0.5)
let delaya = (tqa - tcka) * 1e12
let delayb = (tqb - tckb) * 1e12
let shift = (tqb - tqa) * 1e12

* output duty at 5 and 2.5 GHz in
meas tran r1a when qa=0 rise=1 td=3n
meas tran f1a when qa=0 fall=1 td=$&r1a
meas tran r2a when qa=0 rise=1 td=$&f1a
meas tran r1c when qc=0 rise=1 td=3n
meas tran f1c when qc=0 fall=1 td=$&r1c
meas tran r2c when qc=0 rise=1 td=$&f1c
let dutya = ((f1a - r1a) - (r2a - r1a) / 2) * 1e12
let dutyc = ((f1c - r1c) - (r2c - r1c) / 2) * 1e12
let tqhi = r1a + 150p
let tqlo = f1a + 150p
meas tran qhi find v(qpa) at=$&tqhi
meas tran qlo find v(qpa) at=$&tqlo
let swing = qhi - qlo
meas tran idut avg i(vdut) from=3n to=5n
let icc = idut * 1e3

* worst npn Vce and reverse Vbe, worst MOS terminal pair, whole run
let vceall = vector(14)
let vceall[0] = vecmax(v(xa.mn) - v(xa.d1))
let vceall[1] = vecmax(v(xa.mp) - v(xa.d1))
let vceall[2] = vecmax(v(xa.mn) - v(xa.h1))
let vceall[3] = vecmax(v(xa.mp) - v(xa.h1))
let vceall[4] = vecmax(v(xa.d1) - v(xa.t1))
let vceall[5] = vecmax(v(xa.h1) - v(xa.t1))
let vceall[6] = vecmax(v(xa.yn) - v(xa.d2))
let vceall[7] = vecmax(v(xa.yp) - v(xa.d2))
let vceall[8] = vecmax(v(xa.yn) - v(xa.h2))
let vceall[9] = vecmax(v(xa.yp) - v(xa.h2))
let vceall[10] = vecmax(v(xa.d2) - v(xa.t2))
let vceall[11] = vecmax(v(xa.h2) - v(xa.t2))
let vceall[12] = vecmax(v(xa.fp) - v(qpa))
let vceall[13] = vecmax(v(xa.fn) - v(qna))
let vce_max = vecmax(vceall)
let vbrall = vector(15)
let vbrall[0] = vecmax(v(xa.d1) - v(xa.yn))
let vbrall[1] = vecmax(v(xa.d1) - v(xa.yp))
let vbrall[2] = vecmax(v(xa.d1) - v(rstpa))
let vbrall[3] = vecmax(v(xa.h1) - v(xa.mp))
let vbrall[4] = vecmax(v(xa.h1) - v(xa.mn))
let vbrall[5] = vecmax(v(xa.t1) - v(ckna))
let vbrall[6] = vecmax(v(xa.t1) - v(ckpa))
let vbrall[7] = vecmax(v(xa.d2) - v(xa.mp))
let vbrall[8] = vecmax(v(xa.d2) - v(xa.mn))
let vbrall[9] = vecmax(v(xa.h2) - v(xa.yp))
let vbrall[10] = vecmax(v(xa.h2) - v(xa.yn))
let vbrall[11] = vecmax(v(xa.t2) - v(ckpa))
let vbrall[12] = vecmax(v(xa.t2) - v(ckna))
let vbrall[13] = vecmax(v(qpa) - v(xa.yp))
let vbrall[14] = vecmax(v(qna) - v(xa.yn))
let vbr_max = vecmax(vbrall)
let vmosall = vector(9)
let vmosall[0] = vecmax(mag(v(xa.t1) - v(nb)))
let vmosall[1] = vecmax(mag(v(xa.t1) - 0))
let vmosall[2] = vecmax(mag(v(nb) - 0))
let vmosall[3] = vecmax(mag(v(xa.t2) - v(nb)))
let vmosall[4] = vecmax(mag(v(xa.t2) - 0))
let vmosall[5] = vecmax(mag(v(xa.sp) - v(nb)))
let vmosall[6] = vecmax(mag(v(xa.sp) - 0))
let vmosall[7] = vecmax(mag(v(xa.sn) - v(nb)))
let vmosall[8] = vecmax(mag(v(xa.sn) - 0))
let vmos_max = vecmax(vmosall)

echo "div2_cml.held_a_v = $&qa_held"
echo "div2_cml.held_b_v = $&qb_held"
echo "div2_cml.first_edge_a = $&edgea"
echo "div2_cml.first_edge_b = $&edgeb"
echo "div2_cml.ck_to_q_a_ps = $&delaya"
echo "div2_cml.ck_to_q_b_ps = $&delayb"
echo "div2_cml.output_shift_ps = $&shift"
echo "div2_cml.high_error_5g_ps = $&dutya"
echo "div2_cml.high_error_2g5_ps = $&dutyc"
echo "div2_cml.high_v = $&qhi"
echo "div2_cml.swing_v = $&swing"
echo "div2_cml.vcc_ma = $&icc"
echo "div2_cml.vce_max_v = $&vce_max"
echo "div2_cml.vbe_reverse_max_v = $&vbr_max"
echo "div2_cml.mos_max_v = $&vmos_max"
.endc
.end
