ck_buf testbench, 5 GHz clock into twelve latch_cml_pk clock inputs and 200 um of wire
.include corner.spice
.include cells/ck_buf.spice
.include cells/latch_cml_pk.spice
.include models/spiral.spice

.param vhi={vcc-0.86} vlo={vcc-1.16} tedge=20p per=200p thigh=100p

vcc vcc 0 {vcc}
vss vss 0 0
iref vcc nb 100u
xmb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* clock source, 50 ohm each side
vsp sp 0 pulse({vlo} {vhi} 100p {tedge} {tedge} {thigh-tedge} {per})
vsn sn 0 pulse({vhi} {vlo} 100p {tedge} {tedge} {thigh-tedge} {per})
xrsp sp inp vss rppd w=2e-6 l=0.128e-6 m=1 b=0
xrsn sn inn vss rppd w=2e-6 l=0.128e-6 m=1 b=0

vdut vcc vccd 0
xdut inp inn outp outn nb vccd vss ck_buf

* twelve 5 GHz latches holding static data
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}
xl1 dp dn outp outn q1p q1n nb vcc vss latch_cml_pk
xl2 dp dn outp outn q2p q2n nb vcc vss latch_cml_pk
xl3 dp dn outp outn q3p q3n nb vcc vss latch_cml_pk
xl4 dp dn outp outn q4p q4n nb vcc vss latch_cml_pk
xl5 dp dn outp outn q5p q5n nb vcc vss latch_cml_pk
xl6 dp dn outp outn q6p q6n nb vcc vss latch_cml_pk
xl7 dp dn outp outn q7p q7n nb vcc vss latch_cml_pk
xl8 dp dn outp outn q8p q8n nb vcc vss latch_cml_pk
xl9 dp dn outp outn q9p q9n nb vcc vss latch_cml_pk
xl10 dp dn outp outn q10p q10n nb vcc vss latch_cml_pk
xl11 dp dn outp outn q11p q11n nb vcc vss latch_cml_pk
xl12 dp dn outp outn q12p q12n nb vcc vss latch_cml_pk
* the twelve clock inputs measure about 150 fF a side in ac analysis; 60 fF more brings
* each side to the 250 fF of the clock net with its 200 um of wire
cw1 outp 0 20f
cw2 outn 0 20f
cx1 outp 0 60f
cx2 outn 0 60f

.control
set num_threads=1
* operating point by a 50 ns transient with the sources held: direct iteration of the
* self-heating HBT model ends in NaN and gmin stepping fails at 100 C
optran 0 0 0 10p 50n 0
tran 0.5p 3n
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

* worst npn Vce and reverse Vbe, worst MOS terminal pair, whole run
let vceall = vector(8)
let vceall[0] = vecmax(v(xdut.cn) - v(xdut.xn))
let vceall[1] = vecmax(v(xdut.cp) - v(xdut.xp))
let vceall[2] = vecmax(v(xdut.xn) - v(xdut.tail))
let vceall[3] = vecmax(v(xdut.xp) - v(xdut.tail))
let vceall[4] = vecmax(v(vccd) - v(outp))
let vceall[5] = vecmax(v(vccd) - v(outn))
let vceall[6] = vecmax(v(outp) - v(xdut.ep))
let vceall[7] = vecmax(v(outn) - v(xdut.en))
let vce_max = vecmax(vceall)
let vbrall = vector(8)
let vbrall[0] = vecmax(v(xdut.xn) - v(vccd))
let vbrall[1] = vecmax(v(xdut.xp) - v(vccd))
let vbrall[2] = vecmax(v(xdut.tail) - v(inp))
let vbrall[3] = vecmax(v(xdut.tail) - v(inn))
let vbrall[4] = vecmax(v(outp) - v(xdut.cp))
let vbrall[5] = vecmax(v(outn) - v(xdut.cn))
let vbrall[6] = vecmax(v(xdut.ep) - v(outn))
let vbrall[7] = vecmax(v(xdut.en) - v(outp))
let vbr_max = vecmax(vbrall)
let vmosall = vector(11)
let vmosall[0] = vecmax(mag(v(xdut.tail) - v(nb)))
let vmosall[1] = vecmax(mag(v(xdut.tail) - 0))
let vmosall[2] = vecmax(mag(v(nb) - 0))
let vmosall[3] = vecmax(mag(v(xdut.sp) - v(nb)))
let vmosall[4] = vecmax(mag(v(xdut.sp) - 0))
let vmosall[5] = vecmax(mag(v(xdut.sn) - v(nb)))
let vmosall[6] = vecmax(mag(v(xdut.sn) - 0))
let vmosall[7] = vecmax(mag(v(xdut.ep) - v(nb)))
let vmosall[8] = vecmax(mag(v(xdut.ep) - 0))
let vmosall[9] = vecmax(mag(v(xdut.en) - v(nb)))
let vmosall[10] = vecmax(mag(v(xdut.en) - 0))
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
echo "ck_buf.vce_max_v = $&vce_max"
echo "ck_buf.vbe_reverse_max_v = $&vbr_max"
echo "ck_buf.mos_max_v = $&vmos_max"
.endc
.end
