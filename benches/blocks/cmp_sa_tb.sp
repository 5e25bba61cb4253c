* cmp_sa testbench
.include corner.spice
.include cells/cmp_sa.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* averager output as in dcd_avg: common mode, difference split about it, and its output node,
* 110 kohm in parallel with the 59.4 kohm of the divider, on 225 fF
Vcm cm 0 0.7
Vdp srcp cm 0
Vdn cm srcn 0
Rp srcp inp 38.6k
Rn srcn inn 38.6k
Cp inp 0 225f
Cn inn 0 225f

* 156.25 MHz strobe from the logic
Vst strobe_src 0 PULSE(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Rst strobe_src strobe 100

Xdut inp inn strobe dec vdd vss cmp_sa

* logic input and 30 um of wire
Cdec dec 0 5f

* Each step starts from its own operating point, so the averager's 10 ns settling is not simulated.
* dec is held on the wrong side through the operating point and released before the first strobe,
* which must flip it.
Vwindow window 0 PWL(0 1 0.2n 1 0.3n 0)
Vhigh preset_high window -1
Vlow preset_low window 0
Shigh dec vdd preset_high 0 preset
Slow dec vss preset_low 0 preset
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads=1
set samples = 6

* vectors that outlive a run live in the const plot, created before the first one
let wrong = 0
let glitches = 0
let resolve_worst = 0
let resolve_1mv = 0
let kick_worst = 0
let kick_diff_worst = 0
let residual_worst = 0
let supply_ua = 0
let run = 0

* steps in mV, 0.7 V common mode, then the ends of the common-mode range
set steps = ( 0.5 -0.5 1 -1 2 -2 1 -1 1 -1 )
set modes = ( 0.7 0.7 0.7 0.7 0.7 0.7 0.6 0.6 0.8 0.8 )

* stress: largest voltage between any two terminals of a MOS over its 1.5 V rating
define pairmax(one, two) vecmax(abs(one - two))
define mosratio(dr, ga, so, bu, rating) max(max(max(pairmax(dr, ga), pairmax(dr, so)), max(pairmax(dr, bu), pairmax(ga, so))), max(pairmax(ga, bu), pairmax(so, bu))) / rating
set mos = ( mn0 mn1 mn2 mn3 mn4 mp1 mp2 mp3 mp4 mp5 mp6 mp7 mn7 mp8 mn8 mp9 mp10 mn9 mn10 mp11 mp12 mn11 mn12 )
set mos_d = ( xdut.tail xdut.dp xdut.dn xdut.xp xdut.xn xdut.xp xdut.xn xdut.xp xdut.xn xdut.dp xdut.dn xdut.sp xdut.sp xdut.sn xdut.sn xdut.h1 dec dec dec xdut.h2 xdut.decb xdut.decb xdut.decb )
set mos_g = ( strobe inp inn xdut.xn xdut.xp xdut.xn xdut.xp strobe strobe strobe strobe xdut.xp xdut.xp xdut.xn xdut.xn xdut.sn xdut.decb xdut.sn xdut.decb xdut.sp dec xdut.sp dec )
set mos_s = ( vss xdut.tail xdut.tail xdut.dp xdut.dn vdd vdd vdd vdd vdd vdd vdd vss vdd vss vdd xdut.h1 vss vss vdd xdut.h2 vss vss )
set mos_b = ( vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss vdd vss vdd vdd vss vss vdd vdd vss vss )
set stress = 0
set stress_device = none

while run < 10
  let index = run + 1
  set step = $steps[$&index]
  set mode = $modes[$&index]
  let vd_step = $step * 1m
  let split = vd_step/2
  let expect = 1
  alter Vhigh dc = -1
  alter Vlow dc = 0
  if vd_step < 0
    let expect = 0
    alter Vhigh dc = 0
    alter Vlow dc = -1
  end
  alter Vcm dc = $mode
  alter Vdp dc = $&split
  alter Vdn dc = $&split
  tran 50p 14n
  let supply = v(vdd)[0]
  let half = supply/2
  let sign = 2*expect - 1

  * raw decision before each strobe falls, held decision before the next strobe rises;
  * preset first, since a failed measure would keep the last run's value
  let raw = v(xdut.xn) - v(xdut.xp)
  let raw1 = 0
  let raw2 = 0
  let held1 = half
  let held2 = half
  meas tran raw1 find raw at=4.1n > /dev/null
  meas tran raw2 find raw at=10.5n > /dev/null
  meas tran held1 find v(dec) at=7.3n > /dev/null
  meas tran held2 find v(dec) at=13.7n > /dev/null
  let ok = 0
  if sign*raw1 > 0.9*supply & sign*raw2 > 0.9*supply & sign*(held1 - half) > 0.4*supply & sign*(held2 - half) > 0.4*supply
    let ok = 1
  end

  * dec crosses half the supply exactly once in the run
  let above = v(dec) gt half
  let points = length(above)
  let flips = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
  if flips > 1
    let glitches = glitches + flips - 1
  end

  * first strobe edge to dec, only when dec did flip
  let resolve = 0
  if ok = 1
    meas tran t_strobe when v(strobe)=$&half rise=1 > /dev/null
    meas tran t_dec when v(dec)=$&half cross=1 from=$&t_strobe > /dev/null
    let resolve = t_dec - t_strobe
    if resolve > resolve_worst
      let resolve_worst = resolve
    end
    if abs(vd_step) = 1m & resolve > resolve_1mv
      let resolve_1mv = resolve
    end
  else
    let wrong = wrong + 1
  end

  * kickback against the settled inputs, and what is left of it at the second strobe,
  * positive when it favours the decision just made
  let kick = max(vecmax(abs(v(inp) - v(inp)[0])), vecmax(abs(v(inn) - v(inn)[0])))
  let input_diff = v(inp) - v(inn)
  let kick_diff = vecmax(abs(input_diff - input_diff[0]))
  let diff_second = input_diff[0]
  meas tran diff_second find input_diff at=7.35n > /dev/null
  let residual = sign*(diff_second - input_diff[0])
  if kick > kick_worst
    let kick_worst = kick
  end
  if kick_diff > kick_diff_worst
    let kick_diff_worst = kick_diff
  end
  if abs(residual) > abs(residual_worst)
    let residual_worst = residual
  end
  let resolve_ps = resolve/1p
  let kick_mv = kick/1m
  let residual_uv = residual/1u
  echo step$&index vcm = $mode vd_mv = $step correct = $&ok dec_flips = $&flips resolve_ps = $&resolve_ps kick_mv = $&kick_mv residual_uv = $&residual_uv

  * supply current over the second strobe period, dec steady
  if index = 3
    meas tran vdd_current avg i(Vdd) from=7.4n to=13.8n > /dev/null
    let supply_ua = -vdd_current/1u
  end

  * stress on one run of each sign, at the two ends of the common-mode range
  let k = 24
  if index = 8 | index = 9
    let k = 1
  end
  while k <= 23
    let r = mosratio(v($mos_d[$&k]), v($mos_g[$&k]), v($mos_s[$&k]), v($mos_b[$&k]), 1.5)
    if r > $stress
      set stress = "$&r"
      set stress_device = "xdut.x$mos[$&k] in step $&index"
    end
    let k = k + 1
  end
  let run = run + 1
end
let resolve_worst_ps = resolve_worst/1p
let resolve_1mv_ps = resolve_1mv/1p
let kick_worst_mv = kick_worst/1m
let kick_diff_worst_mv = kick_diff_worst/1m
let residual_worst_uv = residual_worst/1u
echo wrong_decisions = $&wrong
echo dec_glitches = $&glitches
echo resolve_worst_ps = $&resolve_worst_ps
echo resolve_1mv_ps = $&resolve_1mv_ps
echo kickback_mv = $&kick_worst_mv
echo kickback_diff_mv = $&kick_diff_worst_mv
echo kickback_residual_uv = $&residual_worst_uv
echo supply_ua = $&supply_ua
echo stress_ratio = $stress
echo stress_device = $stress_device

* Input-referred offset: the flip point of the first strobe from settled inputs, 11 halvings of +-8 mV.
* Sample 0 is the circuit above. Samples 1 to $samples are the same deck on the kit's mismatch models
* with fixed seeds, written from corner.spice of blockrun; set samples to 0 where the runner draws
* the mismatch itself. Each sample is loaded once and searched with alter only, because a reset
* would draw new mismatch.
if $samples > 0
  shell cp corner.spice corner_mismatch.spice
  shell sed -i -e '/cornerMOSlv/s/mos_tt/mos_tt_mismatch/' -e '/cornerMOSlv/s/mos_ss/mos_ss_mismatch/' -e '/cornerMOSlv/s/mos_ff/mos_ff_mismatch/' -e '/sg13g2_stdcell/d' corner_mismatch.spice
  shell cp cmp_sa_tb.sp cmp_sa_mismatch.sp
  shell sed -i -e 's/corner[.]spice/corner_mismatch.spice/' -e '/[.]control/,/[.]endc/d' cmp_sa_mismatch.sp
end
alter Vcm dc = 0.7

setplot const
let sample = 0
let offset_sum = 0
let offset_square = 0
let offset_mv = 0
let low = 0
let high = 0
let middle = 0
let halving = 0
while sample <= $samples
  if sample > 0
    setseed $&sample
    source cmp_sa_mismatch.sp
  end
  let low = -8m
  let high = 8m
  let halving = 0
  while halving < 11
    let middle = (low + high)/2
    let split = middle/2
    alter Vdp dc = $&split
    alter Vdn dc = $&split
    tran 50p 3.5n
    let raw_last = v(xdut.xn)[length(time) - 1] - v(xdut.xp)[length(time) - 1]
    if raw_last > 0
      let high = middle
    else
      let low = middle
    end
    let halving = halving + 1
  end
  let offset_mv = (low + high)/2/1m
  if sample = 0
    echo offset_nominal_mv = $&offset_mv
  else
    echo sample$&sample offset_mv = $&offset_mv
    let offset_sum = offset_sum + offset_mv
    let offset_square = offset_square + offset_mv^2
  end
  let sample = sample + 1
end
if $samples > 1
  let offset_mean = offset_sum/$samples
  let offset_sigma = sqrt((offset_square - $samples*offset_mean^2)/($samples - 1))
  echo offset_mean_mv = $&offset_mean
  echo offset_sigma_mv = $&offset_sigma
end
.endc
.end
