latch_cml_pk block testbench, spiral replaced by a short of its series resistance
.include corner.spice
.include cells/latch_cml_pk.spice
.include cells/bias.spice
* the spiral's series resistance as in models/spiral.spice, without its inductance and capacitance
.subckt spiral a b
rs a b 11.1304 tc1=3.217e-03
.ends spiral

* mux_pdrv's 2:1 mux as drawn in that cell (Nx=2 pairs, 1.5 mA, loads of the same resistance without
* spirals), without its followers and predriver
.subckt mux_pairs ap an bp bn ckp ckn nb vcc vss
xr1 vcc mxn vss rppd w=2u l=1.17u
xr2 vcc mxp vss rppd w=2u l=1.17u
xq1 mxn ap ea vss npn13G2 Nx=2 selft=0
xq2 mxp an ea vss npn13G2 Nx=2 selft=0
xq3 mxn bp eb vss npn13G2 Nx=2 selft=0
xq4 mxp bn eb vss npn13G2 Nx=2 selft=0
xq5 ea ckp tm vss npn13G2 Nx=2 selft=0
xq6 eb ckn tm vss npn13G2 Nx=2 selft=0
xm1 tm nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=30
cw1 mxp vss 3f
cw2 mxn vss 3f
.ends mux_pairs

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u

* idle (pd high, tails off) until 1 ns, then awake; the bias settles before the tests start at 120 ns
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xbias iref pd nb_clk nb vcc vdd 0 bias

* 5 GHz clock at the data level, edges 20 ps, brought to the clock level by emitter followers of
* 2 mA from 50 ohm. It runs for 44 cycles and then stops with ckp high.
vckp ckpp vcc pulse(-0.3 0 120040p 20p 20p 80p 200p 44)
vckn ckns vcc pulse(0 -0.3 120040p 20p 20p 80p 200p 44)
vstp ckps ckpp pwl(0 0 128900p 0 128920p 0.3)
vstn cknn ckns pwl(0 0 128900p 0 128920p -0.3)
xrsp ckps ckbp 0 rppd w=4u l=0.5u
xrsn cknn ckbn 0 rppd w=4u l=0.5u
xqfp vcc ckbp ckp 0 npn13G2 Nx=4 selft=0
xqfn vcc ckbn ckn 0 npn13G2 Nx=4 selft=0
xrfp ckp 0 0 rppd w=2u l=6.3u
xrfn ckn 0 0 rppd w=2u l=6.3u
vhigh hs vcc 0
vlow ls vcc -0.3

* a device counts as conducting above the Vbe of one emitter at 60 uA, a tenth of the tail in Nx=2
ion vcc von 60u
xqon von von 0 0 npn13G2 Nx=1 selft=0

* chain on alternate phases: a 5 Gb/s half-rate stream from 220 ohm, one UI later at every latch.
* Every output also drives one mux input, which passes its other input while the latch is open.
* After the clock stops the first latch stays open and takes a step up and a step down.
vdp dps vcc pwl(
+ 0p 0 120788p 0 120812p -0.3 121387p -0.3 121412p 0 121787p 0
+ 121812p -0.3 121987p -0.3 122012p 0 122588p 0 122612p -0.3 122787p -0.3
+ 122812p 0 122987p 0 123012p -0.3 123187p -0.3 123212p 0 123387p 0
+ 123412p -0.3 124187p -0.3 124212p 0 124388p 0 124412p -0.3 124787p -0.3
+ 124812p 0 124988p 0 125012p -0.3 125187p -0.3 125212p 0 125587p 0
+ 125612p -0.3 125987p -0.3 126012p 0 126987p 0 127012p -0.3 127587p -0.3
+ 127612p 0 128188p 0 128212p -0.3 129387p -0.3 129412p 0 130388p 0
+ 130412p -0.3
+ )
vdn dns vcc pwl(
+ 0p -0.3 120788p -0.3 120812p 0 121387p 0 121412p -0.3 121787p -0.3
+ 121812p 0 121987p 0 122012p -0.3 122588p -0.3 122612p 0 122787p 0
+ 122812p -0.3 122987p -0.3 123012p 0 123187p 0 123212p -0.3 123387p -0.3
+ 123412p 0 124187p 0 124212p -0.3 124388p -0.3 124412p 0 124787p 0
+ 124812p -0.3 124988p -0.3 125012p 0 125187p 0 125212p -0.3 125587p -0.3
+ 125612p 0 125987p 0 126012p -0.3 126987p -0.3 127012p 0 127587p 0
+ 127612p -0.3 128188p -0.3 128212p 0 129387p 0 129412p -0.3 130388p -0.3
+ 130412p 0
+ )
xrdp dps dp 0 rppd w=1u l=0.58u
xrdn dns dn 0 rppd w=1u l=0.58u
xc1 dp dn ckp ckn c1p c1n nb vcc 0 latch_cml_pk
xc2 c1p c1n ckn ckp c2p c2n nb vcc 0 latch_cml_pk
xc3 c2p c2n ckp ckn c3p c3n nb vcc 0 latch_cml_pk
xc4 c3p c3n ckn ckp c4p c4n nb vcc 0 latch_cml_pk
xc5 c4p c4n ckp ckn c5p c5n nb vcc 0 latch_cml_pk
xm1 c1p c1n hs ls ckn ckp nb vcc 0 mux_pairs
xm2 c2p c2n hs ls ckp ckn nb vcc 0 mux_pairs
xm3 c3p c3n hs ls ckn ckp nb vcc 0 mux_pairs
xm4 c4p c4n hs ls ckp ckn nb vcc 0 mux_pairs

* small current steps into both outputs of the first latch, open and settled low and high: the time
* constant over the resistance gives the capacitance at the output, and with the spiral's inductance
* the peaking ratio
iprobe_p 0 c1p pwl(0 0 131450p 0 131451p 20u)
iprobe_n 0 c1n pwl(0 0 131750p 0 131751p 20u)

* divide by two
xtm tsn tsp ckp ckn tmp tmn nb vcc 0 latch_cml_pk
xts tmp tmn ckn ckp tsp tsn nb vcc 0 latch_cml_pk
xmt tsp tsn hs ls ckp ckn nb vcc 0 mux_pairs

.control
set num_threads=1
* operating point by a 50 ns transient with the sources held: Newton iteration and gmin stepping
* fail on these latches at some corners
optran 0 0 0 10p 50n 0
tran 2p 132200p 0 2p

* idle: tails off, clock on; the tail node sits on the drain of the lv tail device with its gate at 0 V
meas tran idle_tail_c2 find v(xc2.tail) at=0.5n
meas tran idle_tail_tm find v(xtm.tail) at=0.5n
meas tran idle_nb find v(nb) at=0.5n
meas tran nb_at_start find v(nb) at=120000p

* chain: every output sampled 120 ps after its latch opens
let bits = vector(40)
compose bits values 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1
let ckd = v(ckp) - v(ckn)
let errors = 0
let eye = 1
let qd = v(c1p) - v(c1n)
let k = 4
while k < 36
  let ts = 120000p + k * 200p + 170p
  let qs = 0
  meas tran qs find qd at=$&ts
  if ((qs > 0) ne (bits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qs) < eye)
    let eye = abs(qs)
  end
  let k = k + 1
end
let qd = v(c2p) - v(c2n)
let k = 4
while k < 36
  let ts = 120000p + k * 200p + 270p
  let qs = 0
  meas tran qs find qd at=$&ts
  if ((qs > 0) ne (bits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qs) < eye)
    let eye = abs(qs)
  end
  let k = k + 1
end
let qd = v(c3p) - v(c3n)
let k = 4
while k < 36
  let ts = 120000p + k * 200p + 370p
  let qs = 0
  meas tran qs find qd at=$&ts
  if ((qs > 0) ne (bits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qs) < eye)
    let eye = abs(qs)
  end
  let k = k + 1
end
let qd = v(c4p) - v(c4n)
let k = 4
while k < 36
  let ts = 120000p + k * 200p + 470p
  let qs = 0
  meas tran qs find qd at=$&ts
  if ((qs > 0) ne (bits[k] > 0))
    let errors = errors + 1
  end
  if (abs(qs) < eye)
    let eye = abs(qs)
  end
  let k = k + 1
end
echo "chain_bit_errors = $&errors"
echo "chain_eye_min_diff = $&eye"

* clock to q of the second latch, which opens as ckp falls
let qd = v(c2p) - v(c2n)
let cq_min = 1
let cq_max = 0
let k = 4
while k < 36
  if (bits[k] ne bits[k - 1])
    let tf = 120000p + k * 200p + 100p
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

* divide by two: one output edge a clock cycle, full swing between edges
let td2 = v(tsp) - v(tsn)
let toggles = 0
let amp2 = 1
let j = 0
while j < 30
  let tj = 121050p + j * 200p
  let tk = tj + 200p
  let va = 0
  let vb = 0
  meas tran va find td2 at=$&tj
  meas tran vb find td2 at=$&tk
  if ((va > 0) ne (vb > 0))
    let toggles = toggles + 1
  end
  if (abs(va) < amp2)
    let amp2 = abs(va)
  end
  let j = j + 1
end
echo "divider_toggles_of_30 = $&toggles"
echo "divider_swing_min_diff = $&amp2"

* step response of the open first latch, loaded by the second (holding) and a mux passing its other input
let sd = v(c1p) - v(c1n)
meas tran s_lo avg sd from=129250p to=129380p
meas tran s_hi avg sd from=130250p to=130380p
meas tran s_pk max sd from=129400p to=130380p
meas tran s_lo2 avg sd from=131250p to=131380p
meas tran s_pk2 min sd from=130400p to=131380p
let s_amp = s_hi - s_lo
let overshoot_rise_pct = 100 * (s_pk - s_hi) / s_amp
let overshoot_fall_pct = 100 * (s_lo2 - s_pk2) / s_amp
let s10 = s_lo + 0.1 * s_amp
let s90 = s_lo + 0.9 * s_amp
meas tran t10 when sd=s10 rise=1 from=129350p
meas tran t90 when sd=s90 rise=1 from=129350p
meas tran f90 when sd=s90 fall=1 from=130350p
meas tran f10 when sd=s10 fall=1 from=130350p
let rise_10_90_ps = (t90 - t10) * 1e12
let fall_90_10_ps = (f10 - f90) * 1e12
meas tran p_hi avg v(c1p) from=130250p to=130380p
meas tran p_lo avg v(c1p) from=129250p to=129380p
meas tran p_pk max v(c1p) from=129400p to=130380p
let swing_single = p_hi - p_lo
let high_level_overshoot_mv = (p_pk - p_hi) * 1e3
echo "step_swing_diff = $&s_amp"
echo "step_swing_single = $&swing_single"
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"
echo "high_level_overshoot_mv = $&high_level_overshoot_mv"
echo "rise_10_90_ps = $&rise_10_90_ps"
echo "fall_90_10_ps = $&fall_90_10_ps"

* every npn of the chain and the divider: lowest Vce while conducting in the last 25 ps before each clock edge and at any time, highest Vce at any time
let late = (time lt 121000p) + (time gt 128800p)
let phase = time - 100p * floor(time / 100p)
let loud = 1 - (phase gt 25p) * (phase lt 45p)
let vce_on = 9
let vce_quiet = 9
let vce_max = 0
let vce = v(c1n) - v(xc1.ed)
let off = (v(dp) - v(xc1.ed)) lt v(von)
let vce_c11 = vecmin(vce + 9 * off + 9 * late)
let vce_c11_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c11_max = vecmax(vce)
if vce_c11_quiet < vce_quiet
  let vce_quiet = vce_c11_quiet
end
if vce_c11 < vce_on
  let vce_on = vce_c11
end
if vce_c11_max > vce_max
  let vce_max = vce_c11_max
end
let vce = v(c1p) - v(xc1.ed)
let off = (v(dn) - v(xc1.ed)) lt v(von)
let vce_c12 = vecmin(vce + 9 * off + 9 * late)
let vce_c12_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c12_max = vecmax(vce)
if vce_c12_quiet < vce_quiet
  let vce_quiet = vce_c12_quiet
end
if vce_c12 < vce_on
  let vce_on = vce_c12
end
if vce_c12_max > vce_max
  let vce_max = vce_c12_max
end
let vce = v(c1n) - v(xc1.eh)
let off = (v(c1p) - v(xc1.eh)) lt v(von)
let vce_c13 = vecmin(vce + 9 * off + 9 * late)
let vce_c13_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c13_max = vecmax(vce)
if vce_c13_quiet < vce_quiet
  let vce_quiet = vce_c13_quiet
end
if vce_c13 < vce_on
  let vce_on = vce_c13
end
if vce_c13_max > vce_max
  let vce_max = vce_c13_max
end
let vce = v(c1p) - v(xc1.eh)
let off = (v(c1n) - v(xc1.eh)) lt v(von)
let vce_c14 = vecmin(vce + 9 * off + 9 * late)
let vce_c14_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c14_max = vecmax(vce)
if vce_c14_quiet < vce_quiet
  let vce_quiet = vce_c14_quiet
end
if vce_c14 < vce_on
  let vce_on = vce_c14
end
if vce_c14_max > vce_max
  let vce_max = vce_c14_max
end
let vce = v(xc1.ed) - v(xc1.tail)
let off = (v(ckp) - v(xc1.tail)) lt v(von)
let vce_c15 = vecmin(vce + 9 * off + 9 * late)
let vce_c15_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c15_max = vecmax(vce)
if vce_c15_quiet < vce_quiet
  let vce_quiet = vce_c15_quiet
end
if vce_c15 < vce_on
  let vce_on = vce_c15
end
if vce_c15_max > vce_max
  let vce_max = vce_c15_max
end
let vce = v(xc1.eh) - v(xc1.tail)
let off = (v(ckn) - v(xc1.tail)) lt v(von)
let vce_c16 = vecmin(vce + 9 * off + 9 * late)
let vce_c16_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c16_max = vecmax(vce)
if vce_c16_quiet < vce_quiet
  let vce_quiet = vce_c16_quiet
end
if vce_c16 < vce_on
  let vce_on = vce_c16
end
if vce_c16_max > vce_max
  let vce_max = vce_c16_max
end
let vce = v(c2n) - v(xc2.ed)
let off = (v(c1p) - v(xc2.ed)) lt v(von)
let vce_c21 = vecmin(vce + 9 * off + 9 * late)
let vce_c21_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c21_max = vecmax(vce)
if vce_c21_quiet < vce_quiet
  let vce_quiet = vce_c21_quiet
end
if vce_c21 < vce_on
  let vce_on = vce_c21
end
if vce_c21_max > vce_max
  let vce_max = vce_c21_max
end
let vce = v(c2p) - v(xc2.ed)
let off = (v(c1n) - v(xc2.ed)) lt v(von)
let vce_c22 = vecmin(vce + 9 * off + 9 * late)
let vce_c22_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c22_max = vecmax(vce)
if vce_c22_quiet < vce_quiet
  let vce_quiet = vce_c22_quiet
end
if vce_c22 < vce_on
  let vce_on = vce_c22
end
if vce_c22_max > vce_max
  let vce_max = vce_c22_max
end
let vce = v(c2n) - v(xc2.eh)
let off = (v(c2p) - v(xc2.eh)) lt v(von)
let vce_c23 = vecmin(vce + 9 * off + 9 * late)
let vce_c23_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c23_max = vecmax(vce)
if vce_c23_quiet < vce_quiet
  let vce_quiet = vce_c23_quiet
end
if vce_c23 < vce_on
  let vce_on = vce_c23
end
if vce_c23_max > vce_max
  let vce_max = vce_c23_max
end
let vce = v(c2p) - v(xc2.eh)
let off = (v(c2n) - v(xc2.eh)) lt v(von)
let vce_c24 = vecmin(vce + 9 * off + 9 * late)
let vce_c24_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c24_max = vecmax(vce)
if vce_c24_quiet < vce_quiet
  let vce_quiet = vce_c24_quiet
end
if vce_c24 < vce_on
  let vce_on = vce_c24
end
if vce_c24_max > vce_max
  let vce_max = vce_c24_max
end
let vce = v(xc2.ed) - v(xc2.tail)
let off = (v(ckn) - v(xc2.tail)) lt v(von)
let vce_c25 = vecmin(vce + 9 * off + 9 * late)
let vce_c25_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c25_max = vecmax(vce)
if vce_c25_quiet < vce_quiet
  let vce_quiet = vce_c25_quiet
end
if vce_c25 < vce_on
  let vce_on = vce_c25
end
if vce_c25_max > vce_max
  let vce_max = vce_c25_max
end
let vce = v(xc2.eh) - v(xc2.tail)
let off = (v(ckp) - v(xc2.tail)) lt v(von)
let vce_c26 = vecmin(vce + 9 * off + 9 * late)
let vce_c26_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c26_max = vecmax(vce)
if vce_c26_quiet < vce_quiet
  let vce_quiet = vce_c26_quiet
end
if vce_c26 < vce_on
  let vce_on = vce_c26
end
if vce_c26_max > vce_max
  let vce_max = vce_c26_max
end
let vce = v(c3n) - v(xc3.ed)
let off = (v(c2p) - v(xc3.ed)) lt v(von)
let vce_c31 = vecmin(vce + 9 * off + 9 * late)
let vce_c31_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c31_max = vecmax(vce)
if vce_c31_quiet < vce_quiet
  let vce_quiet = vce_c31_quiet
end
if vce_c31 < vce_on
  let vce_on = vce_c31
end
if vce_c31_max > vce_max
  let vce_max = vce_c31_max
end
let vce = v(c3p) - v(xc3.ed)
let off = (v(c2n) - v(xc3.ed)) lt v(von)
let vce_c32 = vecmin(vce + 9 * off + 9 * late)
let vce_c32_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c32_max = vecmax(vce)
if vce_c32_quiet < vce_quiet
  let vce_quiet = vce_c32_quiet
end
if vce_c32 < vce_on
  let vce_on = vce_c32
end
if vce_c32_max > vce_max
  let vce_max = vce_c32_max
end
let vce = v(c3n) - v(xc3.eh)
let off = (v(c3p) - v(xc3.eh)) lt v(von)
let vce_c33 = vecmin(vce + 9 * off + 9 * late)
let vce_c33_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c33_max = vecmax(vce)
if vce_c33_quiet < vce_quiet
  let vce_quiet = vce_c33_quiet
end
if vce_c33 < vce_on
  let vce_on = vce_c33
end
if vce_c33_max > vce_max
  let vce_max = vce_c33_max
end
let vce = v(c3p) - v(xc3.eh)
let off = (v(c3n) - v(xc3.eh)) lt v(von)
let vce_c34 = vecmin(vce + 9 * off + 9 * late)
let vce_c34_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c34_max = vecmax(vce)
if vce_c34_quiet < vce_quiet
  let vce_quiet = vce_c34_quiet
end
if vce_c34 < vce_on
  let vce_on = vce_c34
end
if vce_c34_max > vce_max
  let vce_max = vce_c34_max
end
let vce = v(xc3.ed) - v(xc3.tail)
let off = (v(ckp) - v(xc3.tail)) lt v(von)
let vce_c35 = vecmin(vce + 9 * off + 9 * late)
let vce_c35_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c35_max = vecmax(vce)
if vce_c35_quiet < vce_quiet
  let vce_quiet = vce_c35_quiet
end
if vce_c35 < vce_on
  let vce_on = vce_c35
end
if vce_c35_max > vce_max
  let vce_max = vce_c35_max
end
let vce = v(xc3.eh) - v(xc3.tail)
let off = (v(ckn) - v(xc3.tail)) lt v(von)
let vce_c36 = vecmin(vce + 9 * off + 9 * late)
let vce_c36_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c36_max = vecmax(vce)
if vce_c36_quiet < vce_quiet
  let vce_quiet = vce_c36_quiet
end
if vce_c36 < vce_on
  let vce_on = vce_c36
end
if vce_c36_max > vce_max
  let vce_max = vce_c36_max
end
let vce = v(c4n) - v(xc4.ed)
let off = (v(c3p) - v(xc4.ed)) lt v(von)
let vce_c41 = vecmin(vce + 9 * off + 9 * late)
let vce_c41_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c41_max = vecmax(vce)
if vce_c41_quiet < vce_quiet
  let vce_quiet = vce_c41_quiet
end
if vce_c41 < vce_on
  let vce_on = vce_c41
end
if vce_c41_max > vce_max
  let vce_max = vce_c41_max
end
let vce = v(c4p) - v(xc4.ed)
let off = (v(c3n) - v(xc4.ed)) lt v(von)
let vce_c42 = vecmin(vce + 9 * off + 9 * late)
let vce_c42_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c42_max = vecmax(vce)
if vce_c42_quiet < vce_quiet
  let vce_quiet = vce_c42_quiet
end
if vce_c42 < vce_on
  let vce_on = vce_c42
end
if vce_c42_max > vce_max
  let vce_max = vce_c42_max
end
let vce = v(c4n) - v(xc4.eh)
let off = (v(c4p) - v(xc4.eh)) lt v(von)
let vce_c43 = vecmin(vce + 9 * off + 9 * late)
let vce_c43_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c43_max = vecmax(vce)
if vce_c43_quiet < vce_quiet
  let vce_quiet = vce_c43_quiet
end
if vce_c43 < vce_on
  let vce_on = vce_c43
end
if vce_c43_max > vce_max
  let vce_max = vce_c43_max
end
let vce = v(c4p) - v(xc4.eh)
let off = (v(c4n) - v(xc4.eh)) lt v(von)
let vce_c44 = vecmin(vce + 9 * off + 9 * late)
let vce_c44_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c44_max = vecmax(vce)
if vce_c44_quiet < vce_quiet
  let vce_quiet = vce_c44_quiet
end
if vce_c44 < vce_on
  let vce_on = vce_c44
end
if vce_c44_max > vce_max
  let vce_max = vce_c44_max
end
let vce = v(xc4.ed) - v(xc4.tail)
let off = (v(ckn) - v(xc4.tail)) lt v(von)
let vce_c45 = vecmin(vce + 9 * off + 9 * late)
let vce_c45_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c45_max = vecmax(vce)
if vce_c45_quiet < vce_quiet
  let vce_quiet = vce_c45_quiet
end
if vce_c45 < vce_on
  let vce_on = vce_c45
end
if vce_c45_max > vce_max
  let vce_max = vce_c45_max
end
let vce = v(xc4.eh) - v(xc4.tail)
let off = (v(ckp) - v(xc4.tail)) lt v(von)
let vce_c46 = vecmin(vce + 9 * off + 9 * late)
let vce_c46_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_c46_max = vecmax(vce)
if vce_c46_quiet < vce_quiet
  let vce_quiet = vce_c46_quiet
end
if vce_c46 < vce_on
  let vce_on = vce_c46
end
if vce_c46_max > vce_max
  let vce_max = vce_c46_max
end
let vce = v(tmn) - v(xtm.ed)
let off = (v(tsn) - v(xtm.ed)) lt v(von)
let vce_tm1 = vecmin(vce + 9 * off + 9 * late)
let vce_tm1_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_tm1_max = vecmax(vce)
if vce_tm1_quiet < vce_quiet
  let vce_quiet = vce_tm1_quiet
end
if vce_tm1 < vce_on
  let vce_on = vce_tm1
end
if vce_tm1_max > vce_max
  let vce_max = vce_tm1_max
end
let vce = v(tmp) - v(xtm.ed)
let off = (v(tsp) - v(xtm.ed)) lt v(von)
let vce_tm2 = vecmin(vce + 9 * off + 9 * late)
let vce_tm2_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_tm2_max = vecmax(vce)
if vce_tm2_quiet < vce_quiet
  let vce_quiet = vce_tm2_quiet
end
if vce_tm2 < vce_on
  let vce_on = vce_tm2
end
if vce_tm2_max > vce_max
  let vce_max = vce_tm2_max
end
let vce = v(tmn) - v(xtm.eh)
let off = (v(tmp) - v(xtm.eh)) lt v(von)
let vce_tm3 = vecmin(vce + 9 * off + 9 * late)
let vce_tm3_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_tm3_max = vecmax(vce)
if vce_tm3_quiet < vce_quiet
  let vce_quiet = vce_tm3_quiet
end
if vce_tm3 < vce_on
  let vce_on = vce_tm3
end
if vce_tm3_max > vce_max
  let vce_max = vce_tm3_max
end
let vce = v(tmp) - v(xtm.eh)
let off = (v(tmn) - v(xtm.eh)) lt v(von)
let vce_tm4 = vecmin(vce + 9 * off + 9 * late)
let vce_tm4_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_tm4_max = vecmax(vce)
if vce_tm4_quiet < vce_quiet
  let vce_quiet = vce_tm4_quiet
end
if vce_tm4 < vce_on
  let vce_on = vce_tm4
end
if vce_tm4_max > vce_max
  let vce_max = vce_tm4_max
end
let vce = v(xtm.ed) - v(xtm.tail)
let off = (v(ckp) - v(xtm.tail)) lt v(von)
let vce_tm5 = vecmin(vce + 9 * off + 9 * late)
let vce_tm5_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_tm5_max = vecmax(vce)
if vce_tm5_quiet < vce_quiet
  let vce_quiet = vce_tm5_quiet
end
if vce_tm5 < vce_on
  let vce_on = vce_tm5
end
if vce_tm5_max > vce_max
  let vce_max = vce_tm5_max
end
let vce = v(xtm.eh) - v(xtm.tail)
let off = (v(ckn) - v(xtm.tail)) lt v(von)
let vce_tm6 = vecmin(vce + 9 * off + 9 * late)
let vce_tm6_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_tm6_max = vecmax(vce)
if vce_tm6_quiet < vce_quiet
  let vce_quiet = vce_tm6_quiet
end
if vce_tm6 < vce_on
  let vce_on = vce_tm6
end
if vce_tm6_max > vce_max
  let vce_max = vce_tm6_max
end
let vce = v(tsn) - v(xts.ed)
let off = (v(tmp) - v(xts.ed)) lt v(von)
let vce_ts1 = vecmin(vce + 9 * off + 9 * late)
let vce_ts1_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_ts1_max = vecmax(vce)
if vce_ts1_quiet < vce_quiet
  let vce_quiet = vce_ts1_quiet
end
if vce_ts1 < vce_on
  let vce_on = vce_ts1
end
if vce_ts1_max > vce_max
  let vce_max = vce_ts1_max
end
let vce = v(tsp) - v(xts.ed)
let off = (v(tmn) - v(xts.ed)) lt v(von)
let vce_ts2 = vecmin(vce + 9 * off + 9 * late)
let vce_ts2_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_ts2_max = vecmax(vce)
if vce_ts2_quiet < vce_quiet
  let vce_quiet = vce_ts2_quiet
end
if vce_ts2 < vce_on
  let vce_on = vce_ts2
end
if vce_ts2_max > vce_max
  let vce_max = vce_ts2_max
end
let vce = v(tsn) - v(xts.eh)
let off = (v(tsp) - v(xts.eh)) lt v(von)
let vce_ts3 = vecmin(vce + 9 * off + 9 * late)
let vce_ts3_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_ts3_max = vecmax(vce)
if vce_ts3_quiet < vce_quiet
  let vce_quiet = vce_ts3_quiet
end
if vce_ts3 < vce_on
  let vce_on = vce_ts3
end
if vce_ts3_max > vce_max
  let vce_max = vce_ts3_max
end
let vce = v(tsp) - v(xts.eh)
let off = (v(tsn) - v(xts.eh)) lt v(von)
let vce_ts4 = vecmin(vce + 9 * off + 9 * late)
let vce_ts4_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_ts4_max = vecmax(vce)
if vce_ts4_quiet < vce_quiet
  let vce_quiet = vce_ts4_quiet
end
if vce_ts4 < vce_on
  let vce_on = vce_ts4
end
if vce_ts4_max > vce_max
  let vce_max = vce_ts4_max
end
let vce = v(xts.ed) - v(xts.tail)
let off = (v(ckn) - v(xts.tail)) lt v(von)
let vce_ts5 = vecmin(vce + 9 * off + 9 * late)
let vce_ts5_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_ts5_max = vecmax(vce)
if vce_ts5_quiet < vce_quiet
  let vce_quiet = vce_ts5_quiet
end
if vce_ts5 < vce_on
  let vce_on = vce_ts5
end
if vce_ts5_max > vce_max
  let vce_max = vce_ts5_max
end
let vce = v(xts.eh) - v(xts.tail)
let off = (v(ckp) - v(xts.tail)) lt v(von)
let vce_ts6 = vecmin(vce + 9 * off + 9 * late)
let vce_ts6_quiet = vecmin(vce + 9 * off + 9 * late + 9 * loud)
let vce_ts6_max = vecmax(vce)
if vce_ts6_quiet < vce_quiet
  let vce_quiet = vce_ts6_quiet
end
if vce_ts6 < vce_on
  let vce_on = vce_ts6
end
if vce_ts6_max > vce_max
  let vce_max = vce_ts6_max
end
echo "vce_min_quiescent = $&vce_quiet"
echo "vce_min_switching = $&vce_on"
echo "vce_max = $&vce_max"
meas tran tail_min min v(xc2.tail) from=121000p to=128800p
meas tran tail_max max v(xc2.tail) from=0 to=132200p
meas tran clock_high max v(ckp) from=121000p to=128800p

* output capacitance, mean of the low and the high output, and the peaking ratio that the spiral's
* 0.4997 nH gives with the 232 ohm load
let c_sum = 0
let t_step = 131450p
let t_before = t_step - 5p
let t_after = t_step + 300p
meas tran v0_p find v(c1p) at=$&t_before
meas tran v1_p find v(c1p) at=$&t_after
let v63 = v0_p + 0.632 * (v1_p - v0_p)
meas tran t63_p when v(c1p)=$&v63 rise=1 td=$&t_step
let c_sum = c_sum + (t63_p - t_step) / ((v1_p - v0_p) / 20u)
let t_step = 131750p
let t_before = t_step - 5p
let t_after = t_step + 300p
meas tran v0_n find v(c1n) at=$&t_before
meas tran v1_n find v(c1n) at=$&t_after
let v63 = v0_n + 0.632 * (v1_n - v0_n)
meas tran t63_n when v(c1n)=$&v63 rise=1 td=$&t_step
let c_sum = c_sum + (t63_n - t_step) / ((v1_n - v0_n) / 20u)
let c_out_ff = c_sum / 2 * 1e15
let peaking_m = 4.997e-10 / (232 * 232 * c_sum / 2)
echo "c_out_ff = $&c_out_ff"
echo "peaking_m = $&peaking_m"
.endc
.end
