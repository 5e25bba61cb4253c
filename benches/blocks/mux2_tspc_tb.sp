* mux2_tspc testbench
.include corner.spice
.include cells/div2_tspc.spice
.include cells/mux2_tspc.spice
.include cells/lvl_cmos2cml.spice
.include cells/latch_cml.spice

* supplies ramped from zero, since the operating point of the whole chain does not converge at every corner
Vdd vdd 0 PWL(0 0 2n {vdd})
Vcc vcc 0 PWL(0 0 2n {vcc})
Vss vss 0 0

* tail bias, two diode-connected units on 100 uA
Iref vcc nb 100u
Xnb nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* 1.25 GHz clock, 100 ohm source, kit buffer
Vck ck_src 0 PULSE(0 {vdd} 1n 50p 50p 350p 800p)
Rck ck_src ck_in 100
Xbck ck1 ck_in vdd vss sg13g2_buf_4
Cw1 ck1 0 5f

* divider release as in rst_sync
Vrst rst_src 0 PULSE(0 {vdd} 5.1n 100p 100p 1 2)
Rrst rst_src rst_n 1k
Xff1 r1 r1b ck1 vdd rst_n vdd vss sg13g2_dfrbp_1
Xff2 rstn r2b ck1 r1 rst_n vdd vss sg13g2_dfrbp_1
Cw2 rstn 0 20f

* dividers and the tree clock buffers
Xd1 ck1 rstn q1 qb1 vdd vss div2_tspc
Xd2 q1 rstn q2 qb2 vdd vss div2_tspc
Xd3 q2 rstn q3 qb3 vdd vss div2_tspc
Xb625 c625 q1 vdd vss sg13g2_buf_8
Xb312 c312 q2 vdd vss sg13g2_buf_8
Xb156 c156 q3 vdd vss sg13g2_buf_4
* tree wire, 400, 800 and 500 um
Cw6 c625 0 40f
Cw7 c312 0 80f
Cw8 c156 0 50f

* the other 7 and 14 muxes on each clock
Xl625_0 vss vss c625 nc625_0 vdd vss mux2_tspc
Xl625_1 vss vss c625 nc625_1 vdd vss mux2_tspc
Xl625_2 vss vss c625 nc625_2 vdd vss mux2_tspc
Xl625_3 vss vss c625 nc625_3 vdd vss mux2_tspc
Xl625_4 vss vss c625 nc625_4 vdd vss mux2_tspc
Xl625_5 vss vss c625 nc625_5 vdd vss mux2_tspc
Xl625_6 vss vss c625 nc625_6 vdd vss mux2_tspc
Xl312_0 vss vss c312 nc312_0 vdd vss mux2_tspc
Xl312_1 vss vss c312 nc312_1 vdd vss mux2_tspc
Xl312_2 vss vss c312 nc312_2 vdd vss mux2_tspc
Xl312_3 vss vss c312 nc312_3 vdd vss mux2_tspc
Xl312_4 vss vss c312 nc312_4 vdd vss mux2_tspc
Xl312_5 vss vss c312 nc312_5 vdd vss mux2_tspc
Xl312_6 vss vss c312 nc312_6 vdd vss mux2_tspc
Xl312_7 vss vss c312 nc312_7 vdd vss mux2_tspc
Xl312_8 vss vss c312 nc312_8 vdd vss mux2_tspc
Xl312_9 vss vss c312 nc312_9 vdd vss mux2_tspc
Xl312_10 vss vss c312 nc312_10 vdd vss mux2_tspc
Xl312_11 vss vss c312 nc312_11 vdd vss mux2_tspc
Xl312_12 vss vss c312 nc312_12 vdd vss mux2_tspc
Xl312_13 vss vss c312 nc312_13 vdd vss mux2_tspc

* logic clock insertion
Xi1 g1 c312 vdd vss sg13g2_buf_2
Xi2 g2 g1 vdd vss sg13g2_buf_2
Xi3 g3 g2 vdd vss sg13g2_buf_2
Xi4 g4 g3 vdd vss sg13g2_buf_2
Xi5 g5 g4 vdd vss sg13g2_buf_2
Xi6 g6 g5 vdd vss sg13g2_buf_2
Xi7 clk_gear g6 vdd vss sg13g2_buf_8
* 200 um between insertion buffers, 300 um to the flops
Cw9 g1 0 20f
Cw10 g2 0 20f
Cw11 g3 0 20f
Cw12 g4 0 20f
Cw13 g5 0 20f
Cw14 g6 0 20f
Cw15 clk_gear 0 30f

* logic flops, port buffers and wire to the first muxes
Va0 a0_src 0 PWL(0 {vdd} 9900p {vdd} 10000p 0 13100p 0 13200p {vdd} 16300p {vdd} 16400p 0 19500p 0 19600p {vdd}
+ 22700p {vdd} 22800p 0 25900p 0 26000p {vdd} 29100p {vdd} 29200p 0)
Ra0 a0_src a0_d 1k
Vb0 b0_src 0 PWL(0 {vdd} 13100p {vdd} 13200p 0 19500p 0 19600p {vdd} 25900p {vdd} 26000p 0)
Rb0 b0_src b0_d 1k
Va1 a1_src 0 PWL(0 0 9900p 0 10000p {vdd} 19500p {vdd} 19600p 0 29100p 0 29200p {vdd})
Ra1 a1_src a1_d 1k
Vb1 b1_src 0 PWL(0 0 16300p 0 16400p {vdd} 22700p {vdd} 22800p 0 25900p 0 26000p {vdd})
Rb1 b1_src b1_d 1k
Xfa0 a0_f a0_fb clk_gear a0_d rst_n vdd vss sg13g2_dfrbp_1
Xfb0 b0_f b0_fb clk_gear b0_d rst_n vdd vss sg13g2_dfrbp_1
Xfa1 a1_f a1_fb clk_gear a1_d rst_n vdd vss sg13g2_dfrbp_1
Xfb1 b1_f b1_fb clk_gear b1_d rst_n vdd vss sg13g2_dfrbp_1
Xpa0 a0 a0_f vdd vss sg13g2_buf_2
Xpb0 b0 b0_f vdd vss sg13g2_buf_2
Xpa1 a1 a1_f vdd vss sg13g2_buf_2
Xpb1 b1 b1_f vdd vss sg13g2_buf_2
* 200 um from each port buffer
Cw16 a0 0 20f
Cw17 b0 0 20f
Cw18 a1 0 20f
Cw19 b1 0 20f

* 32:16 and 16:8 stages
XmA a0 a1 c312 ma vdd vss mux2_tspc
XmB b0 b1 c312 mb vdd vss mux2_tspc
XmC ma mb c625 mc vdd vss mux2_tspc

* level converter into a latch_cml of the 8:4 stage
Xlvl mc outp outn nb vcc vdd vss lvl_cmos2cml
Vckc ckc vcc PWL(0 0 2n -1)
Vckp ckp_src ckc PULSE(-0.15 0.15 2.2n 40p 40p 360p 800p)
Vckn ckn_src ckc PULSE(0.15 -0.15 2.2n 40p 40p 360p 800p)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50
Xload outp outn ckp ckn lqp lqn nb vcc vss latch_cml

* d0 flop timing: a probe mux whose data toggles 10 ps later each cycle
Xbp cprobe ck1 vdd vss sg13g2_buf_2
Cw22 cprobe 0 20f
Vpd pd_src 0 PULSE(0 {vdd} 3250p 40p 40p 770p 1620p 25)
Rpd pd_src pd_a 1k
Xpd pd pd_a vdd vss sg13g2_buf_2
XmP pd vss cprobe qp vdd vss mux2_tspc

.control
set num_threads=1
tran 5p 48n
meas tran vdd_final find v(vdd) at=2.5n > /dev/null
let half = 0.5*vdd_final
let vdiff = v(outp) - v(outn)
meas tran insertion trig v(c312) val=$&half rise=2 targ v(clk_gear) val=$&half rise=2
meas tran launch_buffer trig v(ck_src) val=$&half rise=3 targ v(ck1) val=$&half rise=3

* d0 flop sampling instant, rising and falling data
let new_rise = -1
let old_rise = 1
let new_fall = -1
let old_fall = 1
let n = 1
while n <= 50
  meas tran td when v(pd)=$&half cross=$&n > /dev/null
  let lo = td - 0.4n
  let hi = td + 0.4n
  meas tran tc when v(cprobe)=$&half rise=1 from=$&lo to=$&hi > /dev/null
  let ts = tc + 0.72n
  meas tran vq find v(qp) at=$&ts > /dev/null
  let offset = td - tc
  let rising = n - 2*floor(n/2)
  let captured = vq gt half
  if rising
    if captured
      if offset > new_rise
        let new_rise = offset
      end
    else
      if offset < old_rise
        let old_rise = offset
      end
    end
  else
    if captured
      if offset < old_fall
        let old_fall = offset
      end
    else
      if offset > new_fall
        let new_fall = offset
      end
    end
  end
  let n = n + 1
end
let instant_rise = (new_rise + old_rise)/2
let instant_fall = (new_fall + old_fall)/2
let flop_setup = -instant_fall
let flop_hold = instant_rise
if instant_rise < instant_fall
  let flop_setup = -instant_rise
  let flop_hold = instant_fall
end
echo flop_instant_rise = $&instant_rise
echo flop_instant_fall = $&instant_fall
echo flop_setup = $&flop_setup
echo flop_hold = $&flop_hold

* stage 0 windows, at the 312.5 MHz mux pins
let setup0 = 1
let hold0 = 1
compose count values 8 4 3 3
let index = 0
foreach s a0 b0 a1 b1
  let n = 1
  while n <= count[index]
    meas tran tx when v($s)=$&half cross=$&n > /dev/null
    let early = tx - 3.2n
    meas tran te when v(c312)=$&half rise=LAST from=$&early to=$&tx > /dev/null
    meas tran tn when v(c312)=$&half rise=1 from=$&tx > /dev/null
    if tx - te < hold0
      let hold0 = tx - te
    end
    if tn - tx < setup0
      let setup0 = tn - tx
    end
    let n = n + 1
  end
  let index = index + 1
end
let setup_margin0 = setup0 - flop_setup
let hold_margin0 = hold0 - flop_hold
echo stage0_setup_window = $&setup0
echo stage0_hold_window = $&hold0
echo stage0_setup_margin = $&setup_margin0
echo stage0_hold_margin = $&hold_margin0

* stage 1 windows, at the 625 MHz mux pins
let setup1 = 1
let hold1 = 1
foreach s ma mb
  let n = 1
  while n <= 12
    meas tran tx when v($s)=$&half cross=$&n from=14n > /dev/null
    let early = tx - 1.6n
    meas tran te when v(c625)=$&half rise=LAST from=$&early to=$&tx > /dev/null
    meas tran tn when v(c625)=$&half rise=1 from=$&tx > /dev/null
    if tx - te < hold1
      let hold1 = tx - te
    end
    if tn - tx < setup1
      let setup1 = tn - tx
    end
    let n = n + 1
  end
end
let setup_margin1 = setup1 - flop_setup
let hold_margin1 = hold1 - flop_hold
echo stage1_setup_window = $&setup1
echo stage1_hold_window = $&hold1
echo stage1_setup_margin = $&setup_margin1
echo stage1_hold_margin = $&hold_margin1

* clock to q of a 312.5 MHz and the 625 MHz mux, from whichever clock edge moved q
set ckq_outputs = ( ma mc )
set ckq_clocks = ( c312 c625 )
compose ckq_period values 3.2e-9 1.6e-9
let index = 1
while index <= 2
  set out = $ckq_outputs[$&index]
  set clk = $ckq_clocks[$&index]
  let window = ckq_period[index - 1]
  let qmin = 1
  let qmax = 0
  let n = 1
  while n <= 12
    meas tran tx when v($out)=$&half cross=$&n from=14n > /dev/null
    let early = tx - window
    meas tran tc when v($clk)=$&half cross=LAST from=$&early to=$&tx > /dev/null
    let delay = tx - tc
    if delay < qmin
      let qmin = delay
    end
    if delay > qmax
      let qmax = delay
    end
    let n = n + 1
  end
  echo $out[1]_ck_to_q_min = $&qmin
  echo $out[1]_ck_to_q_max = $&qmax
  let index = index + 1
end

* largest terminal voltage of any MOS over its 1.5 V rating, every terminal pair
define pairmax(one, two) vecmax(abs(one - two))
define mosratio(dr, ga, so, bu, rating) max(max(max(pairmax(dr, ga), pairmax(dr, so)), max(pairmax(dr, bu), pairmax(ga, so))), max(pairmax(ga, bu), pairmax(so, bu))) / rating
set stress = 0
set stress_device = none

* the two 312.5 MHz muxes, the 625 MHz mux and the probe; the idle loads are left out
set muxes = ( xma xmb xmc xmp )
set first = ( a0 b0 ma pd )
set second = ( a1 b1 mb vss )
set clocks = ( c312 c312 c625 cprobe )
set outputs = ( ma mb mc qp )
set mos = ( mpf01 mpf02 mnf01 mpf03 mnf02 mnf03 mpf04 mnf04 mnf05 mpf11 mpf12 mnf11 mpf13 mnf12 mnf13 mpf14 mnf14 mnf15
+ mpl1 mpl2 mnl1 mpl3 mpl4 mnl2 mps0 mps1 mns1 mns0 mps2 mps3 mns3 mns2 mpc mnc mpo1 mno1 mpo2 mno2 )
let index = 1
while index <= 4
  set x = $muxes[$&index]
  set d0 = $first[$&index]
  set d1 = $second[$&index]
  set ck = $clocks[$&index]
  set q = $outputs[$&index]
  set mos_d = ( $x[1].f0a $x[1].f0x $x[1].f0x $x[1].f0y $x[1].f0y $x[1].f0b $x[1].z0 $x[1].z0 $x[1].f0c
+ $x[1].f1a $x[1].f1x $x[1].f1x $x[1].f1y $x[1].f1y $x[1].f1b $x[1].z1 $x[1].z1 $x[1].f1c
+ $x[1].la $x[1].lu $x[1].lu $x[1].lb $x[1].z1l $x[1].z1l $x[1].sa $x[1].m $x[1].m $x[1].sb $x[1].sc $x[1].m $x[1].m $x[1].sd
+ $x[1].ckb $x[1].ckb $x[1].mb $x[1].mb $q $q )
  set mos_g = ( $d0 $ck $d0 $ck $x[1].f0x $ck $x[1].f0y $ck $x[1].f0y
+ $d1 $ck $d1 $ck $x[1].f1x $ck $x[1].f1y $ck $x[1].f1y
+ $x[1].z1 $ck $x[1].z1 $x[1].lu $ck $x[1].lu $x[1].z0 $ck $x[1].ckb $x[1].z0 $x[1].z1l $x[1].ckb $ck $x[1].z1l
+ $ck $ck $x[1].m $x[1].m $x[1].mb $x[1].mb )
  set mos_s = ( vdd $x[1].f0a vss vdd $x[1].f0b vss vdd $x[1].f0c vss
+ vdd $x[1].f1a vss vdd $x[1].f1b vss vdd $x[1].f1c vss
+ vdd $x[1].la vss vdd $x[1].lb vss vdd $x[1].sa $x[1].sb vss vdd $x[1].sc $x[1].sd vss
+ vdd vss vdd vss vdd vss )
  set mos_b = ( vdd vdd vss vdd vss vss vdd vss vss vdd vdd vss vdd vss vss vdd vss vss
+ vdd vdd vss vdd vdd vss vdd vdd vss vss vdd vdd vss vss vdd vss vdd vss vdd vss )
  let k = 1
  while k <= 38
    let r = mosratio(v($mos_d[$&k]), v($mos_g[$&k]), v($mos_s[$&k]), v($mos_b[$&k]), 1.5)
    if r > $stress
      set stress = "$&r"
      set stress_device = "$x[1].x$mos[$&k]"
    end
    let k = k + 1
  end
  let index = index + 1
end
echo stress_ratio = $stress
echo stress_device = $stress_device

* 1.25 GHz edge to converter output, found through the 625 MHz edge that launched the bit
let dmin = 1
let dmax = 0
let n = 1
while n <= 16
  meas tran tx when vdiff=0 cross=$&n from=14n > /dev/null
  let early = tx - 0.8n
  meas tran tc when v(c625)=$&half cross=LAST from=$&early to=$&tx > /dev/null
  let early = tc - 0.8n
  meas tran tk when v(ck1)=$&half rise=LAST from=$&early to=$&tc > /dev/null
  let delay = tx - tk
  if delay < dmin
    let dmin = delay
  end
  if delay > dmax
    let dmax = delay
  end
  let n = n + 1
end
let smin = dmin + launch_buffer
let smax = dmax + launch_buffer
echo ck_to_cml_min = $&dmin
echo ck_to_cml_max = $&dmax
echo source_to_cml_min = $&smin
echo source_to_cml_max = $&smax

* bit order, sampled mid-bit
meas tran tref when vdiff=0 cross=1 from=13n > /dev/null
let bits = vector(40)
let n = 0
while n < 40
  let ts = tref - 1.2n + n*0.8n
  meas tran vs find vdiff at=$&ts > /dev/null
  let bits[n] = vs gt 0
  let n = n + 1
end
echo received = $&bits

* a0 b0 a1 b1 of each word, best alignment
compose expect values 1 1 0 0 0 1 1 0 1 0 1 0 0 0 1 1 1 1 0 1 0 1 0 0 1 0 0 1 0 0 1 1
let best = 99
let shift = -1
let k = 0
while k <= 8
  let last = k + 31
  let segment = bits[$&k,$&last]
  let errors = 32*mean(abs(segment - expect))
  if errors < best
    let best = errors
    let shift = k
  end
  let k = k + 1
end
echo order_errors = $&best
echo order_shift = $&shift
.endc
.end
