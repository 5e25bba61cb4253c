* div2_tspc testbench
.include corner.spice
.include cells/div2_tspc.spice

.param release=6.25n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 1.25 GHz clock, 100 ohm source, kit buffer
Vck ck_src 0 PULSE(0 {vdd} 1n 50p 50p 350p 800p)
Rck ck_src ck_in 100
Xbck ck1 ck_in vdd vss sg13g2_buf_4
Cw1 ck1 0 5f

* divider reset, as from the rst_sync flop
Vrst rst_src 0 PWL(0 0 {release} 0 {release+100p} {vdd})
Rrst rst_src rst_a 1k
Xbrst rstn rst_a vdd vss sg13g2_buf_2
Cw2 rstn 0 20f

* dividers and tree clock buffers
Xd1 ck1 rstn q1 qb1 vdd vss div2_tspc
Xd2 q1 rstn q2 qb2 vdd vss div2_tspc
Xd3 q2 rstn q3 qb3 vdd vss div2_tspc
Xb1 c625 q1 vdd vss sg13g2_buf_8
Xb2 c312 q2 vdd vss sg13g2_buf_8
Xb3 c156 q3 vdd vss sg13g2_buf_4
* tree wire, 400, 800 and 500 um
Cw6 c625 0 40f
Cw7 c312 0 80f
Cw8 c156 0 50f
Xspare1 qb1 qb1o vdd vss sg13g2_inv_1
Xspare2 qb2 qb2o vdd vss sg13g2_inv_1
Xspare3 qb3 qb3o vdd vss sg13g2_inv_1

.control
set num_threads=1
let recovered = 1
let missed = 0
let phase = 0

* largest terminal voltage of any MOS over its 1.5 V rating, every terminal pair
define pairmax(one, two) vecmax(abs(one - two))
define mosratio(dr, ga, so, bu, rating) max(max(max(pairmax(dr, ga), pairmax(dr, so)), max(pairmax(dr, bu), pairmax(ga, so))), max(pairmax(ga, bu), pairmax(so, bu))) / rating
set clocks = ( ck1 q1 q2 )
set outputs = ( q1 q2 q3 )
set stress = 0
set stress_device = none

while phase < 8
  let start = 6.2n + phase*100p
  alterparam release = $&start
  reset
  tran 5p 36n
  meas tran vdd_final find v(vdd) at=2n > /dev/null
  let half = 0.5*vdd_final

  * release against the 1.25 GHz clock
  meas tran t_rel when v(rstn)=$&half rise=1 > /dev/null
  let before = t_rel - 0.1n
  meas tran q1_held max v(q1) from=1.5n to=$&before > /dev/null
  meas tran q3_held max v(q3) from=1.5n to=$&before > /dev/null
  meas tran t_edge when v(ck1)=$&half rise=1 from=$&t_rel > /dev/null
  meas tran t_q1 when v(q1)=$&half rise=1 from=$&t_rel > /dev/null
  meas tran t_q2 when v(q2)=$&half rise=1 from=$&t_rel > /dev/null
  meas tran t_q3 when v(q3)=$&half rise=1 from=$&t_rel > /dev/null
  let release_to_edge = t_edge - t_rel
  let q1_delay = t_q1 - t_edge
  let edge = floor(q1_delay/0.8n) + 1
  let q2_delay = t_q2 - t_q1
  let q3_delay = t_q3 - t_q2
  echo phase$&phase release_to_edge = $&release_to_edge q1_edge = $&edge q1_delay = $&q1_delay q2_after_q1 = $&q2_delay q3_after_q2 = $&q3_delay
  echo phase$&phase q1_held_max = $&q1_held q3_held_max = $&q3_held
  if edge > 1
    if release_to_edge > missed
      let missed = release_to_edge
    end
  else
    if release_to_edge < recovered
      let recovered = release_to_edge
    end
  end

  * device stress of the three dividers in this run; $d[1] ends the variable name before the dot
  foreach inst 1 2 3
    set d = xd$inst
    set ck = $clocks[$inst]
    set q = $outputs[$inst]
    set qb = qb$inst
    set mos = ( mp0 mn0 mp1 mp2 mn1 mp3 mp4 mn2 mn3 mn4 mp5 mn5 mn6 mp6 mn7 mp7 mn8 )
    set mos_d = ( $d[1].rst $d[1].rst $d[1].n1 $d[1].x $d[1].x $d[1].n2 $d[1].y $d[1].y $d[1].n3 $d[1].y $d[1].s $d[1].s $d[1].n4 $q $q $qb $qb )
    set mos_g = ( rstn rstn $d[1].s $ck $d[1].s $d[1].rst $ck $d[1].x $ck $d[1].rst $d[1].y $ck $d[1].y $d[1].s $d[1].s $q $q )
    set mos_s = ( vdd vss vdd $d[1].n1 vss vdd $d[1].n2 $d[1].n3 vss vss vdd $d[1].n4 vss vdd vss vdd vss )
    set mos_b = ( vdd vss vdd vdd vss vdd vdd vss vss vss vdd vss vss vdd vss vdd vss )
    let k = 1
    while k <= 17
      let r = mosratio(v($mos_d[$&k]), v($mos_g[$&k]), v($mos_s[$&k]), v($mos_b[$&k]), 1.5)
      if r > $stress
        set stress = "$&r"
        set stress_device = "$d[1].x$mos[$&k] in phase $&phase"
      end
      let k = k + 1
    end
  end
  let phase = phase + 1
end
echo stress_ratio = $stress
echo stress_device = $stress_device

* release recovery, between the farthest release that missed the next edge and the closest that made it
echo release_recovered = $&recovered
echo release_missed = $&missed

* steady division, last run
meas tran q1_period trig v(q1) val=$&half rise=4 targ v(q1) val=$&half rise=12
meas tran q2_period trig v(q2) val=$&half rise=2 targ v(q2) val=$&half rise=6
meas tran q3_period trig v(q3) val=$&half rise=2 targ v(q3) val=$&half rise=4
let q1_period_ns = q1_period/8/1n
let q2_period_ns = q2_period/4/1n
let q3_period_ns = q3_period/2/1n
echo q1_period_ns = $&q1_period_ns
echo q2_period_ns = $&q2_period_ns
echo q3_period_ns = $&q3_period_ns

* clock to output and duty of the first divider
meas tran t_ck when v(ck1)=$&half rise=1 from=20n > /dev/null
meas tran t_rise when v(q1)=$&half rise=1 from=$&t_ck > /dev/null
meas tran t_fall when v(q1)=$&half fall=1 from=$&t_rise > /dev/null
meas tran t_ck2 when v(ck1)=$&half rise=1 from=$&t_rise > /dev/null
let ck_to_q1_rise = t_rise - t_ck
let ck_to_q1_fall = t_fall - t_ck2
let q1_duty = (t_fall - t_rise)/1.6n
echo ck_to_q1_rise = $&ck_to_q1_rise
echo ck_to_q1_fall = $&ck_to_q1_fall
echo q1_duty = $&q1_duty
meas tran t_q2r when v(q2)=$&half rise=1 from=20n > /dev/null
meas tran t_q2f when v(q2)=$&half fall=1 from=$&t_q2r > /dev/null
let q2_duty = (t_q2f - t_q2r)/3.2n
echo q2_duty = $&q2_duty
meas tran vdd_current avg i(Vdd) from=20n to=32.8n
.endc
.end
