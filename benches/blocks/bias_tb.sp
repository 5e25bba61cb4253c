bias block testbench
.include corner.spice
.include cells/bias.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
* a dc current source reads zero after optran, so the reference is a flat pwl
iref vdd iref pwl(0 100u 1 100u)

* idle until 100 ns, then awake
vpd pdsrc 0 pulse({vdd} 0 100n 200p 200p 10u 20u)
rpd pdsrc pd 1k

xbias iref pd nb_clk nb_drv nb_mux nb_rt nb_ser vcc vdd 0 bias

* each group's unit gates, drains at the group's mean tail voltage in the typical lane
vclk dclk 0 0.80
xclk dclk nb_clk 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=362
vdrv ddrv 0 0.51
xdrv ddrv nb_drv 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=320
vmux dmux 0 0.67
xmux dmux nb_mux 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=288
vrt drt 0 0.77
xrt drt nb_rt 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=216
vser dser 0 0.74
xser dser nb_ser 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=344

.control
set num_threads=1
tran 100p 2u

* group currents at the end of the run, in mA, and a unit's share in uA
meas tran i_clk avg i(vclk) from=1.9u to=2u
meas tran i_drv avg i(vdrv) from=1.9u to=2u
meas tran i_mux avg i(vmux) from=1.9u to=2u
meas tran i_rt avg i(vrt) from=1.9u to=2u
meas tran i_ser avg i(vser) from=1.9u to=2u
let clk_ma = -i_clk * 1e3
let drv_ma = -i_drv * 1e3
let mux_ma = -i_mux * 1e3
let rt_ma = -i_rt * 1e3
let ser_ma = -i_ser * 1e3
echo "clk_ma = $&clk_ma"
echo "drv_ma = $&drv_ma"
echo "mux_ma = $&mux_ma"
echo "rt_ma = $&rt_ma"
echo "ser_ma = $&ser_ma"
let unit_ua_clk = clk_ma / 362 * 1e3
let unit_ua_drv = drv_ma / 320 * 1e3
let unit_ua_mux = mux_ma / 288 * 1e3
let unit_ua_rt = rt_ma / 216 * 1e3
let unit_ua_ser = ser_ma / 344 * 1e3
echo "unit_ua_clk = $&unit_ua_clk"
echo "unit_ua_drv = $&unit_ua_drv"
echo "unit_ua_mux = $&unit_ua_mux"
echo "unit_ua_rt = $&unit_ua_rt"
echo "unit_ua_ser = $&unit_ua_ser"

* idle: data groups off, clock group on
meas tran idle_clk avg i(vclk) from=80n to=100n
meas tran idle_drv avg i(vdrv) from=80n to=100n
meas tran idle_mux avg i(vmux) from=80n to=100n
meas tran idle_rt avg i(vrt) from=80n to=100n
meas tran idle_ser avg i(vser) from=80n to=100n
let idle_clk_ma = -idle_clk * 1e3
let idle_data_ua = -(idle_drv + idle_mux + idle_rt + idle_ser) * 1e6
echo "idle_clk_ma = $&idle_clk_ma"
echo "idle_data_ua = $&idle_data_ua"

* wake: last time each data group is more than 1 % from its final current
meas tran pd_fall when v(pd)={vdd/2} fall=1
let error_drv = abs(i(vdrv) / i_drv - 1)
let error_mux = abs(i(vmux) / i_mux - 1)
let error_rt = abs(i(vrt) / i_rt - 1)
let error_ser = abs(i(vser) / i_ser - 1)
meas tran last_drv when error_drv=0.01 fall=last
meas tran last_mux when error_mux=0.01 fall=last
meas tran last_rt when error_rt=0.01 fall=last
meas tran last_ser when error_ser=0.01 fall=last
let wake_ns_drv = (last_drv - pd_fall) * 1e9
let wake_ns_mux = (last_mux - pd_fall) * 1e9
let wake_ns_rt = (last_rt - pd_fall) * 1e9
let wake_ns_ser = (last_ser - pd_fall) * 1e9
echo "wake_ns_drv = $&wake_ns_drv"
echo "wake_ns_mux = $&wake_ns_mux"
echo "wake_ns_rt = $&wake_ns_rt"
echo "wake_ns_ser = $&wake_ns_ser"

* the clock group while the data groups wake
let clk_error = abs(i(vclk) / i_clk - 1) * 100
meas tran clk_disturbance_pct max clk_error from=100n to=2u

* stress: lifted lv drains, hv cascodes and the copy drain
meas tran lifted_clk_max max v(xbias.iclk) from=0 to=2u
meas tran lifted_drv_max max v(xbias.idrv) from=0 to=2u
meas tran lifted_mux_max max v(xbias.imux) from=0 to=2u
meas tran lifted_rt_max max v(xbias.irt) from=0 to=2u
meas tran lifted_ser_max max v(xbias.iser) from=0 to=2u
let cascode_vds = v(xbias.pdat) - v(xbias.cdat)
meas tran cascode_vds_max max cascode_vds from=0 to=2u
meas tran copy_drain_max max v(xbias.cdat) from=0 to=2u

* the bias cell's own supply current
meas tran icc_idle avg i(vcc) from=80n to=100n
meas tran icc_awake avg i(vcc) from=1.9u to=2u
let icc_idle_ma = -icc_idle * 1e3
let icc_awake_ma = -icc_awake * 1e3
echo "icc_idle_ma = $&icc_idle_ma"
echo "icc_awake_ma = $&icc_awake_ma"

* start from a ramped transient operating point, as the lane starts, awake from t = 0
set final_clk = $&clk_ma
set final_drv = $&drv_ma
set final_mux = $&mux_ma
set final_rt = $&rt_ma
set final_ser = $&ser_ma
alter @vpd[pulse] [ 0 0 0 1n 1n 1u 2u ]
optran 0 0 0 100p 60n 10n
tran 100p 20n
let start_err_clk = (-i(vclk)[0] * 1e3 / $final_clk - 1) * 100
let start_err_drv = (-i(vdrv)[0] * 1e3 / $final_drv - 1) * 100
let start_err_mux = (-i(vmux)[0] * 1e3 / $final_mux - 1) * 100
let start_err_rt = (-i(vrt)[0] * 1e3 / $final_rt - 1) * 100
let start_err_ser = (-i(vser)[0] * 1e3 / $final_ser - 1) * 100
echo "start_err_pct_clk = $&start_err_clk"
echo "start_err_pct_drv = $&start_err_drv"
echo "start_err_pct_mux = $&start_err_mux"
echo "start_err_pct_rt = $&start_err_rt"
echo "start_err_pct_ser = $&start_err_ser"
.endc
.end
