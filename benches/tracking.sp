* Body of the tracking bench (measure.tracking): the whole macro in tracking mode, its trips, the sweep and the energies of standby


vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
cclk clk 0 5f

* The bench's own switch pulls every M1 node to ground and every M0 node to
* vdd through 10 kOhm from pull_start to pull_end, well past their levels.
* The host's PullStart and PullEnd must match these times.
.param pull_start=860n pull_end=880n
vpull pull 0 pwl(0 0 {pull_start} 0 {pull_start+0.1n} {vdd} {pull_end} {vdd} {pull_end+0.1n} 0)
.model pull_switch sw vt={vdd/2} vh=0 ron=10k roff=1e16
spull_one0 xcore.xarray_xmonitor0_sn16 0 pull 0 pull_switch
spull_zero0 xcore.xarray_xmonitor0_sn17 vdd pull 0 pull_switch
spull_one1 xcore.xarray_xmonitor1_sn16 0 pull 0 pull_switch
spull_zero1 xcore.xarray_xmonitor1_sn17 vdd pull 0 pull_switch
spull_one2 xcore.xarray_xmonitor2_sn16 0 pull 0 pull_switch
spull_zero2 xcore.xarray_xmonitor2_sn17 vdd pull 0 pull_switch
spull_one3 xcore.xarray_xmonitor3_sn16 0 pull 0 pull_switch
spull_zero3 xcore.xarray_xmonitor3_sn17 vdd pull 0 pull_switch
spull_one4 xcore.xarray_xmonitor4_sn16 0 pull 0 pull_switch
spull_zero4 xcore.xarray_xmonitor4_sn17 vdd pull 0 pull_switch
spull_one5 xcore.xarray_xmonitor5_sn16 0 pull 0 pull_switch
spull_zero5 xcore.xarray_xmonitor5_sn17 vdd pull 0 pull_switch
spull_one6 xcore.xarray_xmonitor6_sn16 0 pull 0 pull_switch
spull_zero6 xcore.xarray_xmonitor6_sn17 vdd pull 0 pull_switch
spull_one7 xcore.xarray_xmonitor7_sn16 0 pull 0 pull_switch
spull_zero7 xcore.xarray_xmonitor7_sn17 vdd pull 0 pull_switch
spull_one8 xcore.xarray_xmonitor8_sn16 0 pull 0 pull_switch
spull_zero8 xcore.xarray_xmonitor8_sn17 vdd pull 0 pull_switch
spull_one9 xcore.xarray_xmonitor9_sn16 0 pull 0 pull_switch
spull_zero9 xcore.xarray_xmonitor9_sn17 vdd pull 0 pull_switch
spull_one10 xcore.xarray_xmonitor10_sn16 0 pull 0 pull_switch
spull_zero10 xcore.xarray_xmonitor10_sn17 vdd pull 0 pull_switch
spull_one11 xcore.xarray_xmonitor11_sn16 0 pull 0 pull_switch
spull_zero11 xcore.xarray_xmonitor11_sn17 vdd pull 0 pull_switch
spull_one12 xcore.xarray_xmonitor12_sn16 0 pull 0 pull_switch
spull_zero12 xcore.xarray_xmonitor12_sn17 vdd pull 0 pull_switch
spull_one13 xcore.xarray_xmonitor13_sn16 0 pull 0 pull_switch
spull_zero13 xcore.xarray_xmonitor13_sn17 vdd pull 0 pull_switch
spull_one14 xcore.xarray_xmonitor14_sn16 0 pull 0 pull_switch
spull_zero14 xcore.xarray_xmonitor14_sn17 vdd pull 0 pull_switch
spull_one15 xcore.xarray_xmonitor15_sn16 0 pull 0 pull_switch
spull_zero15 xcore.xarray_xmonitor15_sn17 vdd pull 0 pull_switch

.save v(vdd) i(vdd) v(clk) v(read_go) v(xcore.sae) v(xcore.rwl0) v(xcore.rwl16) v(xcore.rwl17) v(xcore.wwl15) v(xcore.wwl16) v(xcore.wwl17)
.save v(xcore.xarray_xmonitor0_sn16) v(xcore.xarray_xmonitor0_sn17)
.save v(xcore.xarray_xmonitor1_sn16) v(xcore.xarray_xmonitor1_sn17)
.save v(xcore.xarray_xmonitor2_sn16) v(xcore.xarray_xmonitor2_sn17)
.save v(xcore.xarray_xmonitor3_sn16) v(xcore.xarray_xmonitor3_sn17)
.save v(xcore.xarray_xmonitor4_sn16) v(xcore.xarray_xmonitor4_sn17)
.save v(xcore.xarray_xmonitor5_sn16) v(xcore.xarray_xmonitor5_sn17)
.save v(xcore.xarray_xmonitor6_sn16) v(xcore.xarray_xmonitor6_sn17)
.save v(xcore.xarray_xmonitor7_sn16) v(xcore.xarray_xmonitor7_sn17)
.save v(xcore.xarray_xmonitor8_sn16) v(xcore.xarray_xmonitor8_sn17)
.save v(xcore.xarray_xmonitor9_sn16) v(xcore.xarray_xmonitor9_sn17)
.save v(xcore.xarray_xmonitor10_sn16) v(xcore.xarray_xmonitor10_sn17)
.save v(xcore.xarray_xmonitor11_sn16) v(xcore.xarray_xmonitor11_sn17)
.save v(xcore.xarray_xmonitor12_sn16) v(xcore.xarray_xmonitor12_sn17)
.save v(xcore.xarray_xmonitor13_sn16) v(xcore.xarray_xmonitor13_sn17)
.save v(xcore.xarray_xmonitor14_sn16) v(xcore.xarray_xmonitor14_sn17)
.save v(xcore.xarray_xmonitor15_sn16) v(xcore.xarray_xmonitor15_sn17)

* Bypass and trtol 2 as in the power bench.
.options bypass=1
.param run_end=2.3u
.tran 0.2n {run_end} 0 5n
