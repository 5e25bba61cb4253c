dcd_avg testbench, a ck_buf into nine retime latches tapped by the detector, two duties and both chop states
.include corner.spice
.include cells/ck_buf.spice
.include cells/latch_cml_pk.spice
.include cells/dcd_avg.spice
.include models/spiral.spice

.param vhi={vcc-0.86} vlo={vcc-1.16} tedge=20p per=200p
.param tlow=96p thigh=104p
* segment 0 has the tap open, segments 1 to 4 are 48 %, 52 %, 48 %, 52 % with chop low, low, high, high;
* boundaries fall where both clocks are low
.param t0=2.66n tseg=2.4n tforce=1.2n
.param fap1={0.85*(vcc-0.16)} fap2={fap1} fap3={fap1} fap4={fap1}
.param fan1={fap1} fan2={fap1} fan3={fap1} fan4={fap1}
.param fop1={0.298*(vcc-0.16)} fop2={fop1} fop3={fop1} fop4={fop1}
.param fon1={fop1} fon2={fop1} fon3={fop1} fon4={fop1}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
* a dc current source reads zero after optran, so the reference is a flat pwl
iref vcc nb pwl(0 100u 1 100u)
xmb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* 5 GHz source, 50 ohm each side, duty picked by sel between two pulse trains
vca ca 0 pulse({vlo} {vhi} 100p {tedge} {tedge} {tlow-tedge} {per})
vcb cb 0 pulse({vlo} {vhi} 100p {tedge} {tedge} {thigh-tedge} {per})
vsel sel 0 pwl(0 0 {t0+tseg-5p} 0 {t0+tseg+5p} 1 {t0+2*tseg-5p} 1 {t0+2*tseg+5p} 0 {t0+3*tseg-5p} 0 {t0+3*tseg+5p} 1)
bsp sp 0 v = v(ca) * (1 - v(sel)) + v(cb) * v(sel)
bsn sn 0 v = {vhi+vlo} - v(sp)
rsp sp inp 50
rsn sn inn 50

vbuf vcc vccb 0
xbuf inp inn outp outn nb vccb vss ck_buf

* nine 5 GHz latches holding static data, as on cklp and ckln in the lane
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

* tap, open in segment 0 with the detector's inputs held at the clock's mid level
.model swtap sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
vtap ctap 0 pwl(0 0 {t0-60p} 0 {t0-50p} 1)
btapoff ctapoff 0 v = 1 - v(ctap)
vhold hold 0 {vcc-1.01}
stp outp tapp ctap 0 swtap
stn outn tapn ctap 0 swtap
shp hold tapp ctapoff 0 swtap
shn hold tapn ctapoff 0 swtap

vchop chop 0 pwl(0 0 {t0+2*tseg-50p} 0 {t0+2*tseg+50p} {vdd})
vdcdcc vcc vccd 0
vdcddd vdd vddd 0
xdut tapp tapn chop avp avn nb vccd vddd vss dcd_avg
* comparator input, tens of fF of gate
cinp avp 0 30f
cinn avn 0 30f
* a 0.4 % low divider on the p side, about 2 mV of offset, to show it reversing with chop against the signal
rmis avp 0 14.5meg

* the RC nodes are forced for tforce at the start of each segment, to the settled values that the
* first pass finds, so each case needs a few ns instead of the 70 ns the two poles take to settle
.model swf sw vt=0.5 vh=0.1 ron=10 roff=1e12
vforce cf 0 pwl(0 0 {t0} 0 {t0+10p} 1 {t0+tforce} 1 {t0+tforce+10p} 0 {t0+1*tseg} 0 {t0+1*tseg+10p} 1 {t0+1*tseg+tforce} 1 {t0+1*tseg+tforce+10p} 0 {t0+2*tseg} 0 {t0+2*tseg+10p} 1 {t0+2*tseg+tforce} 1 {t0+2*tseg+tforce+10p} 0 {t0+3*tseg} 0 {t0+3*tseg+10p} 1 {t0+3*tseg+tforce} 1 {t0+3*tseg+tforce+10p} 0)
vfap fap 0 pwl(0 {fap1} {t0+1*tseg-5p} {fap1} {t0+1*tseg+5p} {fap2} {t0+2*tseg-5p} {fap2} {t0+2*tseg+5p} {fap3} {t0+3*tseg-5p} {fap3} {t0+3*tseg+5p} {fap4})
sfap xdut.ap fap cf 0 swf
vfan fan 0 pwl(0 {fan1} {t0+1*tseg-5p} {fan1} {t0+1*tseg+5p} {fan2} {t0+2*tseg-5p} {fan2} {t0+2*tseg+5p} {fan3} {t0+3*tseg-5p} {fan3} {t0+3*tseg+5p} {fan4})
sfan xdut.an fan cf 0 swf
vfavp favp 0 pwl(0 {fop1} {t0+1*tseg-5p} {fop1} {t0+1*tseg+5p} {fop2} {t0+2*tseg-5p} {fop2} {t0+2*tseg+5p} {fop3} {t0+3*tseg-5p} {fop3} {t0+3*tseg+5p} {fop4})
sfavp avp favp cf 0 swf
vfavn favn 0 pwl(0 {fon1} {t0+1*tseg-5p} {fon1} {t0+1*tseg+5p} {fon2} {t0+2*tseg-5p} {fon2} {t0+2*tseg+5p} {fon3} {t0+3*tseg-5p} {fon3} {t0+3*tseg+5p} {fon4})
sfavn avn favn cf 0 swf

.control
set num_threads=1

* operating point by a transient with the sources held, as in ck_buf_tb, long enough for the two poles to settle
optran 0 0 0 10p 300n 0

* first pass: the selector's mean output in each segment, the clock's edges with the tap open and closed
tran 1p 12.26n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let rap = v(xdut.ap)[0] / v(xdut.selp)[0]
let ran = v(xdut.an)[0] / v(xdut.seln)[0]
let rop = v(avp)[0] / v(xdut.selp)[0]
let ron = v(avn)[0] / v(xdut.seln)[0]
meas tran open_hi max v(outp) from=1.6e-09 to=2.6e-09
meas tran open_lo min v(outp) from=1.6e-09 to=2.6e-09
let open_20 = open_lo + 0.2 * (open_hi - open_lo)
let open_80 = open_lo + 0.8 * (open_hi - open_lo)
meas tran open_r20 when v(outp)=$&open_20 rise=1 td=1.6e-09
meas tran open_r80 when v(outp)=$&open_80 rise=1 td=$&open_r20
meas tran open_f80 when v(outp)=$&open_80 fall=1 td=1.6e-09
meas tran open_f20 when v(outp)=$&open_20 fall=1 td=$&open_f80
meas tran open_inr when vin=0 rise=1 td=1.6e-09
meas tran open_outr when vout=0 rise=1 td=$&open_inr
meas tran open_outf when vout=0 fall=1 td=$&open_outr
let open_rise = (open_r80 - open_r20) * 1e12
let open_fall = (open_f20 - open_f80) * 1e12
let open_delay = (open_outr - open_inr) * 1e12
let open_high = (open_outf - open_outr) * 1e12
let open_swing = open_hi - open_lo
meas tran tap_hi max v(outp) from=3.86e-09 to=4.86e-09
meas tran tap_lo min v(outp) from=3.86e-09 to=4.86e-09
let tap_20 = tap_lo + 0.2 * (tap_hi - tap_lo)
let tap_80 = tap_lo + 0.8 * (tap_hi - tap_lo)
meas tran tap_r20 when v(outp)=$&tap_20 rise=1 td=3.86e-09
meas tran tap_r80 when v(outp)=$&tap_80 rise=1 td=$&tap_r20
meas tran tap_f80 when v(outp)=$&tap_80 fall=1 td=3.86e-09
meas tran tap_f20 when v(outp)=$&tap_20 fall=1 td=$&tap_f80
meas tran tap_inr when vin=0 rise=1 td=3.86e-09
meas tran tap_outr when vout=0 rise=1 td=$&tap_inr
meas tran tap_outf when vout=0 fall=1 td=$&tap_outr
let tap_rise = (tap_r80 - tap_r20) * 1e12
let tap_fall = (tap_f20 - tap_f80) * 1e12
let tap_delay = (tap_outr - tap_inr) * 1e12
let tap_high = (tap_outf - tap_outr) * 1e12
let tap_swing = tap_hi - tap_lo
meas tran msp1 avg v(xdut.selp) from=3.86e-09 to=4.86e-09
meas tran msn1 avg v(xdut.seln) from=3.86e-09 to=4.86e-09
let fap1 = rap * msp1
let fan1 = ran * msn1
let fop1 = rop * msp1
let fon1 = ron * msn1
let msd1 = (msp1 - msn1) * 1e3
meas tran msp2 avg v(xdut.selp) from=6.26e-09 to=7.26e-09
meas tran msn2 avg v(xdut.seln) from=6.26e-09 to=7.26e-09
let fap2 = rap * msp2
let fan2 = ran * msn2
let fop2 = rop * msp2
let fon2 = ron * msn2
let msd2 = (msp2 - msn2) * 1e3
meas tran msp3 avg v(xdut.selp) from=8.66e-09 to=9.66e-09
meas tran msn3 avg v(xdut.seln) from=8.66e-09 to=9.66e-09
let fap3 = rap * msp3
let fan3 = ran * msn3
let fop3 = rop * msp3
let fon3 = ron * msn3
let msd3 = (msp3 - msn3) * 1e3
meas tran msp4 avg v(xdut.selp) from=1.106e-08 to=1.206e-08
meas tran msn4 avg v(xdut.seln) from=1.106e-08 to=1.206e-08
let fap4 = rap * msp4
let fan4 = ran * msn4
let fop4 = rop * msp4
let fon4 = ron * msn4
let msd4 = (msp4 - msn4) * 1e3
set seldiff1 = $&msd1
set seldiff2 = $&msd2
set seldiff3 = $&msd3
set seldiff4 = $&msd4
let dload_rise = tap_rise - open_rise
let dload_fall = tap_fall - open_fall
let dload_delay = tap_delay - open_delay
let dload_high = tap_high - open_high
set edges = ( "$&open_rise" "$&open_fall" "$&open_delay" "$&open_high" "$&open_swing" "$&tap_rise" "$&tap_fall" "$&tap_delay" "$&tap_high" "$&tap_swing" "$&dload_rise" "$&dload_fall" "$&dload_delay" "$&dload_high" )
alterparam fap1=$&fap1
alterparam fan1=$&fan1
alterparam fop1=$&fop1
alterparam fon1=$&fon1
alterparam fap2=$&fap2
alterparam fan2=$&fan2
alterparam fop2=$&fop2
alterparam fon2=$&fon2
alterparam fap3=$&fap3
alterparam fan3=$&fan3
alterparam fop3=$&fop3
alterparam fon3=$&fon3
alterparam fap4=$&fap4
alterparam fan4=$&fan4
alterparam fop4=$&fop4
alterparam fon4=$&fon4
alterparam t0=0.66n
alterparam tseg=5n
reset
optran 0 0 0 10p 50n 0

* second pass: each case from its settled state
tran 1p 20.66n
let vout = v(outp) - v(outn)
let vav = v(avp) - v(avn)
let vcm = (v(avp) + v(avn)) / 2
let vmid = v(xdut.ap) - v(xdut.an)
meas tran out1 avg vav from=2.66e-09 to=5.66e-09
meas tran early1 avg vav from=2.66e-09 to=4.16e-09
meas tran late1 avg vav from=4.16e-09 to=5.66e-09
meas tran mid1 avg vmid from=2.66e-09 to=5.66e-09
meas tran cm1 avg vcm from=2.66e-09 to=5.66e-09
meas tran rmax1 max vav from=4.66e-09 to=5.66e-09
meas tran rmin1 min vav from=4.66e-09 to=5.66e-09
meas tran smax1 max v(avp) from=4.66e-09 to=5.66e-09
meas tran smin1 min v(avp) from=4.66e-09 to=5.66e-09
meas tran hr1a when vout=0 rise=1 td=2.66e-09
meas tran hf1a when vout=0 fall=1 td=$&hr1a
meas tran hr1b when vout=0 rise=1 td=$&hf1a
meas tran hf1b when vout=0 fall=1 td=$&hr1b
let high1 = (hf1a - hr1a + hf1b - hr1b) * 0.5e12
let av1 = out1 * 1e3
let drift1 = (late1 - early1) * 1e3
let ripple1 = (rmax1 - rmin1) * 1e3
let sripple1 = (smax1 - smin1) * 1e3
meas tran out2 avg vav from=7.66e-09 to=1.066e-08
meas tran early2 avg vav from=7.66e-09 to=9.16e-09
meas tran late2 avg vav from=9.16e-09 to=1.066e-08
meas tran mid2 avg vmid from=7.66e-09 to=1.066e-08
meas tran cm2 avg vcm from=7.66e-09 to=1.066e-08
meas tran rmax2 max vav from=9.66e-09 to=1.066e-08
meas tran rmin2 min vav from=9.66e-09 to=1.066e-08
meas tran smax2 max v(avp) from=9.66e-09 to=1.066e-08
meas tran smin2 min v(avp) from=9.66e-09 to=1.066e-08
meas tran hr2a when vout=0 rise=1 td=7.66e-09
meas tran hf2a when vout=0 fall=1 td=$&hr2a
meas tran hr2b when vout=0 rise=1 td=$&hf2a
meas tran hf2b when vout=0 fall=1 td=$&hr2b
let high2 = (hf2a - hr2a + hf2b - hr2b) * 0.5e12
let av2 = out2 * 1e3
let drift2 = (late2 - early2) * 1e3
let ripple2 = (rmax2 - rmin2) * 1e3
let sripple2 = (smax2 - smin2) * 1e3
meas tran out3 avg vav from=1.266e-08 to=1.566e-08
meas tran early3 avg vav from=1.266e-08 to=1.416e-08
meas tran late3 avg vav from=1.416e-08 to=1.566e-08
meas tran mid3 avg vmid from=1.266e-08 to=1.566e-08
meas tran cm3 avg vcm from=1.266e-08 to=1.566e-08
meas tran rmax3 max vav from=1.466e-08 to=1.566e-08
meas tran rmin3 min vav from=1.466e-08 to=1.566e-08
meas tran smax3 max v(avp) from=1.466e-08 to=1.566e-08
meas tran smin3 min v(avp) from=1.466e-08 to=1.566e-08
meas tran hr3a when vout=0 rise=1 td=1.266e-08
meas tran hf3a when vout=0 fall=1 td=$&hr3a
meas tran hr3b when vout=0 rise=1 td=$&hf3a
meas tran hf3b when vout=0 fall=1 td=$&hr3b
let high3 = (hf3a - hr3a + hf3b - hr3b) * 0.5e12
let av3 = out3 * 1e3
let drift3 = (late3 - early3) * 1e3
let ripple3 = (rmax3 - rmin3) * 1e3
let sripple3 = (smax3 - smin3) * 1e3
meas tran out4 avg vav from=1.766e-08 to=2.066e-08
meas tran early4 avg vav from=1.766e-08 to=1.916e-08
meas tran late4 avg vav from=1.916e-08 to=2.066e-08
meas tran mid4 avg vmid from=1.766e-08 to=2.066e-08
meas tran cm4 avg vcm from=1.766e-08 to=2.066e-08
meas tran rmax4 max vav from=1.966e-08 to=2.066e-08
meas tran rmin4 min vav from=1.966e-08 to=2.066e-08
meas tran smax4 max v(avp) from=1.966e-08 to=2.066e-08
meas tran smin4 min v(avp) from=1.966e-08 to=2.066e-08
meas tran hr4a when vout=0 rise=1 td=1.766e-08
meas tran hf4a when vout=0 fall=1 td=$&hr4a
meas tran hr4b when vout=0 rise=1 td=$&hf4a
meas tran hf4b when vout=0 fall=1 td=$&hr4b
let high4 = (hf4a - hr4a + hf4b - hr4b) * 0.5e12
let av4 = out4 * 1e3
let drift4 = (late4 - early4) * 1e3
let ripple4 = (rmax4 - rmin4) * 1e3
let sripple4 = (smax4 - smin4) * 1e3
meas tran icc0 avg i(vdcdcc) from=2.66n to=5.66n
meas tran icc1 avg i(vdcdcc) from=12.66n to=15.66n
meas tran idd1 avg i(vdcddd) from=12.66n to=15.66n
let icc = 0.5 * (icc0 + icc1) * 1e3
let idd = idd1 * 1e6
let gain0 = (av2 - av1) / (high2 - high1)
let gain1 = (av3 - av4) / (high4 - high3)
let gmid0 = (mid2 - mid1) * 1e3 / (high2 - high1)
let gmid1 = (mid3 - mid4) * 1e3 / (high4 - high3)
let zero0 = high1 - av1 / gain0
let zero1 = high3 + av3 / gain1
let residual = 0.5 * (zero0 + zero1) - 100
let offset48 = 0.5 * (av1 + av3)
let offset52 = 0.5 * (av2 + av4)
let ripple_max = ripple1
if ripple2 > ripple_max
  let ripple_max = ripple2
end
if ripple3 > ripple_max
  let ripple_max = ripple3
end
if ripple4 > ripple_max
  let ripple_max = ripple4
end
let drift_max = abs(drift1)
if abs(drift2) > drift_max
  let drift_max = abs(drift2)
end
if abs(drift3) > drift_max
  let drift_max = abs(drift3)
end
if abs(drift4) > drift_max
  let drift_max = abs(drift4)
end
let cm_min = cm1
let cm_max = cm1
if cm3 < cm_min
  let cm_min = cm3
end
if cm3 > cm_max
  let cm_max = cm3
end

let stress = vector(27)
let stress[0] = vecmax(abs(v(xdut.xp) - v(xdut.tail))) / 1.4
let stress[1] = vecmax(abs(v(xdut.xn) - v(xdut.tail))) / 1.4
let stress[2] = vecmax(abs(v(xdut.seln) - v(xdut.xp))) / 1.4
let stress[3] = vecmax(abs(v(xdut.selp) - v(xdut.xp))) / 1.4
let stress[4] = vecmax(abs(v(xdut.selp) - v(xdut.xn))) / 1.4
let stress[5] = vecmax(abs(v(xdut.seln) - v(xdut.xn))) / 1.4
let stress[6] = vecmax(v(xdut.tail) - v(tapp)) / 1.0
let stress[7] = vecmax(v(xdut.tail) - v(tapn)) / 1.0
let stress[8] = vecmax(v(xdut.xp) - v(xdut.csp)) / 1.0
let stress[9] = vecmax(v(xdut.xp) - v(xdut.csn)) / 1.0
let stress[10] = vecmax(v(xdut.xn) - v(xdut.csp)) / 1.0
let stress[11] = vecmax(v(xdut.xn) - v(xdut.csn)) / 1.0
let stress[12] = vecmax(abs(v(xdut.tail))) / 1.5
let stress[13] = vecmax(abs(v(xdut.tail) - v(nb))) / 1.5
let stress[14] = vecmax(abs(v(nb))) / 1.5
let stress[15] = vecmax(abs(v(xdut.ls))) / 1.5
let stress[16] = vecmax(abs(v(xdut.ls) - v(nb))) / 1.5
let stress[17] = vecmax(abs(v(vddd) - v(xdut.chopb))) / 1.5
let stress[18] = vecmax(abs(v(vddd) - v(chop))) / 1.5
let stress[19] = vecmax(abs(v(xdut.chopb))) / 1.5
let stress[20] = vecmax(abs(v(chop))) / 1.5
let stress[21] = vecmax(abs(v(xdut.csp) - v(xdut.ls))) / 3.3
let stress[22] = vecmax(abs(v(xdut.csp) - v(chop))) / 3.3
let stress[23] = vecmax(abs(v(xdut.csp))) / 3.3
let stress[24] = vecmax(abs(v(xdut.csn) - v(xdut.ls))) / 3.3
let stress[25] = vecmax(abs(v(xdut.csn) - v(xdut.chopb))) / 3.3
let stress[26] = vecmax(abs(v(xdut.csn))) / 3.3
let stress_max = vecmax(stress)
let npn_max = vecmax(stress[0,11])
let worst = 0
let i = 0
while i < 27
  if stress[i] = stress_max
    let worst = i
  end
  let i = i + 1
end
set worstname = none
if worst = 0
  set worstname = Q1_vce
end
if worst = 1
  set worstname = Q2_vce
end
if worst = 2
  set worstname = Q3_vce
end
if worst = 3
  set worstname = Q4_vce
end
if worst = 4
  set worstname = Q5_vce
end
if worst = 5
  set worstname = Q6_vce
end
if worst = 6
  set worstname = Q1_veb
end
if worst = 7
  set worstname = Q2_veb
end
if worst = 8
  set worstname = Q3_veb
end
if worst = 9
  set worstname = Q4_veb
end
if worst = 10
  set worstname = Q5_veb
end
if worst = 11
  set worstname = Q6_veb
end
if worst = 12
  set worstname = M1_ds
end
if worst = 13
  set worstname = M1_dg
end
if worst = 14
  set worstname = M1_gs
end
if worst = 15
  set worstname = M6_ds
end
if worst = 16
  set worstname = M6_dg
end
if worst = 17
  set worstname = M2_sd
end
if worst = 18
  set worstname = M2_sg
end
if worst = 19
  set worstname = M3_ds
end
if worst = 20
  set worstname = M3_gs
end
if worst = 21
  set worstname = M4_ds
end
if worst = 22
  set worstname = M4_dg
end
if worst = 23
  set worstname = M4_db
end
if worst = 24
  set worstname = M5_ds
end
if worst = 25
  set worstname = M5_dg
end
if worst = 26
  set worstname = M5_db
end
let vce_all = vector(6)
let vce_all[0] = vecmax(v(xdut.xp) - v(xdut.tail))
let vce_all[1] = vecmax(v(xdut.xn) - v(xdut.tail))
let vce_all[2] = vecmax(v(xdut.seln) - v(xdut.xp))
let vce_all[3] = vecmax(v(xdut.selp) - v(xdut.xp))
let vce_all[4] = vecmax(v(xdut.selp) - v(xdut.xn))
let vce_all[5] = vecmax(v(xdut.seln) - v(xdut.xn))
let vce_max = vecmax(vce_all)
let vce_min_all = vector(2)
let vce_min_all[0] = vecmin(v(xdut.xp) - v(xdut.tail))
let vce_min_all[1] = vecmin(v(xdut.xn) - v(xdut.tail))
let vce_min_pair = vecmin(vce_min_all)
* base-collector forward bias in the settled windows; it peaks for a few hundred ps while chop crosses over
let vbc = v(tapp) - v(xdut.xp)
let vbcx = v(tapn) - v(xdut.xn)
let vbc = 0.5 * (vbc + vbcx + abs(vbc - vbcx))
let vbcx = v(xdut.csp) - v(xdut.seln)
let vbc = 0.5 * (vbc + vbcx + abs(vbc - vbcx))
let vbcx = v(xdut.csn) - v(xdut.selp)
let vbc = 0.5 * (vbc + vbcx + abs(vbc - vbcx))
let vbcx = v(xdut.csp) - v(xdut.selp)
let vbc = 0.5 * (vbc + vbcx + abs(vbc - vbcx))
let vbcx = v(xdut.csn) - v(xdut.seln)
let vbc = 0.5 * (vbc + vbcx + abs(vbc - vbcx))
meas tran vbc1 max vbc from=2.66e-09 to=5.66e-09
meas tran vbc2 max vbc from=7.66e-09 to=1.066e-08
meas tran vbc3 max vbc from=1.266e-08 to=1.566e-08
meas tran vbc4 max vbc from=1.766e-08 to=2.066e-08
let vbc_max = vbc1
if vbc2 > vbc_max
  let vbc_max = vbc2
end
if vbc3 > vbc_max
  let vbc_max = vbc3
end
if vbc4 > vbc_max
  let vbc_max = vbc4
end
let vbc_all_max = vecmax(vbc)

echo "dcd_avg.gain_chop0_mv_per_ps = $&gain0"
echo "dcd_avg.gain_chop1_mv_per_ps = $&gain1"
echo "dcd_avg.averager_gain_chop0_mv_per_ps = $&gmid0"
echo "dcd_avg.averager_gain_chop1_mv_per_ps = $&gmid1"
echo "dcd_avg.high_time_1_ps = $&high1"
echo "dcd_avg.output_1_mv = $&av1"
echo "dcd_avg.high_time_2_ps = $&high2"
echo "dcd_avg.output_2_mv = $&av2"
echo "dcd_avg.high_time_3_ps = $&high3"
echo "dcd_avg.output_3_mv = $&av3"
echo "dcd_avg.high_time_4_ps = $&high4"
echo "dcd_avg.output_4_mv = $&av4"
echo "dcd_avg.zero_chop0_ps = $&zero0"
echo "dcd_avg.zero_chop1_ps = $&zero1"
echo "dcd_avg.residual_ps = $&residual"
echo "dcd_avg.offset_48_mv = $&offset48"
echo "dcd_avg.offset_52_mv = $&offset52"
echo "dcd_avg.ripple_max_mvpp = $&ripple_max"
echo "dcd_avg.ripple_single_mvpp = $&sripple1"
echo "dcd_avg.drift_max_mv = $&drift_max"
echo "dcd_avg.cm_min_v = $&cm_min"
echo "dcd_avg.cm_max_v = $&cm_max"
echo "dcd_avg.vcc_ma = $&icc"
echo "dcd_avg.vdd_ua = $&idd"
echo "dcd_avg.vce_max_v = $&vce_max"
echo "dcd_avg.vce_min_pair_v = $&vce_min_pair"
echo "dcd_avg.vbc_forward_max_v = $&vbc_max"
echo "dcd_avg.vbc_forward_chop_edge_v = $&vbc_all_max"
echo "dcd_avg.stress_ratio = $&stress_max"
echo "dcd_avg.stress_device = $worstname"
echo "dcd_avg.npn_stress_ratio = $&npn_max"
echo "dcd_avg.selector_mean_diff_1_mv = $seldiff1"
echo "dcd_avg.selector_mean_diff_2_mv = $seldiff2"
echo "dcd_avg.selector_mean_diff_3_mv = $seldiff3"
echo "dcd_avg.selector_mean_diff_4_mv = $seldiff4"
echo "ck_buf.open_rise_ps = $edges[1]"
echo "ck_buf.open_fall_ps = $edges[2]"
echo "ck_buf.open_delay_ps = $edges[3]"
echo "ck_buf.open_high_ps = $edges[4]"
echo "ck_buf.open_swing_v = $edges[5]"
echo "ck_buf.tap_rise_ps = $edges[6]"
echo "ck_buf.tap_fall_ps = $edges[7]"
echo "ck_buf.tap_delay_ps = $edges[8]"
echo "ck_buf.tap_high_ps = $edges[9]"
echo "ck_buf.tap_swing_v = $edges[10]"
echo "ck_buf.dload_rise_ps = $edges[11]"
echo "ck_buf.dload_fall_ps = $edges[12]"
echo "ck_buf.dload_delay_ps = $edges[13]"
echo "ck_buf.dload_high_ps = $edges[14]"
.endc
.end
