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

* supplies, reference and every level tied to vcc rise from zero over 10 ns; stimulus times count from t0
.param t0=50n
vcc vcc 0 pwl(0 0 10n {vcc})
vdd vdd 0 pwl(0 0 10n {vdd})
iref vcc iref pwl(0 0 10n 100u)

* idle (pd high, tails off) until 1 ns, then awake; the bias settles before the tests start at 120 ns
vpd pd 0 pwl(0 0 10n {vdd} {t0+1n} {vdd} {t0+1.2n} 0)
xbias iref pd nb_clk nb_drv nb_mux nb nb_ser vcc vdd 0 bias

* 5 GHz clock at the data level, edges 20 ps, brought to the clock level by emitter followers of
* 2 mA from 50 ohm. It runs for 44 cycles and then stops with ckp high.
vckr ckr vcc pwl(0 0 10n -0.3)
vckp ckpp ckr pulse(0 0.3 {t0+120040p} 20p 20p 80p 200p 44)
vckn ckns vcc pulse(0 -0.3 {t0+120040p} 20p 20p 80p 200p 44)
vstp ckps ckpp pwl(0 0 128900p 0 128920p 0.3) td={t0}
vstn cknn ckns pwl(0 0 128900p 0 128920p -0.3) td={t0}
xrsp ckps ckbp 0 rppd w=4u l=0.5u
xrsn cknn ckbn 0 rppd w=4u l=0.5u
xqfp vcc ckbp ckp 0 npn13G2 Nx=4 selft=0
xqfn vcc ckbn ckn 0 npn13G2 Nx=4 selft=0
xrfp ckp 0 0 rppd w=2u l=6.3u
xrfn ckn 0 0 rppd w=2u l=6.3u
vhigh hs vcc 0
vlow ls vcc pwl(0 0 10n -0.3)

* a device counts as conducting above the Vbe of one emitter at 60 uA, a tenth of the tail in Nx=2
ion vcc von pwl(0 0 10n 60u)
xqon von von 0 0 npn13G2 Nx=1 selft=0

* chain on alternate phases: a 5 Gb/s half-rate stream from 220 ohm, one UI later at every latch.
* Every output also drives one mux input, which passes its other input while the latch is open.
* After the clock stops the first latch stays open and takes a step up and a step down.
* dps carries the bits of the chain check, 200 ps each from 120 ns, then a high bit, the step low at
* 128.2 ns, up at 129.4 ns and down at 130.4 ns; dns is its complement.
vdp dps vcc pwl(
+ 0p 0 120788p 0 120812p -0.3 121387p -0.3 121412p 0 121787p 0
+ 121812p -0.3 121987p -0.3 122012p 0 122588p 0 122612p -0.3 122787p -0.3
+ 122812p 0 122987p 0 123012p -0.3 123187p -0.3 123212p 0 123387p 0
+ 123412p -0.3 124187p -0.3 124212p 0 124388p 0 124412p -0.3 124787p -0.3
+ 124812p 0 124988p 0 125012p -0.3 125187p -0.3 125212p 0 125587p 0
+ 125612p -0.3 125987p -0.3 126012p 0 126987p 0 127012p -0.3 127587p -0.3
+ 127612p 0 128188p 0 128212p -0.3 129387p -0.3 129412p 0 130388p 0
+ 130412p -0.3
+ ) td={t0}
vdref dref vcc pwl(0 0 10n -0.3)
edn dns dref dps vcc -1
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
iprobe_p 0 c1p pwl(0 0 {t0+131450p} 0 {t0+131451p} 20u)
iprobe_n 0 c1n pwl(0 0 {t0+131750p} 0 {t0+131751p} 20u)

* divide by two
xtm tsn tsp ckp ckn tmp tmn nb vcc 0 latch_cml_pk
xts tmp tmn ckn ckp tsp tsn nb vcc 0 latch_cml_pk
xmt tsp tsn hs ls ckp ckn nb vcc 0 mux_pairs

.control
set num_threads=1
* The sources rise from zero in the transient itself, since ngspice's optran steps the supplies. A
* 50 ps optran with every source still at zero gives the all-zero start. The 2 ps step limit is lifted
* from the end of the ramp at 10 ns until t0.
let t0 = 50n
optran 0 0 0 1p 50p 0
stop when time > 10n
tran 2p 182200p
set nostepsizelimit
delete all
stop when time > 49.99n
resume
unset nostepsizelimit
delete all
resume

* idle: tails off, clock on; the tail node sits on the drain of the lv tail device with its gate at 0 V
let t_idle = t0 + 0.5n
let t_start = t0 + 120000p
meas tran idle_tail_c2 find v(xc2.tail) at=$&t_idle
meas tran idle_tail_tm find v(xtm.tail) at=$&t_idle
meas tran idle_nb find v(nb) at=$&t_idle
meas tran nb_at_start find v(nb) at=$&t_start

* chain: every output sampled 120 ps after its latch opens
let bits = vector(40)
compose bits values 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1
let ckd = v(ckp) - v(ckn)
let errors = 0
let eye = 1
foreach n 1 2 3 4
  let qd = v(c{$n}p) - v(c{$n}n)
  let k = 4
  while k < 36
    let ts = t_start + k * 200p + 70p + $n * 100p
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
    let tf = t_start + k * 200p + 100p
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
  let tj = t_start + 1050p + j * 200p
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
let lo_from = t0 + 129250p
let lo_to = t0 + 129380p
let hi_from = t0 + 130250p
let hi_to = t0 + 130380p
let lo2_from = t0 + 131250p
let lo2_to = t0 + 131380p
let up_from = t0 + 129400p
let down_from = t0 + 130400p
let up_td = t0 + 129350p
let down_td = t0 + 130350p
meas tran s_lo avg sd from=$&lo_from to=$&lo_to
meas tran s_hi avg sd from=$&hi_from to=$&hi_to
meas tran s_pk max sd from=$&up_from to=$&hi_to
meas tran s_lo2 avg sd from=$&lo2_from to=$&lo2_to
meas tran s_pk2 min sd from=$&down_from to=$&lo2_to
let s_amp = s_hi - s_lo
let overshoot_rise_pct = 100 * (s_pk - s_hi) / s_amp
let overshoot_fall_pct = 100 * (s_lo2 - s_pk2) / s_amp
let s10 = s_lo + 0.1 * s_amp
let s90 = s_lo + 0.9 * s_amp
meas tran t10 when sd=s10 rise=1 from=$&up_td
meas tran t90 when sd=s90 rise=1 from=$&up_td
meas tran f90 when sd=s90 fall=1 from=$&down_td
meas tran f10 when sd=s10 fall=1 from=$&down_td
let rise_10_90_ps = (t90 - t10) * 1e12
let fall_90_10_ps = (f10 - f90) * 1e12
meas tran p_hi avg v(c1p) from=$&hi_from to=$&hi_to
meas tran p_lo avg v(c1p) from=$&lo_from to=$&lo_to
meas tran p_pk max v(c1p) from=$&up_from to=$&hi_to
let swing_single = p_hi - p_lo
let high_level_overshoot_mv = (p_pk - p_hi) * 1e3
echo "step_swing_diff = $&s_amp"
echo "step_swing_single = $&swing_single"
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"
echo "high_level_overshoot_mv = $&high_level_overshoot_mv"
echo "rise_10_90_ps = $&rise_10_90_ps"
echo "fall_90_10_ps = $&fall_90_10_ps"

* every npn of the chain and the divider: lowest Vce while conducting in the last 25 ps before each
* clock edge and at any time, highest Vce at any time
let chain_from = t0 + 121000p
let chain_to = t0 + 128800p
let late = (time lt chain_from) + (time gt chain_to)
let phase = (time - t0) - 100p * floor((time - t0) / 100p)
let loud = 1 - (phase gt 25p) * (phase lt 45p)
let vce_on = 9
let vce_quiet = 9
let vce_max = 0
set latches = ( xc1 xc2 xc3 xc4 xtm xts )
set inp = ( dp c1p c2p c3p tsn tmp )
set inn = ( dn c1n c2n c3n tsp tmn )
set ckopen = ( ckp ckn ckp ckn ckp ckn )
set ckhold = ( ckn ckp ckn ckp ckn ckp )
set outp = ( c1p c2p c3p c4p tmp tsp )
set outn = ( c1n c2n c3n c4n tmn tsn )
foreach n 1 2 3 4 5 6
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
meas tran tail_min min v(xc2.tail) from=$&chain_from to=$&chain_to
meas tran tail_max max v(xc2.tail) from=$&t0
meas tran clock_high max v(ckp) from=$&chain_from to=$&chain_to
* output capacitance, mean of the low and the high output, and the peaking ratio that the spiral's
* 0.4997 nH gives with the 232 ohm load
let c_sum = 0
let t_step = t0 + 131450p
let t_before = t_step - 5p
let t_after = t_step + 300p
meas tran v0_p find v(c1p) at=$&t_before
meas tran v1_p find v(c1p) at=$&t_after
let v63 = v0_p + 0.632 * (v1_p - v0_p)
meas tran t63_p when v(c1p)=$&v63 rise=1 td=$&t_step
let c_sum = c_sum + (t63_p - t_step) / ((v1_p - v0_p) / 20u)
let t_step = t0 + 131750p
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
