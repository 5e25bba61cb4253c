latch_cml block testbench
.include corner.spice
.include cells/latch_cml.spice
.include cells/bias.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u

* idle (pd high, tails off) until 1 ns, then awake; the bias settles before the test starts at 120 ns
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xbias iref pd nb_clk nb vcc vdd 0 bias

* 2.5 GHz clock at the data level, brought to the clock level by an emitter follower
vckp ckps vcc pulse(-0.3 0 120080p 40p 40p 160p 400p)
vckn ckns vcc pulse(0 -0.3 120080p 40p 40p 160p 400p)
xrsp ckps ckbp 0 rppd w=1u l=0.76u
xrsn ckns ckbn 0 rppd w=1u l=0.76u
xqfp vcc ckbp ckp 0 npn13G2 Nx=1 selft=0
xqfn vcc ckbn ckn 0 npn13G2 Nx=1 selft=0
xrfp ckp 0 0 rppd w=1u l=16u
xrfn ckn 0 0 rppd w=1u l=16u

* a device counts as conducting above the Vbe of one emitter at 40 uA, a tenth of the tail
ion vcc von 40u
xqon von von 0 0 npn13G2 Nx=1 selft=0

* 2.5 Gb/s PRBS5 from a 750 ohm data-level source, edges 40 ps
vdp dps vcc pwl(
+ 0p 0 120480p 0 120520p -0.3 122080p -0.3 122120p 0 122480p 0
+ 122520p -0.3 123280p -0.3 123320p 0 123680p 0 123720p -0.3 124080p -0.3
+ 124120p 0 124880p 0 124920p -0.3 125680p -0.3 125720p 0 127680p 0
+ 127720p -0.3 128880p -0.3 128920p 0 129680p 0 129720p -0.3 130080p -0.3
+ 130120p 0 131280p 0 131320p -0.3 131680p -0.3 131720p 0 132080p 0
+ 132120p -0.3 132480p -0.3 132520p 0 132880p 0 132920p -0.3 134480p -0.3
+ 134520p 0 134880p 0 134920p -0.3 135680p -0.3 135720p 0
+ )
vdn dns vcc pwl(
+ 0p -0.3 120480p -0.3 120520p 0 122080p 0 122120p -0.3 122480p -0.3
+ 122520p 0 123280p 0 123320p -0.3 123680p -0.3 123720p 0 124080p 0
+ 124120p -0.3 124880p -0.3 124920p 0 125680p 0 125720p -0.3 127680p -0.3
+ 127720p 0 128880p 0 128920p -0.3 129680p -0.3 129720p 0 130080p 0
+ 130120p -0.3 131280p -0.3 131320p 0 131680p 0 131720p -0.3 132080p -0.3
+ 132120p 0 132480p 0 132520p -0.3 132880p -0.3 132920p 0 134480p 0
+ 134520p -0.3 134880p -0.3 134920p 0 135680p 0 135720p -0.3
+ )
xrdp dps dp 0 rppd w=1u l=2.63u
xrdn dns dn 0 rppd w=1u l=2.63u

* master open while ckp is high, slave while it is low, and one more latch as load
xm dp dn ckp ckn mp mn nb vcc 0 latch_cml
xs mp mn ckn ckp qp qn nb vcc 0 latch_cml
xl qp qn ckp ckn lp ln nb vcc 0 latch_cml

.control
set num_threads=1
* operating point by a 50 ns transient with the sources held: Newton iteration and gmin stepping
* fail on these latches at some corners
optran 0 0 0 10p 50n 0
tran 2p 136400p 0 2p

* idle: tails off, clock on; the tail node sits on the drain of the lv tail device with its gate at 0 V
meas tran idle_tail find v(xs.tail) at=0.5n
meas tran idle_nb find v(nb) at=0.5n

* the slave output is sampled in the middle of its holding half-period
let bits = vector(40)
compose bits values 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1
let qd = v(qp) - v(qn)
let ckd = v(ckp) - v(ckn)
let errors = 0
let swing = 1
let k = 2
while k < 40
  let ts = 120600p + k * 400p
  let qs = 0
  meas tran qs find qd at=$&ts
  if ((qs > 0) ne (bits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qs) < swing)
    let swing = abs(qs)
  end
  let k = k + 1
end
echo "bit_errors = $&errors"
echo "swing_min_diff = $&swing"
meas tran q_high max v(qp) from=122000p to=136400p
meas tran q_low min v(qp) from=122000p to=136400p

* clock to q of the slave, which opens as ckp falls
let cq_min = 1
let cq_max = 0
let k = 2
while k < 39
  if (bits[k] ne bits[k - 1])
    let tf = 120200p + k * 400p
    let tck = 0
    let tq = 0
    meas tran tck when ckd=0 fall=1 td=$&tf
    meas tran tq when qd=0 cross=1 td=$&tck
    let cq = tq - tck
    if (cq < cq_min)
      let cq_min = cq
    end
    if (cq > cq_max)
      let cq_max = cq
    end
  end
  let k = k + 1
end
let cq_min_ps = cq_min * 1e12
let cq_max_ps = cq_max * 1e12
echo "clk_to_q_min_ps = $&cq_min_ps"
echo "clk_to_q_max_ps = $&cq_max_ps"

* every npn of master and slave: lowest Vce while conducting in the last 40 ps before each clock edge and at any time, highest Vce at any time
let late = time lt 122000p
let phase = time - 200p * floor(time / 200p)
let loud = 1 - (phase gt 40p) * (phase lt 80p)
let vce_on = 9
let vce_quiet = 9
let vce_max = 0
let vce = v(mn) - v(xm.ed)
let off = (v(dp) - v(xm.ed)) lt v(von)
let vce_m1 = vecmin(vce + 9 * off + 9 * late)
let vce_m1_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_m1_max = vecmax(vce)
if vce_m1_quiet < vce_quiet
  let vce_quiet = vce_m1_quiet
end
if vce_m1 < vce_on
  let vce_on = vce_m1
end
if vce_m1_max > vce_max
  let vce_max = vce_m1_max
end
let vce = v(mp) - v(xm.ed)
let off = (v(dn) - v(xm.ed)) lt v(von)
let vce_m2 = vecmin(vce + 9 * off + 9 * late)
let vce_m2_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_m2_max = vecmax(vce)
if vce_m2_quiet < vce_quiet
  let vce_quiet = vce_m2_quiet
end
if vce_m2 < vce_on
  let vce_on = vce_m2
end
if vce_m2_max > vce_max
  let vce_max = vce_m2_max
end
let vce = v(mn) - v(xm.eh)
let off = (v(mp) - v(xm.eh)) lt v(von)
let vce_m3 = vecmin(vce + 9 * off + 9 * late)
let vce_m3_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_m3_max = vecmax(vce)
if vce_m3_quiet < vce_quiet
  let vce_quiet = vce_m3_quiet
end
if vce_m3 < vce_on
  let vce_on = vce_m3
end
if vce_m3_max > vce_max
  let vce_max = vce_m3_max
end
let vce = v(mp) - v(xm.eh)
let off = (v(mn) - v(xm.eh)) lt v(von)
let vce_m4 = vecmin(vce + 9 * off + 9 * late)
let vce_m4_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_m4_max = vecmax(vce)
if vce_m4_quiet < vce_quiet
  let vce_quiet = vce_m4_quiet
end
if vce_m4 < vce_on
  let vce_on = vce_m4
end
if vce_m4_max > vce_max
  let vce_max = vce_m4_max
end
let vce = v(xm.ed) - v(xm.tail)
let off = (v(ckp) - v(xm.tail)) lt v(von)
let vce_m5 = vecmin(vce + 9 * off + 9 * late)
let vce_m5_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_m5_max = vecmax(vce)
if vce_m5_quiet < vce_quiet
  let vce_quiet = vce_m5_quiet
end
if vce_m5 < vce_on
  let vce_on = vce_m5
end
if vce_m5_max > vce_max
  let vce_max = vce_m5_max
end
let vce = v(xm.eh) - v(xm.tail)
let off = (v(ckn) - v(xm.tail)) lt v(von)
let vce_m6 = vecmin(vce + 9 * off + 9 * late)
let vce_m6_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_m6_max = vecmax(vce)
if vce_m6_quiet < vce_quiet
  let vce_quiet = vce_m6_quiet
end
if vce_m6 < vce_on
  let vce_on = vce_m6
end
if vce_m6_max > vce_max
  let vce_max = vce_m6_max
end
let vce = v(qn) - v(xs.ed)
let off = (v(mp) - v(xs.ed)) lt v(von)
let vce_s1 = vecmin(vce + 9 * off + 9 * late)
let vce_s1_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_s1_max = vecmax(vce)
if vce_s1_quiet < vce_quiet
  let vce_quiet = vce_s1_quiet
end
if vce_s1 < vce_on
  let vce_on = vce_s1
end
if vce_s1_max > vce_max
  let vce_max = vce_s1_max
end
let vce = v(qp) - v(xs.ed)
let off = (v(mn) - v(xs.ed)) lt v(von)
let vce_s2 = vecmin(vce + 9 * off + 9 * late)
let vce_s2_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_s2_max = vecmax(vce)
if vce_s2_quiet < vce_quiet
  let vce_quiet = vce_s2_quiet
end
if vce_s2 < vce_on
  let vce_on = vce_s2
end
if vce_s2_max > vce_max
  let vce_max = vce_s2_max
end
let vce = v(qn) - v(xs.eh)
let off = (v(qp) - v(xs.eh)) lt v(von)
let vce_s3 = vecmin(vce + 9 * off + 9 * late)
let vce_s3_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_s3_max = vecmax(vce)
if vce_s3_quiet < vce_quiet
  let vce_quiet = vce_s3_quiet
end
if vce_s3 < vce_on
  let vce_on = vce_s3
end
if vce_s3_max > vce_max
  let vce_max = vce_s3_max
end
let vce = v(qp) - v(xs.eh)
let off = (v(qn) - v(xs.eh)) lt v(von)
let vce_s4 = vecmin(vce + 9 * off + 9 * late)
let vce_s4_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_s4_max = vecmax(vce)
if vce_s4_quiet < vce_quiet
  let vce_quiet = vce_s4_quiet
end
if vce_s4 < vce_on
  let vce_on = vce_s4
end
if vce_s4_max > vce_max
  let vce_max = vce_s4_max
end
let vce = v(xs.ed) - v(xs.tail)
let off = (v(ckn) - v(xs.tail)) lt v(von)
let vce_s5 = vecmin(vce + 9 * off + 9 * late)
let vce_s5_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_s5_max = vecmax(vce)
if vce_s5_quiet < vce_quiet
  let vce_quiet = vce_s5_quiet
end
if vce_s5 < vce_on
  let vce_on = vce_s5
end
if vce_s5_max > vce_max
  let vce_max = vce_s5_max
end
let vce = v(xs.eh) - v(xs.tail)
let off = (v(ckp) - v(xs.tail)) lt v(von)
let vce_s6 = vecmin(vce + 9 * off + 9 * late)
let vce_s6_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_s6_max = vecmax(vce)
if vce_s6_quiet < vce_quiet
  let vce_quiet = vce_s6_quiet
end
if vce_s6 < vce_on
  let vce_on = vce_s6
end
if vce_s6_max > vce_max
  let vce_max = vce_s6_max
end
echo "vce_min_quiescent = $&vce_quiet"
echo "vce_min_switching = $&vce_on"
echo "vce_max = $&vce_max"
meas tran tail_min min v(xs.tail) from=122000p to=136400p
meas tran tail_max max v(xs.tail) from=0 to=136400p
.endc
.end
