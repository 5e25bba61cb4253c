duty loop's midpoint on the 5 GHz clock path: predriver and clock high times, duty error at the pads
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

* code (-32 to 31) comes from blockrun --param, so a run without it stops at parsing
.param run_time=5n
.csparam code={code}
.csparam run_time={run_time}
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

* logic outputs, set by alter before the operating point, each through 1 k into 20 fF of wire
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
save v(mainp) v(mainn) v(ckmp) v(ckmn) v(txp) v(txn)

* code onto the sources, two's complement, chop low
let vhigh = vlogic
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
alter vchop dc = 0
alter vstrobe dc = 0

optran 1 0 0 100p 60n 10n
tran 5p $&run_time 0 5p
rusage everything

* high times over four periods of the last ns
let window_start = run_time - 1n
let vpre = v(mainp) - v(mainn)
let vclk = v(ckmp) - v(ckmn)
let vpad = v(txp) - v(txn)
meas tran pr1 when vpre=0 rise=1 from=$&window_start
meas tran pf1 when vpre=0 fall=1 from=$&pr1
meas tran pr2 when vpre=0 rise=2 from=$&window_start
meas tran pf2 when vpre=0 fall=1 from=$&pr2
meas tran pr3 when vpre=0 rise=3 from=$&window_start
meas tran pf3 when vpre=0 fall=1 from=$&pr3
meas tran pr4 when vpre=0 rise=4 from=$&window_start
meas tran pf4 when vpre=0 fall=1 from=$&pr4
meas tran cr1 when vclk=0 rise=1 from=$&window_start
meas tran cf1 when vclk=0 fall=1 from=$&cr1
meas tran cr2 when vclk=0 rise=2 from=$&window_start
meas tran cf2 when vclk=0 fall=1 from=$&cr2
meas tran cr3 when vclk=0 rise=3 from=$&window_start
meas tran cf3 when vclk=0 fall=1 from=$&cr3
meas tran cr4 when vclk=0 rise=4 from=$&window_start
meas tran cf4 when vclk=0 fall=1 from=$&cr4
meas tran tr1 when vpad=0 rise=1 from=$&window_start
meas tran tf1 when vpad=0 fall=1 from=$&tr1
meas tran tr2 when vpad=0 rise=2 from=$&window_start
meas tran tf2 when vpad=0 fall=1 from=$&tr2
meas tran tr3 when vpad=0 rise=3 from=$&window_start
meas tran tf3 when vpad=0 fall=1 from=$&tr3
meas tran tr4 when vpad=0 rise=4 from=$&window_start
meas tran tf4 when vpad=0 fall=1 from=$&tr4
let pre_high_ps = (pf1 - pr1 + pf2 - pr2 + pf3 - pr3 + pf4 - pr4) / 4 / 1p
let clock_high_ps = (cf1 - cr1 + cf2 - cr2 + cf3 - cr3 + cf4 - cr4) / 4 / 1p
let pad_high_ps = (tf1 - tr1 + tf2 - tr2 + tf3 - tr3 + tf4 - tr4) / 4 / 1p

* half the difference between alternate 100 ps UIs of the 1010 at the pads
let pad_error_ps = pad_high_ps - 100
let pad_error_ui = abs(pad_error_ps) / 100
echo "duty_loop.code = $&code"
echo "duty_loop.pre_high_time_ps = $&pre_high_ps"
echo "duty_loop.clock_high_time_ps = $&clock_high_ps"
echo "duty_loop.pad_high_time_ps = $&pad_high_ps"
echo "duty_loop.pad_duty_error_ps = $&pad_error_ps"
echo "duty_loop.pad_duty_error_ui = $&pad_error_ui"
quit
.endc
.end
