mux2_cml block testbench
.include corner.spice
.include cells/mux2_cml.spice
.include cells/latch_cml.spice
.include cells/bias.spice

* supplies and reference ramp from zero, as in the clock-tree bench
vcc vcc 0 pwl(0 0 0.8n {vcc})
vdd vdd 0 pwl(0 0 0.8n {vdd})
iref vcc iref pwl(0 0 0.8n 100u)

* idle (pd high, tails off) until 1 ns, then awake; the bias settles before the test starts at 120 ns
vpd pd 0 pwl(0 0 0.8n {vdd} 1n {vdd} 1.2n 0)
xbias iref pd nb_clk nb_drv nb_mux nb_rt nb vcc vdd 0 bias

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
ion vcc von pwl(0 0 0.8n 40u)
xqon von von 0 0 npn13G2 Nx=1 selft=0

* two 2.5 Gb/s PRBS5 streams from 750 ohm data-level sources, each changing while the other is passed:
* the bits of the check below, one each 400 ps from 120.0 ns (a) and 120.2 ns (b), each n side the
* complement of its p side
vdref dref vcc -0.3
vap aps vcc pwl(
+ 0p 0 120380p 0 120420p -0.3 121980p -0.3 122020p 0 122380p 0
+ 122420p -0.3 123180p -0.3 123220p 0 123580p 0 123620p -0.3 123980p -0.3
+ 124020p 0 124780p 0 124820p -0.3 125580p -0.3 125620p 0 127580p 0
+ 127620p -0.3 128780p -0.3 128820p 0 129580p 0 129620p -0.3 129980p -0.3
+ 130020p 0 131180p 0 131220p -0.3 131580p -0.3 131620p 0 131980p 0
+ 132020p -0.3 132380p -0.3 132420p 0 132780p 0 132820p -0.3 134380p -0.3
+ 134420p 0 134780p 0 134820p -0.3 135580p -0.3 135620p 0
+ )
ean ans dref aps vcc -1
xrap aps ap 0 rppd w=1u l=2.63u
xran ans an 0 rppd w=1u l=2.63u
vbp bps vcc pwl(
+ 0p -0.3 120580p -0.3 120620p 0 120980p 0 121020p -0.3 121380p -0.3
+ 121420p 0 121780p 0 121820p -0.3 123380p -0.3 123420p 0 123780p 0
+ 123820p -0.3 124580p -0.3 124620p 0 124980p 0 125020p -0.3 125380p -0.3
+ 125420p 0 126180p 0 126220p -0.3 126980p -0.3 127020p 0 128980p 0
+ 129020p -0.3 130180p -0.3 130220p 0 130980p 0 131020p -0.3 131380p -0.3
+ 131420p 0 132580p 0 132620p -0.3 132980p -0.3 133020p 0 133380p 0
+ 133420p -0.3 133780p -0.3 133820p 0 134180p 0 134220p -0.3 135780p -0.3
+ 135820p 0
+ )
ebn bns dref bps vcc -1
xrbp bps bp 0 rppd w=1u l=2.63u
xrbn bns bn 0 rppd w=1u l=2.63u

* 5 Gb/s out, loaded by one more latch
xm ap an bp bn ckp ckn qp qn nb vcc 0 mux2_cml
xl qp qn ckp ckn lp ln nb vcc 0 latch_cml

.control
set num_threads=1
* operating point by a 50 ns transient with the sources held: Newton iteration and gmin stepping
* fail on these latches at some corners
optran 0 0 0 1p 50p 0
tran 2p 136400p 0 2p

* idle: tails off, clock on; the tail node sits on the drain of the lv tail device with its gate at 0 V
meas tran idle_tail find v(xm.tail) at=0.5n
meas tran idle_nb find v(nb) at=0.5n

* a is passed while ckp is high, b while it is low; each sampled in the middle of its half-period
let abits = vector(40)
compose abits values 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1
let bbits = vector(40)
compose bbits values 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1
let qd = v(qp) - v(qn)
let ckd = v(ckp) - v(ckn)
let errors = 0
let eye = 1
let k = 2
while k < 39
  let ta = 120200p + k * 400p
  let qa = 0
  meas tran qa find qd at=$&ta
  if ((qa > 0) ne (abits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qa) < eye)
    let eye = abs(qa)
  end
  let tb = 120400p + k * 400p
  let qb = 0
  meas tran qb find qd at=$&tb
  if ((qb > 0) ne (bbits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qb) < eye)
    let eye = abs(qb)
  end
  let k = k + 1
end
echo "bit_errors = $&errors"
echo "eye_centre_min_diff = $&eye"
meas tran q_high max v(qp) from=122000p to=136400p
meas tran q_low min v(qp) from=122000p to=136400p

* clock to output at every a-to-b and b-to-a change
let cq_min = 1
let cq_max = 0
let k = 2
while k < 39
  if (abits[k] ne bbits[k - 1])
    let tf = 120000p + k * 400p
    let tck = 0
    let tq = 0
    meas tran tck when ckd=0 rise=1 td=$&tf
    meas tran tq when qd=0 cross=1 td=$&tck
    let cq = tq - tck
    if (cq < cq_min)
      let cq_min = cq
    end
    if (cq > cq_max)
      let cq_max = cq
    end
  end
  if (bbits[k] ne abits[k])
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

* every npn: lowest Vce while conducting in the last 40 ps before each clock edge and at any time,
* highest Vce at any time
let late = time lt 122000p
let phase = time - 200p * floor(time / 200p)
let loud = 1 - (phase gt 40p) * (phase lt 80p)
let vce_on = 9
let vce_quiet = 9
let vce_max = 0
set col = ( qn qp qn qp xm.ea xm.eb )
set emi = ( xm.ea xm.ea xm.eb xm.eb xm.tail xm.tail )
set base = ( ap an bp bn ckp ckn )
foreach d 1 2 3 4 5 6
  let vce = v($col[$d]) - v($emi[$d])
  let off = (v($base[$d]) - v($emi[$d])) lt v(von)
  let vce_on = min(vce_on, vecmin(vce + 9 * off + 9 * late))
  let vce_quiet = min(vce_quiet, vecmin(vce + 9 * off + 9 * late + 9 * loud))
  let vce_max = max(vce_max, vecmax(vce))
end
echo "vce_min_quiescent = $&vce_quiet"
echo "vce_min_switching = $&vce_on"
echo "vce_max = $&vce_max"
meas tran tail_min min v(xm.tail) from=122000p to=136400p
meas tran tail_max max v(xm.tail) from=0 to=136400p
.endc
.end
