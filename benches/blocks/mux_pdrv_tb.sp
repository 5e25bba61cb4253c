mux_pdrv block testbench: 10 Gb/s out of a 5 GHz clock into each of the driver's three pairs
.include corner.spice
.include cells/mux_pdrv.spice
.include cells/ffe_unit.spice
.include cells/ffe_drv.spice
.include cells/pad_esd.spice
.include models/spiral.spice

* supplies and bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vmeas vcc vcc_dut 0
iref vcc nb 100u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=2

* half-rate data at the data level, 200 ohm like a latch_cml_pk load; a carries even bits, b odd bits.
* Every input starts balanced, since a data pair held with its collector low does not reach an operating point.
va_p sap 0 pwl(0p {vcc-0.15} 40p {vcc-0.15} 60p {vcc-0.3} 1240p {vcc-0.3} 1260p {vcc} 2040p {vcc} 2060p {vcc-0.3} 2840p {vcc-0.3} 2860p {vcc} 4640p {vcc} 4660p {vcc-0.3} 4840p {vcc-0.3} 4860p {vcc} 5040p {vcc} 5060p {vcc-0.3} 5240p {vcc-0.3} 5260p {vcc} 5440p {vcc} 5460p {vcc-0.3} 5640p {vcc-0.3} 5660p {vcc} 5840p {vcc} 5860p {vcc-0.3} 6040p {vcc-0.3} 6060p {vcc} 6840p {vcc} 6860p {vcc-0.3} 7640p {vcc-0.3} 7660p {vcc})
va_n san 0 pwl(0p {vcc-0.15} 40p {vcc-0.15} 60p {vcc} 1240p {vcc} 1260p {vcc-0.3} 2040p {vcc-0.3} 2060p {vcc} 2840p {vcc} 2860p {vcc-0.3} 4640p {vcc-0.3} 4660p {vcc} 4840p {vcc} 4860p {vcc-0.3} 5040p {vcc-0.3} 5060p {vcc} 5240p {vcc} 5260p {vcc-0.3} 5440p {vcc-0.3} 5460p {vcc} 5640p {vcc} 5660p {vcc-0.3} 5840p {vcc-0.3} 5860p {vcc} 6040p {vcc} 6060p {vcc-0.3} 6840p {vcc-0.3} 6860p {vcc} 7640p {vcc} 7660p {vcc-0.3})
vb_p sbp 0 pwl(0p {vcc-0.15} 40p {vcc-0.15} 60p {vcc-0.3} 1340p {vcc-0.3} 1360p {vcc} 2140p {vcc} 2160p {vcc-0.3} 4540p {vcc-0.3} 4560p {vcc} 4740p {vcc} 4760p {vcc-0.3} 4940p {vcc-0.3} 4960p {vcc} 5140p {vcc} 5160p {vcc-0.3} 5340p {vcc-0.3} 5360p {vcc} 5540p {vcc} 5560p {vcc-0.3} 5740p {vcc-0.3} 5760p {vcc} 5940p {vcc} 5960p {vcc-0.3} 6140p {vcc-0.3} 6160p {vcc} 6940p {vcc} 6960p {vcc-0.3} 7740p {vcc-0.3} 7760p {vcc})
vb_n sbn 0 pwl(0p {vcc-0.15} 40p {vcc-0.15} 60p {vcc} 1340p {vcc} 1360p {vcc-0.3} 2140p {vcc-0.3} 2160p {vcc} 4540p {vcc} 4560p {vcc-0.3} 4740p {vcc-0.3} 4760p {vcc} 4940p {vcc} 4960p {vcc-0.3} 5140p {vcc-0.3} 5160p {vcc} 5340p {vcc} 5360p {vcc-0.3} 5540p {vcc-0.3} 5560p {vcc} 5740p {vcc} 5760p {vcc-0.3} 5940p {vcc-0.3} 5960p {vcc} 6140p {vcc} 6160p {vcc-0.3} 6940p {vcc-0.3} 6960p {vcc} 7740p {vcc} 7760p {vcc-0.3})
rap sap ap 200
ran san an 200
rbp sbp bp 200
rbn sbn bn 200

* 5 GHz clock at the clock level, 100 ohm source, held with ckp high from 7.7 ns for the probes
vck_p sckp 0 pwl(0p {vcc-1.03} 40p {vcc-1.03} 60p {vcc-1.18} 490p {vcc-1.18} 510p {vcc-0.88} 590p {vcc-0.88} 610p {vcc-1.18} 690p {vcc-1.18} 710p {vcc-0.88} 790p {vcc-0.88} 810p {vcc-1.18} 890p {vcc-1.18} 910p {vcc-0.88} 990p {vcc-0.88} 1010p {vcc-1.18} 1090p {vcc-1.18} 1110p {vcc-0.88} 1190p {vcc-0.88} 1210p {vcc-1.18} 1290p {vcc-1.18} 1310p {vcc-0.88} 1390p {vcc-0.88} 1410p {vcc-1.18} 1490p {vcc-1.18} 1510p {vcc-0.88} 1590p {vcc-0.88} 1610p {vcc-1.18} 1690p {vcc-1.18} 1710p {vcc-0.88} 1790p {vcc-0.88} 1810p {vcc-1.18} 1890p {vcc-1.18} 1910p {vcc-0.88} 1990p {vcc-0.88} 2010p {vcc-1.18} 2090p {vcc-1.18} 2110p {vcc-0.88} 2190p {vcc-0.88} 2210p {vcc-1.18} 2290p {vcc-1.18} 2310p {vcc-0.88} 2390p {vcc-0.88} 2410p {vcc-1.18} 2490p {vcc-1.18} 2510p {vcc-0.88} 2590p {vcc-0.88} 2610p {vcc-1.18} 2690p {vcc-1.18} 2710p {vcc-0.88} 2790p {vcc-0.88} 2810p {vcc-1.18} 2890p {vcc-1.18} 2910p {vcc-0.88} 2990p {vcc-0.88} 3010p {vcc-1.18} 3090p {vcc-1.18} 3110p {vcc-0.88} 3190p {vcc-0.88} 3210p {vcc-1.18} 3290p {vcc-1.18} 3310p {vcc-0.88} 3390p {vcc-0.88} 3410p {vcc-1.18} 3490p {vcc-1.18} 3510p {vcc-0.88} 3590p {vcc-0.88} 3610p {vcc-1.18} 3690p {vcc-1.18} 3710p {vcc-0.88} 3790p {vcc-0.88} 3810p {vcc-1.18} 3890p {vcc-1.18} 3910p {vcc-0.88} 3990p {vcc-0.88} 4010p {vcc-1.18} 4090p {vcc-1.18} 4110p {vcc-0.88} 4190p {vcc-0.88} 4210p {vcc-1.18} 4290p {vcc-1.18} 4310p {vcc-0.88} 4390p {vcc-0.88} 4410p {vcc-1.18} 4490p {vcc-1.18} 4510p {vcc-0.88} 4590p {vcc-0.88} 4610p {vcc-1.18} 4690p {vcc-1.18} 4710p {vcc-0.88} 4790p {vcc-0.88} 4810p {vcc-1.18} 4890p {vcc-1.18} 4910p {vcc-0.88} 4990p {vcc-0.88} 5010p {vcc-1.18} 5090p {vcc-1.18} 5110p {vcc-0.88} 5190p {vcc-0.88} 5210p {vcc-1.18} 5290p {vcc-1.18} 5310p {vcc-0.88} 5390p {vcc-0.88} 5410p {vcc-1.18} 5490p {vcc-1.18} 5510p {vcc-0.88} 5590p {vcc-0.88} 5610p {vcc-1.18} 5690p {vcc-1.18} 5710p {vcc-0.88} 5790p {vcc-0.88} 5810p {vcc-1.18} 5890p {vcc-1.18} 5910p {vcc-0.88} 5990p {vcc-0.88} 6010p {vcc-1.18} 6090p {vcc-1.18} 6110p {vcc-0.88} 6190p {vcc-0.88} 6210p {vcc-1.18} 6290p {vcc-1.18} 6310p {vcc-0.88} 6390p {vcc-0.88} 6410p {vcc-1.18} 6490p {vcc-1.18} 6510p {vcc-0.88} 6590p {vcc-0.88} 6610p {vcc-1.18} 6690p {vcc-1.18} 6710p {vcc-0.88} 6790p {vcc-0.88} 6810p {vcc-1.18} 6890p {vcc-1.18} 6910p {vcc-0.88} 6990p {vcc-0.88} 7010p {vcc-1.18} 7090p {vcc-1.18} 7110p {vcc-0.88} 7190p {vcc-0.88} 7210p {vcc-1.18} 7290p {vcc-1.18} 7310p {vcc-0.88} 7390p {vcc-0.88} 7410p {vcc-1.18} 7490p {vcc-1.18} 7510p {vcc-0.88} 7590p {vcc-0.88} 7610p {vcc-1.18} 7690p {vcc-1.18} 7710p {vcc-0.88})
vck_n sckn 0 pwl(0p {vcc-1.03} 40p {vcc-1.03} 60p {vcc-0.88} 490p {vcc-0.88} 510p {vcc-1.18} 590p {vcc-1.18} 610p {vcc-0.88} 690p {vcc-0.88} 710p {vcc-1.18} 790p {vcc-1.18} 810p {vcc-0.88} 890p {vcc-0.88} 910p {vcc-1.18} 990p {vcc-1.18} 1010p {vcc-0.88} 1090p {vcc-0.88} 1110p {vcc-1.18} 1190p {vcc-1.18} 1210p {vcc-0.88} 1290p {vcc-0.88} 1310p {vcc-1.18} 1390p {vcc-1.18} 1410p {vcc-0.88} 1490p {vcc-0.88} 1510p {vcc-1.18} 1590p {vcc-1.18} 1610p {vcc-0.88} 1690p {vcc-0.88} 1710p {vcc-1.18} 1790p {vcc-1.18} 1810p {vcc-0.88} 1890p {vcc-0.88} 1910p {vcc-1.18} 1990p {vcc-1.18} 2010p {vcc-0.88} 2090p {vcc-0.88} 2110p {vcc-1.18} 2190p {vcc-1.18} 2210p {vcc-0.88} 2290p {vcc-0.88} 2310p {vcc-1.18} 2390p {vcc-1.18} 2410p {vcc-0.88} 2490p {vcc-0.88} 2510p {vcc-1.18} 2590p {vcc-1.18} 2610p {vcc-0.88} 2690p {vcc-0.88} 2710p {vcc-1.18} 2790p {vcc-1.18} 2810p {vcc-0.88} 2890p {vcc-0.88} 2910p {vcc-1.18} 2990p {vcc-1.18} 3010p {vcc-0.88} 3090p {vcc-0.88} 3110p {vcc-1.18} 3190p {vcc-1.18} 3210p {vcc-0.88} 3290p {vcc-0.88} 3310p {vcc-1.18} 3390p {vcc-1.18} 3410p {vcc-0.88} 3490p {vcc-0.88} 3510p {vcc-1.18} 3590p {vcc-1.18} 3610p {vcc-0.88} 3690p {vcc-0.88} 3710p {vcc-1.18} 3790p {vcc-1.18} 3810p {vcc-0.88} 3890p {vcc-0.88} 3910p {vcc-1.18} 3990p {vcc-1.18} 4010p {vcc-0.88} 4090p {vcc-0.88} 4110p {vcc-1.18} 4190p {vcc-1.18} 4210p {vcc-0.88} 4290p {vcc-0.88} 4310p {vcc-1.18} 4390p {vcc-1.18} 4410p {vcc-0.88} 4490p {vcc-0.88} 4510p {vcc-1.18} 4590p {vcc-1.18} 4610p {vcc-0.88} 4690p {vcc-0.88} 4710p {vcc-1.18} 4790p {vcc-1.18} 4810p {vcc-0.88} 4890p {vcc-0.88} 4910p {vcc-1.18} 4990p {vcc-1.18} 5010p {vcc-0.88} 5090p {vcc-0.88} 5110p {vcc-1.18} 5190p {vcc-1.18} 5210p {vcc-0.88} 5290p {vcc-0.88} 5310p {vcc-1.18} 5390p {vcc-1.18} 5410p {vcc-0.88} 5490p {vcc-0.88} 5510p {vcc-1.18} 5590p {vcc-1.18} 5610p {vcc-0.88} 5690p {vcc-0.88} 5710p {vcc-1.18} 5790p {vcc-1.18} 5810p {vcc-0.88} 5890p {vcc-0.88} 5910p {vcc-1.18} 5990p {vcc-1.18} 6010p {vcc-0.88} 6090p {vcc-0.88} 6110p {vcc-1.18} 6190p {vcc-1.18} 6210p {vcc-0.88} 6290p {vcc-0.88} 6310p {vcc-1.18} 6390p {vcc-1.18} 6410p {vcc-0.88} 6490p {vcc-0.88} 6510p {vcc-1.18} 6590p {vcc-1.18} 6610p {vcc-0.88} 6690p {vcc-0.88} 6710p {vcc-1.18} 6790p {vcc-1.18} 6810p {vcc-0.88} 6890p {vcc-0.88} 6910p {vcc-1.18} 6990p {vcc-1.18} 7010p {vcc-0.88} 7090p {vcc-0.88} 7110p {vcc-1.18} 7190p {vcc-1.18} 7210p {vcc-0.88} 7290p {vcc-0.88} 7310p {vcc-1.18} 7390p {vcc-1.18} 7410p {vcc-0.88} 7490p {vcc-0.88} 7510p {vcc-1.18} 7590p {vcc-1.18} 7610p {vcc-0.88} 7690p {vcc-0.88} 7710p {vcc-1.18})
rckp sckp ckp 100
rckn sckn ckn 100

vvss vss 0 0
xdut ap an bp bn ckp ckn outp outn nb vcc_dut vss mux_pdrv

* the pre and post taps on the same data, for the peaking of each load
xdpre ap an bp bn ckp ckn prep pren nb vcc vss mux_pdrv
xdpost ap an bp bn ckp ckn postp postn nb vcc vss mux_pdrv
cwmainp outp 0 5f
cwmainn outn 0 5f
cwprep prep 0 5f
cwpren pren 0 5f
cwpostp postp 0 5f
cwpostn postn 0 5f

* next stage: the driver with every unit on main, pads and a 100 ohm line termination
xdrv prep pren outp outn postp postn txp txn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 nb vcc vdd 0 ffe_drv
xpadp txp vcc 0 pad_esd
xpadn txn vcc 0 pad_esd
rline txp txn 100

* small-signal probes during the final 2.4 ns of ones, everything static: 2 GHz into the predriver outputs, 3 GHz into
* the mux outputs, 2 GHz into a lone spiral; a reference rppd (2627 ohm drawn) scales the drawn loads to the corner
ipd outn outp sin(0 0.05m 2g 8n)
imx xdut.mxn xdut.mxp sin(0 0.05m 3g 8n)
isp 0 spa sin(0 1m 2g 8n)
xsp spa 0 spiral
vrref rref 0 1
xrref rref 0 0 rppd w=2e-6 l=20e-6

.control
set num_threads=1
tran 1p 10.1n
set running = $curplot
let vd = v(outp) - v(outn)
let vmux = v(xdut.mxp) - v(xdut.mxn)
let vtx = v(txp) - v(txn)

* supply, levels and step response
meas tran idd avg i(vmeas) from=1n to=7.7n
let idd_ma = 1000 * idd
echo "idd_ma = $&idd_ma"
meas tran high_p avg v(outp) from=1.75n to=2.05n
meas tran low_p avg v(outp) from=2.55n to=2.85n
let shift = v(vcc)[0] - high_p
let swing = high_p - low_p
echo "pd_high_below_vcc_v = $&shift"
echo "pd_swing_se_v = $&swing"
meas tran vd_settled avg vd from=1.75n to=2.05n
meas tran vd_peak max vd from=1.3n to=1.75n
let overshoot = 100 * (vd_peak - vd_settled) / (2 * vd_settled)
echo "pd_overshoot_pct = $&overshoot"
let vd_pre = v(prep) - v(pren)
meas tran pre_settled avg vd_pre from=1.75n to=2.05n
meas tran pre_peak max vd_pre from=1.3n to=1.75n
let overshoot_pre = 100 * (pre_peak - pre_settled) / (2 * pre_settled)
echo "pd_pre_overshoot_pct = $&overshoot_pre"
let vd_post = v(postp) - v(postn)
meas tran post_settled avg vd_post from=1.75n to=2.05n
meas tran post_peak max vd_post from=1.3n to=1.75n
let overshoot_post = 100 * (post_peak - post_settled) / (2 * post_settled)
echo "pd_post_overshoot_pct = $&overshoot_post"
meas tran pre_high max v(prep) from=1n to=7.7n
meas tran main_high max v(outp) from=1n to=7.7n
let pre_above = pre_high - main_high
echo "pd_pre_high_above_main_v = $&pre_above"
meas tran vm_settled avg vmux from=1.75n to=2.05n
meas tran vm_peak max vmux from=1.3n to=1.75n
let overshoot = 100 * (vm_peak - vm_settled) / (2 * vm_settled)
echo "mux_peak_over_settled_pct = $&overshoot"
meas tran tx_1010_max max vtx from=3.3n to=4.5n
meas tran tx_1010_min min vtx from=3.3n to=4.5n
meas tran tx_hi avg vtx from=1.75n to=2.05n
meas tran tx_lo avg vtx from=2.55n to=2.85n
let tx_1010 = 1000 * (tx_1010_max - tx_1010_min)
let tx_long = 1000 * (tx_hi - tx_lo)
echo "tx_1010_mvppd = $&tx_1010"
echo "tx_long_mvppd = $&tx_long"

* headroom of each stage, and the main pair's Vce window
let vce_pd_p = v(outp) - v(xdut.tp)
let vce_pd_n = v(outn) - v(xdut.tp)
meas tran vce_pd_p_min min vce_pd_p from=1n to=7.7n
meas tran vce_pd_n_min min vce_pd_n from=1n to=7.7n
let vce_pd_min = min(vce_pd_p_min, vce_pd_n_min)
echo "vce_pd_min = $&vce_pd_min"
meas tran vce_pd_p_max max vce_pd_p from=1n to=7.7n
meas tran vce_pd_n_max max vce_pd_n from=1n to=7.7n
let vce_pd_max = max(vce_pd_p_max, vce_pd_n_max)
echo "vce_pd_max = $&vce_pd_max"
meas tran vtail_mux min v(xdut.tm) from=1n to=7.7n
meas tran vtail_pd min v(xdut.tp) from=1n to=7.7n
meas tran vsink_ef min v(xdut.sp) from=1n to=7.7n
let vce_main_p = v(xdrv.ctp) - v(xdrv.em)
let vce_main_n = v(xdrv.ctn) - v(xdrv.em)
meas tran vce_mp_min min vce_main_p from=1n to=7.7n
meas tran vce_mp_max max vce_main_p from=1n to=7.7n
meas tran vce_mn_min min vce_main_n from=1n to=7.7n
meas tran vce_mn_max max vce_main_n from=1n to=7.7n
let vce_main_min = min(vce_mp_min, vce_mn_min)
let vce_main_max = max(vce_mp_max, vce_mn_max)
echo "vce_main_min = $&vce_main_min"
echo "vce_main_max = $&vce_main_max"
let vce_cas_p = v(txp) - v(xdrv.ctp)
let vce_cas_n = v(txn) - v(xdrv.ctn)
meas tran vce_cp_min min vce_cas_p from=1n to=7.7n
meas tran vce_cp_max max vce_cas_p from=1n to=7.7n
meas tran vce_cn_min min vce_cas_n from=1n to=7.7n
meas tran vce_cn_max max vce_cas_n from=1n to=7.7n
let vce_cascode_min = min(vce_cp_min, vce_cn_min)
let vce_cascode_max = max(vce_cp_max, vce_cn_max)
echo "vce_cascode_min = $&vce_cascode_min"
echo "vce_cascode_max = $&vce_cascode_max"
meas tran vunit_min min v(xdrv.xunit0.u) from=1n to=7.7n
echo "unit_drain_min_v = $&vunit_min"

* peaking ratio m = L/(R^2 C), C being each node's capacitance besides its load branch;
* the probes are read over 8.1 to 10.1 ns, whole periods of 2 and 3 GHz
meas tran vref_avg avg v(rref) from=8.1n to=10.1n
meas tran iref_avg avg i(vrref) from=8.1n to=10.1n
let scale = -vref_avg / iref_avg / 2627
let w2 = 2 * pi * 2e9
let w3 = 2 * pi * 3e9
let x_c = v(spa) * cos(w2 * time)
let x_s = v(spa) * sin(w2 * time)
meas tran sp_c integ x_c from=8.1n to=10.1n
meas tran sp_s integ x_s from=8.1n to=10.1n
let zsp = (sp_c - j(sp_s)) / 1n / (-j(1m))
let lsp = imag(zsp) / w2
let rsp = real(zsp)
let x_c = vd * cos(w2 * time)
let x_s = vd * sin(w2 * time)
meas tran pd_c integ x_c from=8.1n to=10.1n
meas tran pd_s integ x_s from=8.1n to=10.1n
let z = (pd_c - j(pd_s)) / 1n / (2 * (-j(0.05m)))
let rload = 117 * scale + rsp
let cnode = imag(1 / z - 1 / (rload + j(w2 * lsp))) / w2
let m = lsp / (rload * rload * cnode)
let lsp_nh = lsp * 1e9
let c_ff = cnode * 1e15
echo "spiral_nh = $&lsp_nh"
echo "spiral_ohm = $&rsp"
echo "pd_load_ohm = $&rload"
echo "pd_node_ff = $&c_ff"
echo "pd_peaking_m = $&m"
let x_c = vmux * cos(w3 * time)
let x_s = vmux * sin(w3 * time)
meas tran mx_c integ x_c from=8.1n to=10.1n
meas tran mx_s integ x_s from=8.1n to=10.1n
let z = (mx_c - j(mx_s)) / 1n / (2 * (-j(0.05m)))
let rload = 289 * scale + rsp
let cnode = imag(1 / z - 1 / (rload + j(w3 * lsp))) / w3
let m = lsp / (rload * rload * cnode)
let c_ff = cnode * 1e15
echo "mux_load_ohm = $&rload"
echo "mux_node_ff = $&c_ff"
echo "mux_peaking_m = $&m"

* idle: no reference current, so nb and every tail current fall to 0 while the clock keeps running
alter iref dc = 0
tran 1p 1n
let lv_max = max(v(xdut.tm), max(v(xdut.sp), max(v(xdut.sn), v(xdut.tp))))
meas tran idle_lv_max max lv_max from=0.2n to=1n
let nb_idle = v(nb)[0]
let idle_lv_v = idle_lv_max - nb_idle
echo "idle_lv_max_v = $&idle_lv_v"
echo "idle_nb_v = $&nb_idle"
let vce_pd_p = v(outn) - v(xdut.tp)
let vce_pd_n = v(outp) - v(xdut.tp)
let vce_ef_p = v(xdut.vf) - v(xdut.fp)
let vce_idle = max(vce_pd_p, max(vce_pd_n, vce_ef_p))
meas tran idle_vce_max max vce_idle from=0.2n to=1n
echo "idle_vce_max_v = $&idle_vce_max"

* device stress: largest terminal voltage over its rating, npn Vce and reverse Vbe, every terminal pair of a MOS;
* the running run is read from 1 ns, after the step out of the balanced start, and the idle run whole
define pairmax(one, two, w) vecmax(abs(one - two) * w)
define mosratio(dr, ga, so, bu, rating, w) max(max(max(pairmax(dr, ga, w), pairmax(dr, so, w)), max(pairmax(dr, bu, w), pairmax(ga, so, w))), max(pairmax(ga, bu, w), pairmax(so, bu, w))) / rating
* the mux and predriver, then the driver's main pair and cascodes, which the predriver's levels set
set npn = ( xdut.xq1 xdut.xq2 xdut.xq3 xdut.xq4 xdut.xq5 xdut.xq6 xdut.xq7 xdut.xq8 xdut.xq9 xdut.xq10 xdut.xq11 xdut.xq12 xdut.xq13 xdut.xq14 xdrv.xq1 xdrv.xq3 xdrv.xq9 xdrv.xq11 )
set npn_c = ( xdut.mxn xdut.mxp xdut.mxn xdut.mxp xdut.ea xdut.eb xdut.vf xdut.vf outn outp xdut.tm xdut.tmd xdut.tp xdut.tpd xdrv.ctn xdrv.ctp txp txn )
set npn_b = ( ap an bp bn ckp ckn xdut.mxp xdut.mxn xdut.fp xdut.fn xdut.tm xdut.tmd xdut.tp xdut.tpd outp outn xdrv.vcb xdrv.vcb )
set npn_e = ( xdut.ea xdut.ea xdut.eb xdut.eb xdut.tm xdut.tm xdut.fp xdut.fn xdut.tp xdut.tp xdut.tmd vss xdut.tpd vss xdrv.em xdrv.em xdrv.ctp xdrv.ctn )
set mos = ( xm1 xm2 xm3 xm4 xm5 xm6 )
set mos_d = ( xdut.tm xdut.fp xdut.fn xdut.sp xdut.sn xdut.tp )
set mos_g = ( nb xdut.vcas xdut.vcas nb nb nb )
set mos_s = ( vss xdut.sp xdut.sn vss vss vss )
set mos_r = ( 1.5 3.3 3.3 1.5 1.5 1.5 )
set stress = 0
set stress_device = none
set runs = ( $running $curplot )
set starts = ( 1n 0 )
set names = ( running idle )
foreach n 1 2
  setplot $runs[$n]
  let w = time ge $starts[$n]
  let k = 1
  while k <= 18
    let r = vecmax((v($npn_c[$&k]) - v($npn_e[$&k])) * w) / 1.4
    if r > $stress
      set stress = "$&r"
      set stress_device = "$npn[$&k] ce, $names[$n]"
    end
    let r = vecmax((v($npn_e[$&k]) - v($npn_b[$&k])) * w) / 1.0
    if r > $stress
      set stress = "$&r"
      set stress_device = "$npn[$&k] eb, $names[$n]"
    end
    let k = k + 1
  end
  let k = 1
  while k <= 6
    let r = mosratio(v($mos_d[$&k]), v($mos_g[$&k]), v($mos_s[$&k]), v(vss), $mos_r[$&k], w)
    if r > $stress
      set stress = "$&r"
      set stress_device = "xdut.$mos[$&k], $names[$n]"
    end
    let k = k + 1
  end
end
echo "stress_ratio = $stress"
if $stress > 0.95
  echo "# stress $stress against the design's 0.95: not met"
else
  echo "# stress $stress against the design's 0.95: met"
end
echo "stress_device = $stress_device"
.endc
.end
