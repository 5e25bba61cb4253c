ck_dcc clock input, 45/55 5 GHz source over its common-mode range and AC-coupled, duty code 0

.param cm=1.5 coupled=0

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0
iref vcc nb pwl(0 100u 1 100u)
xmb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* 5 GHz, high for 90 ps of 200 ps, 20-80 % in 20 ps, 1.2 V peak-to-peak differential open circuit
vckp sp0 0 pulse(-0.3 0.3 100p 33p 33p 57p 200p)
vckn sn0 0 pulse(0.3 -0.3 100p 33p 33p 57p 200p)
vcmp sp1 sp0 {cm}
vcmn sn1 sn0 {cm}

* AC-coupled, the sources start at their own mean (0.27 V above and below the first level), so the
* operating point leaves the coupling capacitors charged as in the running clock.
vprep sp2 sp1 pwl(0 {0.27*coupled} 60p 0)
vpren sn2 sn1 pwl(0 {-0.27*coupled} 60p 0)
rsp sp2 sp3 50
rsn sn2 sn3 50
ccp sp3 ckinp 50p
ccn sn3 ckinn 50p
rcp sp3 ckinp {coupled > 0.5 ? 1e12 : 1e-3}
rcn sn3 ckinn {coupled > 0.5 ? 1e12 : 1e-3}

xdut ckinp ckinn ckp ckn 0 0 0 0 0 0 nb vcc vdd vss ck_dcc

* two ck_buf inputs as in the clock tree, each buffer with its latch load lumped, and 100 um of wire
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

* source common mode of each point; the last is a ground-referenced source, AC-coupled, so that only
* the on-chip bias sets the common mode
compose levels values 1.1 1.2 1.3 1.4 1.5 0
compose coupling values 0 0 0 0 0 1
let npoints = length(levels)
let highs = vector(npoints)
let swings = vector(npoints)
let vces = vector(npoints)
let tails = vector(npoints)
let vbcs = vector(npoints)
let pins = vector(npoints)

* Every measure is a mean, maximum or minimum over a window inside the run, so none can fail. An
* input that stops switching shows as a swing near zero and fails on it.
let k = 0
foreach label cm1100 cm1200 cm1300 cm1400 cm1500 ac
  setplot const
  let level = levels[k]
  let flag = coupling[k]
  alterparam cm=$&level
  alterparam coupled=$&flag
  reset

  * the coupling capacitors charge through the bias in about 1.6 us
  if flag > 0.5
    optran 0 0 0 1n 20u 0
  else
    optran 0 0 0 10p 50n 0
  end
  tran 0.5p 3n

  * high time from a 60 mV ramp around the crossing, which keeps it finer than the time step
  let ramp = (v(ckp) - v(ckn)) / 0.06 + 0.5
  let high = ramp * (ramp gt 0) * (ramp lt 1) + (ramp ge 1)
  let pin = (v(ckinp) + v(ckinn)) / 2
  let vcep = v(xdut.xn) - v(xdut.ta)
  let vcen = v(xdut.xp) - v(xdut.ta)
  let vbcp = v(ckinp) - v(xdut.xn)
  let vbcn = v(ckinn) - v(xdut.xp)
  meas tran frac avg high from=1n to=3n
  meas tran vhi max v(ckp) from=1n to=3n
  meas tran vlo min v(ckp) from=1n to=3n
  meas tran pincm avg pin from=1n to=3n
  meas tran vcepmin min vcep from=1n to=3n
  meas tran vcenmin min vcen from=1n to=3n
  meas tran vbcpmax max vbcp from=1n to=3n
  meas tran vbcnmax max vbcn from=1n to=3n
  meas tran tailmin min v(xdut.ta) from=1n to=3n
  let high_ps = frac * 200
  let swing_mv = (vhi - vlo) * 1e3
  let vce_v = vcepmin
  if vcenmin < vcepmin
    let vce_v = vcenmin
  end
  let vbc_v = vbcpmax
  if vbcnmax > vbcpmax
    let vbc_v = vbcnmax
  end
  set hv = "$&high_ps"
  set sv = "$&swing_mv"
  set cv = "$&vce_v"
  set tv = "$&tailmin"
  set bv = "$&vbc_v"
  set pv = "$&pincm"

  setplot const
  let highs[k] = $hv
  let swings[k] = $sv
  let vces[k] = $cv
  let tails[k] = $tv
  let vbcs[k] = $bv
  let pins[k] = $pv
  echo "high_ps_$label = $hv"
  echo "swing_mv_$label = $sv"
  echo "vce_min_v_$label = $cv"
  echo "tail_min_v_$label = $tv"
  echo "pin_cm_v_$label = $pv"
  let k = k + 1
end

* A point fails on a swing below 250 mV a side, Q1 or Q2 below the model's 0.4 V of Vce, the tail
* below 0.2 V, or a duty shift of more than 10 ps from the 1.5 V DC-coupled point (the lane's own
* drive). Past its centring code the corrector has 13 ps of range left at the fast corner.
setplot const
let failing = 0
let shift_max = 0
let k = 0
foreach label cm1100 cm1200 cm1300 cm1400 cm1500 ac
  let shift = highs[k] - highs[4]
  echo "duty_shift_ps_$label = $&shift"
  if abs(shift) > shift_max
    let shift_max = abs(shift)
  end
  let bad = (swings[k] lt 250) + (abs(shift) gt 10) + (vces[k] lt 0.4) + (tails[k] lt 0.2)
  if bad > 0
    let failing = failing + 1
  end
  let k = k + 1
end
let swing_min = vecmin(swings)
let vce_min = vecmin(vces)
let tail_min = vecmin(tails)
let vbc_max = vecmax(vbcs)
let bias_cm = pins[npoints - 1]
echo "failing_points = $&failing"
echo "swing_min_mv = $&swing_min"
echo "duty_shift_max_ps = $&shift_max"
echo "vce_min_v = $&vce_min"
echo "tail_min_v = $&tail_min"
echo "vbc_forward_max_v = $&vbc_max"
echo "bias_cm_v = $&bias_cm"
.endc
.end
