closed duty loop on the 5 GHz clock path, the flip code of one chop polarity
.include corner.spice
.include cells/bias.spice
.include cells/ck_dcc.spice
.include cells/ck_buf.spice
.include cells/div2_cml.spice
.include cells/rst_sync.spice
.include cells/dcd_avg.spice
.include cells/cmp_sa.spice
.include cells/mux_pdrv.spice
.include cells/ffe_drv.spice
.include cells/ffe_unit.spice
.include cells/pad_esd.spice
.include models/spiral.spice

* polarity (0 or 1) comes from blockrun --param, so a run without it stops at parsing
.param settle_words=24
.csparam settle_words={settle_words}
.csparam polarity={polarity}
.csparam vlogic={vdd}

vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
iref vdd iref pwl(0 100u 1 100u)
xbias iref 0 nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd 0 bias

* the loads' own mirror, 50 uA a unit, as in the clock duty bench
iload vcc nbl pwl(0 100u 1 100u)
xmload nbl nbl 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* lane clock, 45/55, 50 ohm a side (first and third harmonics, starting low)
vckp cksp ckp3 sin(1.38244 0.38197 5g 0 0 -90)
vckp3 ckp3 0 sin(0 0.12732 15g 0 0 -270)
vckn cksn ckn3 sin(1.61756 -0.38197 5g 0 0 -90)
vckn3 ckn3 0 sin(0 -0.12732 15g 0 0 -270)
rckp cksp ckinp 50
rckn cksn ckinn 50

* reset released at 1 ns
vrst rsts 0 pwl(0 0 1.000n 0 1.050n {vdd})
rrst rsts rstb 100

* logic outputs, set by alter from the control section; each has 1 k and 20 fF of wire so a step
* becomes an edge of about 20 ps
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vchop chops 0 0
vstrobe strobes 0 0
rc0 c0 dc0 1k
rc1 c1 dc1 1k
rc2 c2 dc2 1k
rc3 c3 dc3 1k
rc4 c4 dc4 1k
rc5 c5 dc5 1k
rchop chops chop 1k
rstrobe strobes strobe 1k
cc0 dc0 0 20f
cc1 dc1 0 20f
cc2 dc2 0 20f
cc3 dc3 0 20f
cc4 dc4 0 20f
cc5 dc5 0 20f
cchop chop 0 20f
cstrobe strobe 0 20f
cdec dec 0 5f

* 5 GHz path
xdcc ckinp ckinn k5p k5n dc0 dc1 dc2 dc3 dc4 dc5 nb_clk vcc vdd 0 ck_dcc
xb5l k5p k5n cklp ckln nb_clk vcc 0 ck_buf
xb5m k5p k5n ckmp ckmn nb_clk vcc 0 ck_buf

* detector on the main tap's predriver output, as in the lane
xdcd mainp mainn chop avp avn nb_clk vcc vdd 0 dcd_avg
xcmp avp avn strobe dec vdd 0 cmp_sa

* The reset release and the first cml divider stand for the whole divider chain and cmos tree on
* ckmp and ckmn, since only their first stages load the final muxes' clock. The tspc release
* flip-flops get no 1.25 GHz clock, and the divider's outputs carry two buffer inputs as 10 fF a side.
xrst rstb ckmp ckmn 0 rsp rsn rtspc_n nb_clk vcc vdd 0 rst_sync
xd1 ckmp ckmn rsp rsn d1p d1n nb_clk vcc 0 div2_cml
cd1p d1p 0 10f
cd1n d1n 0 10f

* static data for the final muxes
vdp dp 0 {vcc}
vdn dn 0 {vcc-0.3}

* final muxes on ckmp, a 1010 pattern from static inputs
xpre dp dn dn dp ckmp ckmn prep pren nbl vcc 0 mux_pdrv
xmain dp dn dn dp ckmp ckmn mainp mainn nbl vcc 0 mux_pdrv
xpost dp dn dn dp ckmp ckmn postp postn nbl vcc 0 mux_pdrv

* driver at the reset taps (pre 0, post 10), near-end pads and the line's 100 ohm
xdrv prep pren mainp mainn postp postn txp txn 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 vdd 0 nb_drv vcc vdd 0 ffe_drv
xpadp txp vcc 0 pad_esd
xpadn txn vcc 0 pad_esd
rline txp txn 100

* The nine retime latches on cklp and ckln are left out for run time. Their load reaches ckmp only
* through the input of xb5l, which its cascode keeps from seeing its output, so the wire and an
* estimate of 60 fF of latch clock inputs a side stand in for them.
cwl1 cklp 0 90f
cwl2 ckln 0 90f

* clock wire to the final muxes
cwm1 ckmp 0 20f
cwm2 ckmn 0 20f

.options method=trap reltol=2e-3
.control
set num_threads=1
optran 1 0 0 100p 60n 10n
save v(mainp) v(mainn) v(avp) v(avn) v(dec) v(strobe) v(chop) v(dc0) v(dc5)

* logic timing in 156.25 MHz words: settle, strobe for one word, decision registered as the strobe
* falls, next code two words later
let word = 6.4n
let settle = settle_words * word
let cycle = (settle_words + 3) * word
let start = 2n
let decisions = 6
let stop_time = start + decisions * cycle
let vhigh = vlogic

* Each polarity's search starts at code 0 and settles 24 words before its first strobe, as the
* logic's does, so nothing of the other polarity's search carries into it. The two polarities are
* therefore run as separate transients side by side, each from the operating point.
let chop_state = polarity
let low = -32
let high = 32
let code = 0
let decision = 0
let above = 0
let count = 0
let now = start
let pause = 0
let bits = 0
let bit = 0
let level = 0
let k = 0
let running = 0

* chop held for the whole run
let level = chop_state * vhigh
alter vchop dc = $&level

let step = 0
while step < decisions

  * code onto the sources, two's complement
  let bits = code
  if code < 0
    let bits = code + 64
  end
  let k = 0
  while k < 6
    let bit = floor(bits / 2^k) - 2 * floor(bits / 2^(k + 1))
    let level = bit * vhigh
    alter vc$&k dc = $&level
    let k = k + 1
  end

  * settle, then strobe
  let pause = now + settle
  stop when time > $&pause
  if running = 0
    tran 5p $&stop_time 0 5p
    let running = 1
  else
    resume
  end
  delete all
  alter vstrobe dc = $&vhigh

  * decision read as the strobe ends
  let pause = now + settle + word
  stop when time > $&pause
  resume
  delete all
  let decision = v(dec)[length(v(dec)) - 1] gt vhigh / 2
  alter vstrobe dc = 0
  let above = decision
  if chop_state = 1
    let above = 1 - decision
  end
  let count = count + 1
  let t_ns = time[length(time) - 1] / 1n
  echo "duty_loop.decision$&count time_ns = $&t_ns chop = $&chop_state code = $&code dec = $&decision"
  echo "$&count $&t_ns $&chop_state $&code $&decision" >> duty_loop_decisions.txt
  if above = 1
    let high = code
  else
    let low = code
  end
  let code = floor((low + high) / 2)

  * next code two words after the strobe ends, none after the last decision
  let now = now + cycle
  if step < decisions - 1
    let pause = now
    stop when time > $&pause
    resume
    delete all
  end
  let step = step + 1
end
rusage everything

let tend_ns = time[length(time) - 1] / 1n
echo "duty_loop.flip_chop$&chop_state = $&high"
echo "duty_loop.end_ns = $&tend_ns"
quit
.endc
.end
