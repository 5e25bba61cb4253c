ck_dcc testbench, 45/55 clock against duty code
.include corner.spice
.include cells/ck_dcc.spice
.include cells/ck_buf.spice

* 5 GHz, high for 90 ps of 200 ps, 20-80 % in 20 ps, 1.2 V peak-to-peak differential open circuit
.param code=0 count=0 tedge=33p per=200p thigh=90p
.param ucode={code < 0 ? code + 64 : code}
.param b0={floor(ucode/1) - 2*floor(ucode/2)} b1={floor(ucode/2) - 2*floor(ucode/4)}
.param b2={floor(ucode/4) - 2*floor(ucode/8)} b3={floor(ucode/8) - 2*floor(ucode/16)}
.param b4={floor(ucode/16) - 2*floor(ucode/32)} b5={floor(ucode/32) - 2*floor(ucode/64)}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
iref vcc nb 100u
xmb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* count=1 holds the clock low and steps the code through all 64 values, one a nanosecond
vsp sp 0 pulse(1.2 {1.8-0.6*count} 100p {tedge} {tedge} {thigh-tedge} {per})
vsn sn 0 pulse(1.8 {1.2+0.6*count} 100p {tedge} {tedge} {thigh-tedge} {per})
rsp sp ckinp 50
rsn sn ckinn 50

* duty code from 1.2 V logic
vc0 c0 k0 {b0*vdd*(1-count)}
vk0 k0 0 pulse(0 {vdd*count} 1n 20p 20p 1n 2n)
vc1 c1 k1 {b1*vdd*(1-count)}
vk1 k1 0 pulse(0 {vdd*count} 2n 20p 20p 2n 4n)
vc2 c2 k2 {b2*vdd*(1-count)}
vk2 k2 0 pulse(0 {vdd*count} 4n 20p 20p 4n 8n)
vc3 c3 k3 {b3*vdd*(1-count)}
vk3 k3 0 pulse(0 {vdd*count} 8n 20p 20p 8n 16n)
vc4 c4 k4 {b4*vdd*(1-count)}
vk4 k4 0 pulse(0 {vdd*count} 16n 20p 20p 16n 32n)
vc5 c5 k5 {b5*vdd*(1-count)}
vk5 k5 0 pulse(0 {vdd*count} 32n 20p 20p 32n 64n)
rc0 c0 dc0 1k
rc1 c1 dc1 1k
rc2 c2 dc2 1k
rc3 c3 dc3 1k
rc4 c4 dc4 1k
rc5 c5 dc5 1k

vdut vcc vccd 0
xdut ckinp ckinn ckp ckn dc0 dc1 dc2 dc3 dc4 dc5 nb vccd vdd vss ck_dcc

* two ck_buf inputs, each buffer with its latch load lumped, and 100 um of wire
xb1 ckp ckn o1p o1n nb vcc vss ck_buf
xb2 ckp ckn o2p o2n nb vcc vss ck_buf
co1 o1p 0 250f
co2 o1n 0 250f
co3 o2p 0 250f
co4 o2n 0 250f
cw1 ckp 0 10f
cw2 ckn 0 10f

.control
set num_threads=1
setplot const
let errs = vector(7)

* input-stage offset at every code with the clock held low, in code order from -32
* each run finds its operating point by a 50 ns transient with the sources held: direct
* iteration of the self-heating HBT model ends in NaN and gmin stepping fails at 100 C
alterparam count=1
reset
optran 0 0 0 10p 50n 0
tran 10p 64n 0 50p

* worst npn Vce and reverse Vbe, worst MOS terminal pair, over all codes
let vceall = vector(9)
let vceall[0] = vecmax(v(xdut.an) - v(xdut.xn))
let vceall[1] = vecmax(v(xdut.ap) - v(xdut.xp))
let vceall[2] = vecmax(v(xdut.xn) - v(xdut.ta))
let vceall[3] = vecmax(v(xdut.xp) - v(xdut.ta))
let vceall[4] = vecmax(v(vccd) - v(xdut.g1))
let vceall[5] = vecmax(v(xdut.bn) - v(xdut.eb))
let vceall[6] = vecmax(v(xdut.bp) - v(xdut.eb))
let vceall[7] = vecmax(v(vccd) - v(ckp))
let vceall[8] = vecmax(v(vccd) - v(ckn))
let vce_max = vecmax(vceall)
let vbrall = vector(9)
let vbrall[0] = vecmax(v(xdut.xn) - v(xdut.vcb))
let vbrall[1] = vecmax(v(xdut.xp) - v(xdut.vcb))
let vbrall[2] = vecmax(v(xdut.ta) - v(ckinp))
let vbrall[3] = vecmax(v(xdut.ta) - v(ckinn))
let vbrall[4] = vecmax(v(xdut.g1) - v(vccd))
let vbrall[5] = vecmax(v(xdut.eb) - v(xdut.ap))
let vbrall[6] = vecmax(v(xdut.eb) - v(xdut.an))
let vbrall[7] = vecmax(v(ckp) - v(xdut.bp))
let vbrall[8] = vecmax(v(ckn) - v(xdut.bn))
let vbr_max = vecmax(vbrall)
let vmosall = vector(45)
let vmosall[0] = vecmax(mag(v(xdut.ta) - v(nb)))
let vmosall[1] = vecmax(mag(v(xdut.ta) - 0))
let vmosall[2] = vecmax(mag(v(nb) - 0))
let vmosall[3] = vecmax(mag(v(xdut.gs) - v(nb)))
let vmosall[4] = vecmax(mag(v(xdut.gs) - 0))
let vmosall[5] = vecmax(mag(v(xdut.dp) - v(nb)))
let vmosall[6] = vecmax(mag(v(xdut.dp) - 0))
let vmosall[7] = vecmax(mag(v(xdut.dn) - v(nb)))
let vmosall[8] = vecmax(mag(v(xdut.dn) - 0))
let vmosall[9] = vecmax(mag(v(xdut.dp) - v(xdut.s0)))
let vmosall[10] = vecmax(mag(v(nb) - v(xdut.s0)))
let vmosall[11] = vecmax(mag(v(xdut.s0) - 0))
let vmosall[12] = vecmax(mag(v(xdut.s0) - v(dc0)))
let vmosall[13] = vecmax(mag(v(dc0) - 0))
let vmosall[14] = vecmax(mag(v(xdut.dp) - v(xdut.s1)))
let vmosall[15] = vecmax(mag(v(nb) - v(xdut.s1)))
let vmosall[16] = vecmax(mag(v(xdut.s1) - 0))
let vmosall[17] = vecmax(mag(v(xdut.s1) - v(dc1)))
let vmosall[18] = vecmax(mag(v(dc1) - 0))
let vmosall[19] = vecmax(mag(v(xdut.dp) - v(xdut.s2)))
let vmosall[20] = vecmax(mag(v(nb) - v(xdut.s2)))
let vmosall[21] = vecmax(mag(v(xdut.s2) - 0))
let vmosall[22] = vecmax(mag(v(xdut.s2) - v(dc2)))
let vmosall[23] = vecmax(mag(v(dc2) - 0))
let vmosall[24] = vecmax(mag(v(xdut.dp) - v(xdut.s3)))
let vmosall[25] = vecmax(mag(v(nb) - v(xdut.s3)))
let vmosall[26] = vecmax(mag(v(xdut.s3) - 0))
let vmosall[27] = vecmax(mag(v(xdut.s3) - v(dc3)))
let vmosall[28] = vecmax(mag(v(dc3) - 0))
let vmosall[29] = vecmax(mag(v(xdut.dp) - v(xdut.s4)))
let vmosall[30] = vecmax(mag(v(nb) - v(xdut.s4)))
let vmosall[31] = vecmax(mag(v(xdut.s4) - 0))
let vmosall[32] = vecmax(mag(v(xdut.s4) - v(dc4)))
let vmosall[33] = vecmax(mag(v(dc4) - 0))
let vmosall[34] = vecmax(mag(v(xdut.dn) - v(xdut.s5)))
let vmosall[35] = vecmax(mag(v(nb) - v(xdut.s5)))
let vmosall[36] = vecmax(mag(v(xdut.s5) - 0))
let vmosall[37] = vecmax(mag(v(xdut.s5) - v(dc5)))
let vmosall[38] = vecmax(mag(v(dc5) - 0))
let vmosall[39] = vecmax(mag(v(xdut.tb) - v(nb)))
let vmosall[40] = vecmax(mag(v(xdut.tb) - 0))
let vmosall[41] = vecmax(mag(v(xdut.fp) - v(nb)))
let vmosall[42] = vecmax(mag(v(xdut.fp) - 0))
let vmosall[43] = vecmax(mag(v(xdut.fn) - v(nb)))
let vmosall[44] = vecmax(mag(v(xdut.fn) - 0))
let vmos_max = vecmax(vmosall)
let vbcall = vector(4)
let vbcall[0] = vecmax(v(xdut.vcb) - v(xdut.an))
let vbcall[1] = vecmax(v(xdut.vcb) - v(xdut.ap))
let vbcall[2] = vecmax(v(ckinp) - v(xdut.xn))
let vbcall[3] = vecmax(v(ckinn) - v(xdut.xp))
let vbc_max = vecmax(vbcall)
set vcec = "$&vce_max"
set vbcc = "$&vbc_max"
set vbrc = "$&vbr_max"
set vmosc = "$&vmos_max"

let vofs = v(xdut.ap) - v(xdut.an)
linearize vofs
let offset = vector(64)
foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let i = $u + 32 - 64 * floor(($u + 32) / 64)
  set iv = "$&i"
  let offset[$iv] = vofs[100 * $u + 90]
end
let nonmono = 0
let k = 0
while k < 63
  if offset[k + 1] <= offset[k]
    let nonmono = nonmono + 1
  end
  let k = k + 1
end
let step_mv = (offset[63] - offset[0]) / 63 * 1e3
set nonmonoval = "$&nonmono"
set stepmvval = "$&step_mv"
alterparam count=0

* high time at the output against code
set k = 0
foreach c -32 -16 -8 0 8 16 31
  alterparam code=$c
  reset
  optran 0 0 0 10p 50n 0
  tran 0.5p 2.6n
  let vin = v(ckinp) - v(ckinn)
  let vout = v(ckp) - v(ckn)
  meas tran ri when vin=0 rise=1 td=1.8n
  meas tran fi when vin=0 fall=1 td=$&ri
  meas tran ro when vout=0 rise=1 td=1.8n
  meas tran fo when vout=0 fall=1 td=$&ro
  let hin = (fi - ri) * 1e12
  let e = (fo - ro) * 1e12 - 100
  set hinval = "$&hin"
  set ev = "$&e"
  echo "ck_dcc.high_error_ps_code$c = $ev"
  setplot const
  let errs[$k] = $ev
  let kk = $k + 1
  set k = "$&kk"
end

* code that brings the input to 50/50, interpolated in the sweep, then run there
setplot const
let codes = vector(7)
let codes[0] = -32
let codes[1] = -16
let codes[2] = -8
let codes[3] = 0
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let slope = (errs[4] - errs[2]) / 16
set slopeval = "$&slope"
let best = 0
let k = 0
while k < 6
  if errs[k] <= 0
    if errs[k + 1] > 0
      let best = codes[k] + (codes[k + 1] - codes[k]) * (0 - errs[k]) / (errs[k + 1] - errs[k])
    end
  end
  let k = k + 1
end
let pick = floor(best + 0.5)
set pickval = "$&pick"
alterparam code=$pickval
reset
optran 0 0 0 10p 50n 0
tran 0.5p 2.6n
let vout = v(ckp) - v(ckn)
meas tran ro2 when vout=0 rise=1 td=1.8n
meas tran fo2 when vout=0 fall=1 td=$&ro2
meas tran idut avg i(vdut) from=1.8n to=2.6n
let residual = (fo2 - ro2) * 1e12 - 100
let icc = idut * 1e3
meas tran vhi max v(ckp) from=1.8n to=2.6n
meas tran vlo min v(ckp) from=1.8n to=2.6n
let swing = vhi - vlo

* the same with the clock running at the chosen code, and the larger of the two
let vceall = vector(9)
let vceall[0] = vecmax(v(xdut.an) - v(xdut.xn))
let vceall[1] = vecmax(v(xdut.ap) - v(xdut.xp))
let vceall[2] = vecmax(v(xdut.xn) - v(xdut.ta))
let vceall[3] = vecmax(v(xdut.xp) - v(xdut.ta))
let vceall[4] = vecmax(v(vccd) - v(xdut.g1))
let vceall[5] = vecmax(v(xdut.bn) - v(xdut.eb))
let vceall[6] = vecmax(v(xdut.bp) - v(xdut.eb))
let vceall[7] = vecmax(v(vccd) - v(ckp))
let vceall[8] = vecmax(v(vccd) - v(ckn))
let vce_max = vecmax(vceall)
let vbrall = vector(9)
let vbrall[0] = vecmax(v(xdut.xn) - v(xdut.vcb))
let vbrall[1] = vecmax(v(xdut.xp) - v(xdut.vcb))
let vbrall[2] = vecmax(v(xdut.ta) - v(ckinp))
let vbrall[3] = vecmax(v(xdut.ta) - v(ckinn))
let vbrall[4] = vecmax(v(xdut.g1) - v(vccd))
let vbrall[5] = vecmax(v(xdut.eb) - v(xdut.ap))
let vbrall[6] = vecmax(v(xdut.eb) - v(xdut.an))
let vbrall[7] = vecmax(v(ckp) - v(xdut.bp))
let vbrall[8] = vecmax(v(ckn) - v(xdut.bn))
let vbr_max = vecmax(vbrall)
let vmosall = vector(45)
let vmosall[0] = vecmax(mag(v(xdut.ta) - v(nb)))
let vmosall[1] = vecmax(mag(v(xdut.ta) - 0))
let vmosall[2] = vecmax(mag(v(nb) - 0))
let vmosall[3] = vecmax(mag(v(xdut.gs) - v(nb)))
let vmosall[4] = vecmax(mag(v(xdut.gs) - 0))
let vmosall[5] = vecmax(mag(v(xdut.dp) - v(nb)))
let vmosall[6] = vecmax(mag(v(xdut.dp) - 0))
let vmosall[7] = vecmax(mag(v(xdut.dn) - v(nb)))
let vmosall[8] = vecmax(mag(v(xdut.dn) - 0))
let vmosall[9] = vecmax(mag(v(xdut.dp) - v(xdut.s0)))
let vmosall[10] = vecmax(mag(v(nb) - v(xdut.s0)))
let vmosall[11] = vecmax(mag(v(xdut.s0) - 0))
let vmosall[12] = vecmax(mag(v(xdut.s0) - v(dc0)))
let vmosall[13] = vecmax(mag(v(dc0) - 0))
let vmosall[14] = vecmax(mag(v(xdut.dp) - v(xdut.s1)))
let vmosall[15] = vecmax(mag(v(nb) - v(xdut.s1)))
let vmosall[16] = vecmax(mag(v(xdut.s1) - 0))
let vmosall[17] = vecmax(mag(v(xdut.s1) - v(dc1)))
let vmosall[18] = vecmax(mag(v(dc1) - 0))
let vmosall[19] = vecmax(mag(v(xdut.dp) - v(xdut.s2)))
let vmosall[20] = vecmax(mag(v(nb) - v(xdut.s2)))
let vmosall[21] = vecmax(mag(v(xdut.s2) - 0))
let vmosall[22] = vecmax(mag(v(xdut.s2) - v(dc2)))
let vmosall[23] = vecmax(mag(v(dc2) - 0))
let vmosall[24] = vecmax(mag(v(xdut.dp) - v(xdut.s3)))
let vmosall[25] = vecmax(mag(v(nb) - v(xdut.s3)))
let vmosall[26] = vecmax(mag(v(xdut.s3) - 0))
let vmosall[27] = vecmax(mag(v(xdut.s3) - v(dc3)))
let vmosall[28] = vecmax(mag(v(dc3) - 0))
let vmosall[29] = vecmax(mag(v(xdut.dp) - v(xdut.s4)))
let vmosall[30] = vecmax(mag(v(nb) - v(xdut.s4)))
let vmosall[31] = vecmax(mag(v(xdut.s4) - 0))
let vmosall[32] = vecmax(mag(v(xdut.s4) - v(dc4)))
let vmosall[33] = vecmax(mag(v(dc4) - 0))
let vmosall[34] = vecmax(mag(v(xdut.dn) - v(xdut.s5)))
let vmosall[35] = vecmax(mag(v(nb) - v(xdut.s5)))
let vmosall[36] = vecmax(mag(v(xdut.s5) - 0))
let vmosall[37] = vecmax(mag(v(xdut.s5) - v(dc5)))
let vmosall[38] = vecmax(mag(v(dc5) - 0))
let vmosall[39] = vecmax(mag(v(xdut.tb) - v(nb)))
let vmosall[40] = vecmax(mag(v(xdut.tb) - 0))
let vmosall[41] = vecmax(mag(v(xdut.fp) - v(nb)))
let vmosall[42] = vecmax(mag(v(xdut.fp) - 0))
let vmosall[43] = vecmax(mag(v(xdut.fn) - v(nb)))
let vmosall[44] = vecmax(mag(v(xdut.fn) - 0))
let vmos_max = vecmax(vmosall)

let vbcall = vector(4)
let vbcall[0] = vecmax(v(xdut.vcb) - v(xdut.an))
let vbcall[1] = vecmax(v(xdut.vcb) - v(xdut.ap))
let vbcall[2] = vecmax(v(ckinp) - v(xdut.xn))
let vbcall[3] = vecmax(v(ckinn) - v(xdut.xp))
let vbc_max = vecmax(vbcall)
let vce_max = 0.5 * (vce_max + $vcec + mag(vce_max - $vcec))
let vbc_max = 0.5 * (vbc_max + $vbcc + mag(vbc_max - $vbcc))
let vbr_max = 0.5 * (vbr_max + $vbrc + mag(vbr_max - $vbrc))
let vmos_max = 0.5 * (vmos_max + $vmosc + mag(vmos_max - $vmosc))

echo "ck_dcc.input_high_time_ps = $hinval"
echo "ck_dcc.step_ps = $slopeval"
echo "ck_dcc.offset_step_mv = $stepmvval"
echo "ck_dcc.nonmonotonic_steps = $nonmonoval"
echo "ck_dcc.code_5050 = $pickval"
echo "ck_dcc.residual_ps = $&residual"
echo "ck_dcc.high_v = $&vhi"
echo "ck_dcc.swing_v = $&swing"
echo "ck_dcc.vcc_ma = $&icc"
echo "ck_dcc.vce_max_v = $&vce_max"
echo "ck_dcc.vbe_reverse_max_v = $&vbr_max"
echo "ck_dcc.vbc_forward_max_v = $&vbc_max"
echo "ck_dcc.mos_max_v = $&vmos_max"
.endc
.end
