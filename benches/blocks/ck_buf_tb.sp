ck_buf and ck_buf_lo testbench, 5 GHz into the nine retime latches, 2.5 GHz into a 4:2 stage
.include corner.spice
.include cells/ck_buf.spice
.include cells/ck_buf_lo.spice
.include cells/latch_cml_pk.spice
.include cells/latch_cml.spice
.include cells/mux2_cml.spice
.include models/spiral.spice

.param vhi={vcc-0.86} vlo={vcc-1.16} tedge=20p per=200p thigh=100p

vcc vcc 0 {vcc}
vss vss 0 0
* a dc current source reads zero after optran, so the reference is a flat pwl
iref vcc nb pwl(0 100u 1 100u)
xmb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* 5 GHz source, 50 ohm each side
vsp sp 0 pulse({vlo} {vhi} 100p {tedge} {tedge} {thigh-tedge} {per})
vsn sn 0 pulse({vhi} {vlo} 100p {tedge} {tedge} {thigh-tedge} {per})
rsp sp inp 50
rsn sn inn 50

vdut vcc vccd 0
xdut inp inn outp outn nb vccd vss ck_buf
* differential test current for the output impedance, ac only
izo outp outn dc 0 ac 1

* nine 5 GHz latches holding static data, on alternate clock phases as in the retime chains
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xl1 dp dn outn outp q1p q1n nb vcc vss latch_cml_pk
xl2 dp dn outp outn q2p q2n nb vcc vss latch_cml_pk
xl3 dp dn outn outp q3p q3n nb vcc vss latch_cml_pk
xl4 dp dn outp outn q4p q4n nb vcc vss latch_cml_pk
xl5 dp dn outn outp q5p q5n nb vcc vss latch_cml_pk
xl6 dp dn outp outn q6p q6n nb vcc vss latch_cml_pk
xl7 dp dn outn outp q7p q7n nb vcc vss latch_cml_pk
xl8 dp dn outp outn q8p q8n nb vcc vss latch_cml_pk
xl9 dp dn outn outp q9p q9n nb vcc vss latch_cml_pk
cw1 outp 0 30f
cw2 outn 0 30f

* 2.5 GHz source, 40 ps edges, into ck_buf_lo
vlp lsp 0 pulse({vlo} {vhi} 100p 40p 40p 160p 400p)
vln lsn 0 pulse({vhi} {vlo} 100p 40p 40p 160p 400p)
rlp lsp linp 50
rln lsn linn 50
vlo vcc vccl 0
xlo linp linn loutp loutn nb vccl vss ck_buf_lo

* one 4:2 stage, five latches and a mux on the clock, and 300 um of wire
xm1 dp dn loutn loutp m1p m1n nb vcc vss latch_cml
xm2 dp dn loutp loutn m2p m2n nb vcc vss latch_cml
xm3 dp dn loutn loutp m3p m3n nb vcc vss latch_cml
xm4 dp dn loutp loutn m4p m4n nb vcc vss latch_cml
xm5 dp dn loutn loutp m5p m5n nb vcc vss latch_cml
xm6 dp dn dn dp loutp loutn m6p m6n nb vcc vss mux2_cml
cw3 loutp 0 30f
cw4 loutn 0 30f

.control
* operating point by a 50 ns transient with the sources held: direct iteration of the
* self-heating HBT model ends in NaN and gmin stepping fails at 100 C
optran 0 0 0 10p 50n 0
tran 0.5p 3n

* 5 GHz buffer
meas tran vhi max v(outp) from=2n to=3n
meas tran vlo min v(outp) from=2n to=3n
let v20 = vlo + 0.2 * (vhi - vlo)
let v80 = vlo + 0.8 * (vhi - vlo)
meas tran tr20 when v(outp)=$&v20 rise=1 td=2n
meas tran tr80 when v(outp)=$&v80 rise=1 td=$&tr20
meas tran tf80 when v(outp)=$&v80 fall=1 td=2n
meas tran tf20 when v(outp)=$&v20 fall=1 td=$&tf80
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran tin_r when vin=0 rise=1 td=2n
meas tran tin_f when vin=0 fall=1 td=$&tin_r
meas tran tout_r when vout=0 rise=1 td=$&tin_r
meas tran tout_f when vout=0 fall=1 td=$&tout_r
let swing = vhi - vlo
let rise = (tr80 - tr20) * 1e12
let fall = (tf20 - tf80) * 1e12
let hin = (tin_f - tin_r) * 1e12
let hout = (tout_f - tout_r) * 1e12
let ddist = hout - hin
let delay = (tout_r - tin_r) * 1e12
meas tran idut avg i(vdut) from=2n to=3n
let icc = idut * 1e3

* 2.5 GHz buffer, two periods from 2 ns
meas tran lhi max v(loutp) from=2n to=2.8n
meas tran llo min v(loutp) from=2n to=2.8n
let l20 = llo + 0.2 * (lhi - llo)
let l80 = llo + 0.8 * (lhi - llo)
meas tran lr20 when v(loutp)=$&l20 rise=1 td=2n
meas tran lr80 when v(loutp)=$&l80 rise=1 td=$&lr20
meas tran lf80 when v(loutp)=$&l80 fall=1 td=2n
meas tran lf20 when v(loutp)=$&l20 fall=1 td=$&lf80
let lin = v(linp) - v(linn)
let lout = v(loutp) - v(loutn)
meas tran lin_r when lin=0 rise=1 td=2n
meas tran lin_f when lin=0 fall=1 td=$&lin_r
meas tran lout_r when lout=0 rise=1 td=$&lin_r
meas tran lout_f when lout=0 fall=1 td=$&lout_r
let lswing = lhi - llo
let lrise = (lr80 - lr20) * 1e12
let lfall = (lf20 - lf80) * 1e12
let lddist = (lout_f - lout_r - lin_f + lin_r) * 1e12
let ldelay = (lout_r - lin_r) * 1e12
meas tran ilo avg i(vlo) from=2n to=2.8n
let lcc = ilo * 1e3

* worst npn Vce, reverse Vbe and cascode base-collector forward bias, worst MOS terminal pair, both cells
let vceall = vector(12)
let vceall[0] = vecmax(v(xdut.cn) - v(xdut.xn))
let vceall[1] = vecmax(v(xdut.cp) - v(xdut.xp))
let vceall[2] = vecmax(v(xdut.xn) - v(xdut.tail))
let vceall[3] = vecmax(v(xdut.xp) - v(xdut.tail))
let vceall[4] = vecmax(v(vccd) - v(outp))
let vceall[5] = vecmax(v(vccd) - v(outn))
let vceall[6] = vecmax(v(xlo.cn) - v(xlo.xn))
let vceall[7] = vecmax(v(xlo.cp) - v(xlo.xp))
let vceall[8] = vecmax(v(xlo.xn) - v(xlo.tail))
let vceall[9] = vecmax(v(xlo.xp) - v(xlo.tail))
let vceall[10] = vecmax(v(vccl) - v(loutp))
let vceall[11] = vecmax(v(vccl) - v(loutn))
let vce_max = vecmax(vceall)
let vceminall = vector(6)
let vceminall[0] = vecmin(v(xdut.xn) - v(xdut.tail))
let vceminall[1] = vecmin(v(xdut.xp) - v(xdut.tail))
let vceminall[2] = vecmin(v(xdut.cn) - v(xdut.xn))
let vceminall[3] = vecmin(v(xlo.xn) - v(xlo.tail))
let vceminall[4] = vecmin(v(xlo.xp) - v(xlo.tail))
let vceminall[5] = vecmin(v(xlo.cn) - v(xlo.xn))
let vce_min = vecmin(vceminall)
let vbrall = vector(12)
let vbrall[0] = vecmax(v(xdut.tail) - v(inp))
let vbrall[1] = vecmax(v(xdut.tail) - v(inn))
let vbrall[2] = vecmax(v(xdut.xn) - v(xdut.vcb))
let vbrall[3] = vecmax(v(xdut.xp) - v(xdut.vcb))
let vbrall[4] = vecmax(v(outp) - v(xdut.cp))
let vbrall[5] = vecmax(v(outn) - v(xdut.cn))
let vbrall[6] = vecmax(v(xlo.tail) - v(linp))
let vbrall[7] = vecmax(v(xlo.tail) - v(linn))
let vbrall[8] = vecmax(v(xlo.xn) - v(xlo.vcb))
let vbrall[9] = vecmax(v(xlo.xp) - v(xlo.vcb))
let vbrall[10] = vecmax(v(loutp) - v(xlo.cp))
let vbrall[11] = vecmax(v(loutn) - v(xlo.cn))
let vbr_max = vecmax(vbrall)
let vbcall = vector(8)
let vbcall[0] = vecmax(v(xdut.vcb) - v(xdut.cn))
let vbcall[1] = vecmax(v(xdut.vcb) - v(xdut.cp))
let vbcall[2] = vecmax(v(inp) - v(xdut.xn))
let vbcall[3] = vecmax(v(inn) - v(xdut.xp))
let vbcall[4] = vecmax(v(xlo.vcb) - v(xlo.cn))
let vbcall[5] = vecmax(v(xlo.vcb) - v(xlo.cp))
let vbcall[6] = vecmax(v(linp) - v(xlo.xn))
let vbcall[7] = vecmax(v(linn) - v(xlo.xp))
let vbc_max = vecmax(vbcall)
let vmosall = vector(14)
let vmosall[0] = vecmax(mag(v(xdut.tail) - v(nb)))
let vmosall[1] = vecmax(mag(v(xdut.tail) - 0))
let vmosall[2] = vecmax(mag(v(nb) - 0))
let vmosall[3] = vecmax(mag(v(xdut.sp) - v(nb)))
let vmosall[4] = vecmax(mag(v(xdut.sp) - 0))
let vmosall[5] = vecmax(mag(v(xdut.sn) - v(nb)))
let vmosall[6] = vecmax(mag(v(xdut.sn) - 0))
let vmosall[7] = vecmax(mag(v(xlo.tail) - v(nb)))
let vmosall[8] = vecmax(mag(v(xlo.tail) - 0))
let vmosall[9] = vecmax(mag(v(xlo.sp) - v(nb)))
let vmosall[10] = vecmax(mag(v(xlo.sp) - 0))
let vmosall[11] = vecmax(mag(v(xlo.sn) - v(nb)))
let vmosall[12] = vecmax(mag(v(xlo.sn) - 0))
let vmosall[13] = vecmax(mag(v(nb) - 0))
let vmos_max = vecmax(vmosall)

echo "ck_buf.swing_v = $&swing"
echo "ck_buf.high_v = $&vhi"
echo "ck_buf.rise_ps = $&rise"
echo "ck_buf.fall_ps = $&fall"
echo "ck_buf.delay_ps = $&delay"
echo "ck_buf.high_time_in_ps = $&hin"
echo "ck_buf.high_time_out_ps = $&hout"
echo "ck_buf.duty_distortion_ps = $&ddist"
echo "ck_buf.vcc_ma = $&icc"
echo "ck_buf_lo.swing_v = $&lswing"
echo "ck_buf_lo.high_v = $&lhi"
echo "ck_buf_lo.rise_ps = $&lrise"
echo "ck_buf_lo.fall_ps = $&lfall"
echo "ck_buf_lo.delay_ps = $&ldelay"
echo "ck_buf_lo.duty_distortion_ps = $&lddist"
echo "ck_buf_lo.vcc_ma = $&lcc"
echo "ck_buf.vce_max_v = $&vce_max"
echo "ck_buf.vce_min_v = $&vce_min"
echo "ck_buf.vbe_reverse_max_v = $&vbr_max"
echo "ck_buf.vbc_forward_max_v = $&vbc_max"
echo "ck_buf.mos_max_v = $&vmos_max"

* output impedance with the inputs balanced, where the pair's gain is highest
let vmid = v(vccd)[0] - 1.01
set vmidval = "$&vmid"
alter @vsp[pulse] = [ $vmidval $vmidval 0 20p 20p 80p 200p ]
alter @vsn[pulse] = [ $vmidval $vmidval 0 20p 20p 80p 200p ]
op
let vin_op = v(inp) - v(inn)
let vout_op = v(outp) - v(outn)
set vinop = "$&vin_op"
set voutop = "$&vout_op"
ac dec 20 1meg 50g
let zre = real(v(outn) - v(outp))
meas ac zre_min min zre
meas ac zre_dc find zre at=1meg

echo "ck_buf.zout_input_v = $vinop"
echo "ck_buf.zout_output_v = $voutop"
echo "ck_buf.zout_re_dc_ohm = $&zre_dc"
echo "ck_buf.zout_re_min_ohm = $&zre_min"
.endc
.end
