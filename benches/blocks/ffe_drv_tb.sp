ffe_drv block testbench: three taps from predriver-like sources, pads and a 100 ohm line termination
.include corner.spice
.include cells/ffe_unit.spice
.include cells/ffe_drv.spice
.include cells/pad_esd.spice

* supplies and bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vmeas vcc vcc_dut 0
iref vcc nb 100u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* taps one UI apart at the predriver's levels, behind its 128 ohm load; they start balanced, which the
* HBT operating point needs. The high level below VCC and the swing are those of the mux_pdrv bench at
* slow_cold (0.7585 V and 0.3002 V).
.param pd_drop=0.76 pd_swing=0.3
.subckt tap p n base delay=0
* balanced start, then 12 bits low, 8 high, 8 low, 16 of 1010, 16 of 1100, 8 high and low to the end at
* 100 ps a bit, 25 ps edges
vstart s1 base pwl(0 {pd_swing/2} 40p {pd_swing/2} 60p 0)
vlong s2 s1 pulse(0 {pd_swing} {1187.5p+delay} 25p 25p 775p 1n 1)
vfast s3 s2 pulse(0 {pd_swing} {2787.5p+delay} 25p 25p 75p 200p 8)
vhalf s4 s3 pulse(0 {pd_swing} {4387.5p+delay} 25p 25p 175p 400p 4)
vlast p s4 pulse(0 {pd_swing} {5987.5p+delay} 25p 25p 775p 1n 1)
vtop top base {pd_swing}
en n top p base -1
.ends tap
vbase base 0 {vcc-pd_drop-pd_swing}
xpre sprep spren base tap delay=0
xmain smainp smainn base tap delay=100p
xpost spostp spostn base tap delay=200p
rprep sprep prep 128
rpren spren pren 128
rmainp smainp mainp 128
rmainn smainn mainn 128
rpostp spostp postp 128
rpostn spostn postn 128

* tap codes, set between runs
vpre0 pre0 0 0
vpre1 pre1 0 0
vpre2 pre2 0 0
vpre3 pre3 0 0
vpre4 pre4 0 0
vpre5 pre5 0 0
vpre6 pre6 0 0
vpost0 post0 0 0
vpost1 post1 0 0
vpost2 post2 0 0
vpost3 post3 0 0
vpost4 post4 0 0
vpost5 post5 0 0
vpost6 post6 0 0
vpost7 post7 0 0
vpost8 post8 0 0
vpost9 post9 0 0
vpost10 post10 0 0
vpost11 post11 0 0
vpost12 post12 0 0
vpost13 post13 0 0
vpost14 post14 0 0

xdut prep pren mainp mainn postp postn txp txn
+ pre0 pre1 pre2 pre3 pre4 pre5 pre6
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11 post12 post13 post14
+ vdd 0 nb vcc_dut vdd 0 ffe_drv
xpadp txp vcc 0 pad_esd
xpadn txn vcc 0 pad_esd
rline txp txn 100

.control
set num_threads=1

* every unit on main
tran 2p 7.7n
let vtx = v(txp) - v(txn)
meas tran idd_off avg i(vmeas) from=1n to=7.7n
let idd_ma = 1000 * idd_off
echo "idd_ma = $&idd_ma"
meas tran tx_hi_off avg vtx from=1.75n to=2.05n
meas tran tx_lo_off avg vtx from=2.55n to=2.85n
let swing = 1000 * (tx_hi_off - tx_lo_off)
echo "swing_mvppd = $&swing"
meas tran tcross_off when vtx=0 rise=1 from=1.2n
let t_first_off = tcross_off + 50p
let t_last_off = tcross_off + 750p
meas tran v_first_off find vtx at=t_first_off
meas tran v_last_off find vtx at=t_last_off
let deemph = 20 * log10(v_first_off / v_last_off)
echo "deemph_off_db = $&deemph"
let vce_main_p = v(xdut.ctp) - v(xdut.em)
let vce_main_n = v(xdut.ctn) - v(xdut.em)
meas tran vce_a_off min vce_main_p from=1n to=7.7n
meas tran vce_b_off min vce_main_n from=1n to=7.7n
meas tran vce_c_off max vce_main_p from=1n to=7.7n
meas tran vce_d_off max vce_main_n from=1n to=7.7n
let vce_min = min(vce_a_off, vce_b_off)
let vce_max = max(vce_c_off, vce_d_off)
echo "vce_min_main_off = $&vce_min"
echo "vce_max_main_off = $&vce_max"
let vce_cas_p = v(txp) - v(xdut.ctp)
let vce_cas_n = v(txn) - v(xdut.ctn)
meas tran vce_e_off max vce_cas_p from=1n to=7.7n
meas tran vce_f_off max vce_cas_n from=1n to=7.7n
meas tran vce_g_off min vce_cas_p from=1n to=7.7n
meas tran vce_h_off min vce_cas_n from=1n to=7.7n
let vce_max = max(vce_e_off, vce_f_off)
let vce_min = min(vce_g_off, vce_h_off)
echo "vce_max_cascode_off = $&vce_max"
echo "vce_min_cascode_off = $&vce_min"
meas tran vunit min v(xdut.xunit0.u) from=1n to=7.7n
echo "unit_drain_min_v = $&vunit"
let vdd_now = v(vdd)[0]
let vcc_less = v(vcc)[0] - 0.2
set vdd_now = "$&vdd_now"
set vcc_less = "$&vcc_less"

* post 14 units, pre 0: largest de-emphasis
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter vpost$k dc = $vdd_now
end
tran 2p 7.7n
let vtx = v(txp) - v(txn)
meas tran tcross_post14 when vtx=0 rise=1 from=1.2n
let t_first_post14 = tcross_post14 + 50p
let t_last_post14 = tcross_post14 + 750p
meas tran v_first_post14 find vtx at=t_first_post14
meas tran v_last_post14 find vtx at=t_last_post14
let deemph = 20 * log10(v_first_post14 / v_last_post14)
echo "deemph_post14_db = $&deemph"
let vce_post_p = v(xdut.ctp) - v(xdut.eo)
let vce_post_n = v(xdut.ctn) - v(xdut.eo)
meas tran vce_a_post14 max vce_post_p from=1n to=7.7n
meas tran vce_b_post14 max vce_post_n from=1n to=7.7n
let vce_max = max(vce_a_post14, vce_b_post14)
echo "vce_max_post_post14 = $&vce_max"
let vce_main_p = v(xdut.ctp) - v(xdut.em)
let vce_main_n = v(xdut.ctn) - v(xdut.em)
meas tran vce_a_post14 min vce_main_p from=1n to=7.7n
meas tran vce_b_post14 min vce_main_n from=1n to=7.7n
let vce_min = min(vce_a_post14, vce_b_post14)
echo "vce_min_main_post14 = $&vce_min"

* pre 7, post 7: every pre unit steered
foreach k 0 1 2 3 4 5 6
  alter vpre$k dc = $vdd_now
end
foreach k 7 8 9 10 11 12 13
  alter vpost$k dc = 0
end
tran 2p 7.7n
let vtx = v(txp) - v(txn)
meas tran tx_hi_pre7 avg vtx from=1.7n to=1.95n
meas tran tx_lo_pre7 avg vtx from=2.5n to=2.75n
let long_run = 1000 * (tx_hi_pre7 - tx_lo_pre7)
echo "long_run_pre7_post7_mvppd = $&long_run"
let vce_pre_p = v(xdut.ctp) - v(xdut.ep)
let vce_pre_n = v(xdut.ctn) - v(xdut.ep)
meas tran vce_a_pre7 max vce_pre_p from=1n to=7.7n
meas tran vce_b_pre7 max vce_pre_n from=1n to=7.7n
let vce_max = max(vce_a_pre7, vce_b_pre7)
echo "vce_max_pre_pre7 = $&vce_max"

* idle: no reference current, so nb falls to 0 V, and every base pulled to VCC by its predriver load
alter iref dc = 0
alter vbase dc = $vcc_less
op
let k = 0
let worst = v(xdut.uf)
repeat 22
  let worst = max(worst, v(xdut.xunit{$&k}.u))
  let k = k + 1
end
let worst_lv = worst - v(nb)
echo "idle_nb_v = $&v(nb)"
echo "idle_lv_max_v = $&worst_lv"
let vce_idle = max(v(xdut.ctp), v(xdut.ctn)) - v(xdut.em)
echo "idle_vce_main_v = $&vce_idle"
let vce_idle = max(v(txp) - v(xdut.ctp), v(txn) - v(xdut.ctn))
echo "idle_vce_cascode_v = $&vce_idle"
let idle_ma = 1000 * i(vmeas)
echo "idle_idd_ma = $&idle_ma"
.endc
.end
