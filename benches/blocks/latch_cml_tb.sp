latch_cml block testbench
.include corner.spice
.include cells/latch_cml.spice
.include cells/bias.spice

* supplies, reference and every level tied to vcc rise from zero over 10 ns; stimulus times count from t0
.param t0=50n
vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})
iref vcc iref pwl(0 0 10n 100u)

* idle (pd high, tails off) until t0 + 1 ns, then awake; the bias settles before the test starts
* at t0 + 120 ns
vpd pd 0 pwl(0 0 10n {vdd} {t0+1n} {vdd} {t0+1.2n} 0)
xbias iref pd nb_clk nb_drv nb_mux nb_rt nb vcc vdd 0 bias

* 2.5 GHz clock at the data level, brought to the clock level by an emitter follower
vckr ckr vcc pwl(0 0 10n -0.3)
vckp ckps ckr pulse(0 0.3 {t0+120080p} 40p 40p 160p 400p)
vckn ckns vcc pulse(0 -0.3 {t0+120080p} 40p 40p 160p 400p)
xrsp ckps ckbp 0 rppd w=1u l=0.76u
xrsn ckns ckbn 0 rppd w=1u l=0.76u
xqfp vcc ckbp ckp 0 npn13G2 Nx=1 selft=0
xqfn vcc ckbn ckn 0 npn13G2 Nx=1 selft=0
xrfp ckp 0 0 rppd w=1u l=16u
xrfn ckn 0 0 rppd w=1u l=16u

* a device counts as conducting above the Vbe of one emitter at 40 uA, a tenth of the tail
ion vcc von pwl(0 0 10n 40u)
xqon von von 0 0 npn13G2 Nx=1 selft=0

* 2.5 Gb/s PRBS5 from a 750 ohm data-level source, edges 40 ps: the bits of the check below, one
* each 400 ps from t0 + 120.1 ns; dns is the complement of dps
vdp dps vcc pwl(
+ 0p 0 120480p 0 120520p -0.3 122080p -0.3 122120p 0 122480p 0
+ 122520p -0.3 123280p -0.3 123320p 0 123680p 0 123720p -0.3 124080p -0.3
+ 124120p 0 124880p 0 124920p -0.3 125680p -0.3 125720p 0 127680p 0
+ 127720p -0.3 128880p -0.3 128920p 0 129680p 0 129720p -0.3 130080p -0.3
+ 130120p 0 131280p 0 131320p -0.3 131680p -0.3 131720p 0 132080p 0
+ 132120p -0.3 132480p -0.3 132520p 0 132880p 0 132920p -0.3 134480p -0.3
+ 134520p 0 134880p 0 134920p -0.3 135680p -0.3 135720p 0
+ ) td={t0}
vdref dref vcc pwl(0 0 10n -0.3)
edn dns dref dps vcc -1
xrdp dps dp 0 rppd w=1u l=2.63u
xrdn dns dn 0 rppd w=1u l=2.63u

* master open while ckp is high, slave while it is low, and one more latch as load
xm dp dn ckp ckn mp mn nb vcc 0 latch_cml
xs mp mn ckn ckp qp qn nb vcc 0 latch_cml
xl qp qn ckp ckn lp ln nb vcc 0 latch_cml

.control
set num_threads=1
* The sources rise from zero in the transient itself, since ngspice's optran steps the supplies, and
* a held-source optran start stopped at fast_hot_low. A 50 ps optran with every source still at zero
* gives the all-zero start.
let t0 = 50n
optran 0 0 0 1p 50p 0
tran 2p 186400p 0 2p

* idle: tails off, clock on; the tail node sits on the drain of the lv tail device with its gate at 0 V
let t_idle = t0 + 0.5n
meas tran idle_tail find v(xs.tail) at=$&t_idle
meas tran idle_nb find v(nb) at=$&t_idle

* the slave output is sampled in the middle of its holding half-period
let bits = vector(40)
compose bits values 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1
let qd = v(qp) - v(qn)
let ckd = v(ckp) - v(ckn)
let errors = 0
let swing = 1
let k = 2
while k < 40
  let ts = t0 + 120600p + k * 400p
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
let check_from = t0 + 122000p
let check_to = t0 + 136400p
meas tran q_high max v(qp) from=$&check_from to=$&check_to
meas tran q_low min v(qp) from=$&check_from to=$&check_to

* clock to q of the slave, which opens as ckp falls
let cq_min = 1
let cq_max = 0
let k = 2
while k < 39
  if (bits[k] ne bits[k - 1])
    let tf = t0 + 120200p + k * 400p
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

* every npn of master and slave: lowest Vce while conducting in the last 40 ps before each clock edge
* and at any time, highest Vce at any time
let late = time lt check_from
let phase = (time - t0) - 200p * floor((time - t0) / 200p)
let loud = 1 - (phase gt 40p) * (phase lt 80p)
let vce_on = 9
let vce_quiet = 9
let vce_max = 0
set latches = ( xm xs )
set inp = ( dp mp )
set inn = ( dn mn )
set ckopen = ( ckp ckn )
set ckhold = ( ckn ckp )
set outp = ( mp qp )
set outn = ( mn qn )
foreach n 1 2
  set x = $latches[$n]
  set col = ( $outn[$n] $outp[$n] $outn[$n] $outp[$n] {$x}.ed {$x}.eh )
  set emi = ( {$x}.ed {$x}.ed {$x}.eh {$x}.eh {$x}.tail {$x}.tail )
  set base = ( $inp[$n] $inn[$n] $outp[$n] $outn[$n] $ckopen[$n] $ckhold[$n] )
  foreach d 1 2 3 4 5 6
    let vce = v($col[$d]) - v($emi[$d])
    let off = (v($base[$d]) - v($emi[$d])) lt v(von)
    let vce_on = min(vce_on, vecmin(vce + 9 * off + 9 * late))
    let vce_quiet = min(vce_quiet, vecmin(vce + 9 * off + 9 * late + 9 * loud))
    let vce_max = max(vce_max, vecmax(vce))
  end
end
echo "vce_min_quiescent = $&vce_quiet"
echo "vce_min_switching = $&vce_on"
echo "vce_max = $&vce_max"
meas tran tail_min min v(xs.tail) from=$&check_from to=$&check_to
meas tran tail_max max v(xs.tail) from=$&t0 to=$&check_to
.endc
.end
