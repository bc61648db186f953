* Checkerboard and inverse over the whole macro, controller cosimulated, refresh every 64 cycles
.include macro_harness.spice
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern.vvp"] delay=1p

* 20 ns cycles whose high halves alternate between 9 and 11 ns, so both the
* shortest read and the shortest precharge are run.
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 19.1n {vdd} 19.2n 0 30n 0 30.1n {vdd} 41.1n {vdd} 41.2n 0 50n 0) r=10n
rclk clk_source clk 1k
cclk clk 0 5f

.save v(vdd) v(clk) v(read_go) v(out0) v(xcore.rwl0) v(xcore.sae) v(xcore.pre)
.save v(xcore.xarray_xcolumn0_xcell0_sn) v(xcore.xarray_xcolumn0_xcell1_sn) v(xcore.xarray_xcolumn0_xcell2_sn) v(xcore.xarray_xcolumn0_xcell3_sn)
.save v(xcore.xarray_xcolumn0_xcell4_sn) v(xcore.xarray_xcolumn0_xcell5_sn) v(xcore.xarray_xcolumn0_xcell6_sn) v(xcore.xarray_xcolumn0_xcell7_sn)
.save v(xcore.xarray_xcolumn0_xcell8_sn) v(xcore.xarray_xcolumn0_xcell9_sn) v(xcore.xarray_xcolumn0_xcell10_sn) v(xcore.xarray_xcolumn0_xcell11_sn)
.save v(xcore.xarray_xcolumn0_xcell12_sn) v(xcore.xarray_xcolumn0_xcell13_sn) v(xcore.xarray_xcolumn0_xcell14_sn) v(xcore.xarray_xcolumn0_xcell15_sn)
.save v(xcore.xarray_xcolumn1_xcell0_sn) v(xcore.xarray_xcolumn1_xcell1_sn) v(xcore.xarray_xcolumn1_xcell2_sn) v(xcore.xarray_xcolumn1_xcell3_sn)
.save v(xcore.xarray_xcolumn1_xcell4_sn) v(xcore.xarray_xcolumn1_xcell5_sn) v(xcore.xarray_xcolumn1_xcell6_sn) v(xcore.xarray_xcolumn1_xcell7_sn)
.save v(xcore.xarray_xcolumn1_xcell8_sn) v(xcore.xarray_xcolumn1_xcell9_sn) v(xcore.xarray_xcolumn1_xcell10_sn) v(xcore.xarray_xcolumn1_xcell11_sn)
.save v(xcore.xarray_xcolumn1_xcell12_sn) v(xcore.xarray_xcolumn1_xcell13_sn) v(xcore.xarray_xcolumn1_xcell14_sn) v(xcore.xarray_xcolumn1_xcell15_sn)
.save v(xcore.xarray_xcolumn2_xcell0_sn) v(xcore.xarray_xcolumn2_xcell1_sn) v(xcore.xarray_xcolumn2_xcell2_sn) v(xcore.xarray_xcolumn2_xcell3_sn)
.save v(xcore.xarray_xcolumn2_xcell4_sn) v(xcore.xarray_xcolumn2_xcell5_sn) v(xcore.xarray_xcolumn2_xcell6_sn) v(xcore.xarray_xcolumn2_xcell7_sn)
.save v(xcore.xarray_xcolumn2_xcell8_sn) v(xcore.xarray_xcolumn2_xcell9_sn) v(xcore.xarray_xcolumn2_xcell10_sn) v(xcore.xarray_xcolumn2_xcell11_sn)
.save v(xcore.xarray_xcolumn2_xcell12_sn) v(xcore.xarray_xcolumn2_xcell13_sn) v(xcore.xarray_xcolumn2_xcell14_sn) v(xcore.xarray_xcolumn2_xcell15_sn)
.save v(xcore.xarray_xcolumn3_xcell0_sn) v(xcore.xarray_xcolumn3_xcell1_sn) v(xcore.xarray_xcolumn3_xcell2_sn) v(xcore.xarray_xcolumn3_xcell3_sn)
.save v(xcore.xarray_xcolumn3_xcell4_sn) v(xcore.xarray_xcolumn3_xcell5_sn) v(xcore.xarray_xcolumn3_xcell6_sn) v(xcore.xarray_xcolumn3_xcell7_sn)
.save v(xcore.xarray_xcolumn3_xcell8_sn) v(xcore.xarray_xcolumn3_xcell9_sn) v(xcore.xarray_xcolumn3_xcell10_sn) v(xcore.xarray_xcolumn3_xcell11_sn)
.save v(xcore.xarray_xcolumn3_xcell12_sn) v(xcore.xarray_xcolumn3_xcell13_sn) v(xcore.xarray_xcolumn3_xcell14_sn) v(xcore.xarray_xcolumn3_xcell15_sn)
.save v(xcore.xarray_xcolumn4_xcell0_sn) v(xcore.xarray_xcolumn4_xcell1_sn) v(xcore.xarray_xcolumn4_xcell2_sn) v(xcore.xarray_xcolumn4_xcell3_sn)
.save v(xcore.xarray_xcolumn4_xcell4_sn) v(xcore.xarray_xcolumn4_xcell5_sn) v(xcore.xarray_xcolumn4_xcell6_sn) v(xcore.xarray_xcolumn4_xcell7_sn)
.save v(xcore.xarray_xcolumn4_xcell8_sn) v(xcore.xarray_xcolumn4_xcell9_sn) v(xcore.xarray_xcolumn4_xcell10_sn) v(xcore.xarray_xcolumn4_xcell11_sn)
.save v(xcore.xarray_xcolumn4_xcell12_sn) v(xcore.xarray_xcolumn4_xcell13_sn) v(xcore.xarray_xcolumn4_xcell14_sn) v(xcore.xarray_xcolumn4_xcell15_sn)
.save v(xcore.xarray_xcolumn5_xcell0_sn) v(xcore.xarray_xcolumn5_xcell1_sn) v(xcore.xarray_xcolumn5_xcell2_sn) v(xcore.xarray_xcolumn5_xcell3_sn)
.save v(xcore.xarray_xcolumn5_xcell4_sn) v(xcore.xarray_xcolumn5_xcell5_sn) v(xcore.xarray_xcolumn5_xcell6_sn) v(xcore.xarray_xcolumn5_xcell7_sn)
.save v(xcore.xarray_xcolumn5_xcell8_sn) v(xcore.xarray_xcolumn5_xcell9_sn) v(xcore.xarray_xcolumn5_xcell10_sn) v(xcore.xarray_xcolumn5_xcell11_sn)
.save v(xcore.xarray_xcolumn5_xcell12_sn) v(xcore.xarray_xcolumn5_xcell13_sn) v(xcore.xarray_xcolumn5_xcell14_sn) v(xcore.xarray_xcolumn5_xcell15_sn)
.save v(xcore.xarray_xcolumn6_xcell0_sn) v(xcore.xarray_xcolumn6_xcell1_sn) v(xcore.xarray_xcolumn6_xcell2_sn) v(xcore.xarray_xcolumn6_xcell3_sn)
.save v(xcore.xarray_xcolumn6_xcell4_sn) v(xcore.xarray_xcolumn6_xcell5_sn) v(xcore.xarray_xcolumn6_xcell6_sn) v(xcore.xarray_xcolumn6_xcell7_sn)
.save v(xcore.xarray_xcolumn6_xcell8_sn) v(xcore.xarray_xcolumn6_xcell9_sn) v(xcore.xarray_xcolumn6_xcell10_sn) v(xcore.xarray_xcolumn6_xcell11_sn)
.save v(xcore.xarray_xcolumn6_xcell12_sn) v(xcore.xarray_xcolumn6_xcell13_sn) v(xcore.xarray_xcolumn6_xcell14_sn) v(xcore.xarray_xcolumn6_xcell15_sn)
.save v(xcore.xarray_xcolumn7_xcell0_sn) v(xcore.xarray_xcolumn7_xcell1_sn) v(xcore.xarray_xcolumn7_xcell2_sn) v(xcore.xarray_xcolumn7_xcell3_sn)
.save v(xcore.xarray_xcolumn7_xcell4_sn) v(xcore.xarray_xcolumn7_xcell5_sn) v(xcore.xarray_xcolumn7_xcell6_sn) v(xcore.xarray_xcolumn7_xcell7_sn)
.save v(xcore.xarray_xcolumn7_xcell8_sn) v(xcore.xarray_xcolumn7_xcell9_sn) v(xcore.xarray_xcolumn7_xcell10_sn) v(xcore.xarray_xcolumn7_xcell11_sn)
.save v(xcore.xarray_xcolumn7_xcell12_sn) v(xcore.xarray_xcolumn7_xcell13_sn) v(xcore.xarray_xcolumn7_xcell14_sn) v(xcore.xarray_xcolumn7_xcell15_sn)
.save v(xcore.xarray_xcolumn8_xcell0_sn) v(xcore.xarray_xcolumn8_xcell1_sn) v(xcore.xarray_xcolumn8_xcell2_sn) v(xcore.xarray_xcolumn8_xcell3_sn)
.save v(xcore.xarray_xcolumn8_xcell4_sn) v(xcore.xarray_xcolumn8_xcell5_sn) v(xcore.xarray_xcolumn8_xcell6_sn) v(xcore.xarray_xcolumn8_xcell7_sn)
.save v(xcore.xarray_xcolumn8_xcell8_sn) v(xcore.xarray_xcolumn8_xcell9_sn) v(xcore.xarray_xcolumn8_xcell10_sn) v(xcore.xarray_xcolumn8_xcell11_sn)
.save v(xcore.xarray_xcolumn8_xcell12_sn) v(xcore.xarray_xcolumn8_xcell13_sn) v(xcore.xarray_xcolumn8_xcell14_sn) v(xcore.xarray_xcolumn8_xcell15_sn)
.save v(xcore.xarray_xcolumn9_xcell0_sn) v(xcore.xarray_xcolumn9_xcell1_sn) v(xcore.xarray_xcolumn9_xcell2_sn) v(xcore.xarray_xcolumn9_xcell3_sn)
.save v(xcore.xarray_xcolumn9_xcell4_sn) v(xcore.xarray_xcolumn9_xcell5_sn) v(xcore.xarray_xcolumn9_xcell6_sn) v(xcore.xarray_xcolumn9_xcell7_sn)
.save v(xcore.xarray_xcolumn9_xcell8_sn) v(xcore.xarray_xcolumn9_xcell9_sn) v(xcore.xarray_xcolumn9_xcell10_sn) v(xcore.xarray_xcolumn9_xcell11_sn)
.save v(xcore.xarray_xcolumn9_xcell12_sn) v(xcore.xarray_xcolumn9_xcell13_sn) v(xcore.xarray_xcolumn9_xcell14_sn) v(xcore.xarray_xcolumn9_xcell15_sn)
.save v(xcore.xarray_xcolumn10_xcell0_sn) v(xcore.xarray_xcolumn10_xcell1_sn) v(xcore.xarray_xcolumn10_xcell2_sn) v(xcore.xarray_xcolumn10_xcell3_sn)
.save v(xcore.xarray_xcolumn10_xcell4_sn) v(xcore.xarray_xcolumn10_xcell5_sn) v(xcore.xarray_xcolumn10_xcell6_sn) v(xcore.xarray_xcolumn10_xcell7_sn)
.save v(xcore.xarray_xcolumn10_xcell8_sn) v(xcore.xarray_xcolumn10_xcell9_sn) v(xcore.xarray_xcolumn10_xcell10_sn) v(xcore.xarray_xcolumn10_xcell11_sn)
.save v(xcore.xarray_xcolumn10_xcell12_sn) v(xcore.xarray_xcolumn10_xcell13_sn) v(xcore.xarray_xcolumn10_xcell14_sn) v(xcore.xarray_xcolumn10_xcell15_sn)
.save v(xcore.xarray_xcolumn11_xcell0_sn) v(xcore.xarray_xcolumn11_xcell1_sn) v(xcore.xarray_xcolumn11_xcell2_sn) v(xcore.xarray_xcolumn11_xcell3_sn)
.save v(xcore.xarray_xcolumn11_xcell4_sn) v(xcore.xarray_xcolumn11_xcell5_sn) v(xcore.xarray_xcolumn11_xcell6_sn) v(xcore.xarray_xcolumn11_xcell7_sn)
.save v(xcore.xarray_xcolumn11_xcell8_sn) v(xcore.xarray_xcolumn11_xcell9_sn) v(xcore.xarray_xcolumn11_xcell10_sn) v(xcore.xarray_xcolumn11_xcell11_sn)
.save v(xcore.xarray_xcolumn11_xcell12_sn) v(xcore.xarray_xcolumn11_xcell13_sn) v(xcore.xarray_xcolumn11_xcell14_sn) v(xcore.xarray_xcolumn11_xcell15_sn)
.save v(xcore.xarray_xcolumn12_xcell0_sn) v(xcore.xarray_xcolumn12_xcell1_sn) v(xcore.xarray_xcolumn12_xcell2_sn) v(xcore.xarray_xcolumn12_xcell3_sn)
.save v(xcore.xarray_xcolumn12_xcell4_sn) v(xcore.xarray_xcolumn12_xcell5_sn) v(xcore.xarray_xcolumn12_xcell6_sn) v(xcore.xarray_xcolumn12_xcell7_sn)
.save v(xcore.xarray_xcolumn12_xcell8_sn) v(xcore.xarray_xcolumn12_xcell9_sn) v(xcore.xarray_xcolumn12_xcell10_sn) v(xcore.xarray_xcolumn12_xcell11_sn)
.save v(xcore.xarray_xcolumn12_xcell12_sn) v(xcore.xarray_xcolumn12_xcell13_sn) v(xcore.xarray_xcolumn12_xcell14_sn) v(xcore.xarray_xcolumn12_xcell15_sn)
.save v(xcore.xarray_xcolumn13_xcell0_sn) v(xcore.xarray_xcolumn13_xcell1_sn) v(xcore.xarray_xcolumn13_xcell2_sn) v(xcore.xarray_xcolumn13_xcell3_sn)
.save v(xcore.xarray_xcolumn13_xcell4_sn) v(xcore.xarray_xcolumn13_xcell5_sn) v(xcore.xarray_xcolumn13_xcell6_sn) v(xcore.xarray_xcolumn13_xcell7_sn)
.save v(xcore.xarray_xcolumn13_xcell8_sn) v(xcore.xarray_xcolumn13_xcell9_sn) v(xcore.xarray_xcolumn13_xcell10_sn) v(xcore.xarray_xcolumn13_xcell11_sn)
.save v(xcore.xarray_xcolumn13_xcell12_sn) v(xcore.xarray_xcolumn13_xcell13_sn) v(xcore.xarray_xcolumn13_xcell14_sn) v(xcore.xarray_xcolumn13_xcell15_sn)
.save v(xcore.xarray_xcolumn14_xcell0_sn) v(xcore.xarray_xcolumn14_xcell1_sn) v(xcore.xarray_xcolumn14_xcell2_sn) v(xcore.xarray_xcolumn14_xcell3_sn)
.save v(xcore.xarray_xcolumn14_xcell4_sn) v(xcore.xarray_xcolumn14_xcell5_sn) v(xcore.xarray_xcolumn14_xcell6_sn) v(xcore.xarray_xcolumn14_xcell7_sn)
.save v(xcore.xarray_xcolumn14_xcell8_sn) v(xcore.xarray_xcolumn14_xcell9_sn) v(xcore.xarray_xcolumn14_xcell10_sn) v(xcore.xarray_xcolumn14_xcell11_sn)
.save v(xcore.xarray_xcolumn14_xcell12_sn) v(xcore.xarray_xcolumn14_xcell13_sn) v(xcore.xarray_xcolumn14_xcell14_sn) v(xcore.xarray_xcolumn14_xcell15_sn)
.save v(xcore.xarray_xcolumn15_xcell0_sn) v(xcore.xarray_xcolumn15_xcell1_sn) v(xcore.xarray_xcolumn15_xcell2_sn) v(xcore.xarray_xcolumn15_xcell3_sn)
.save v(xcore.xarray_xcolumn15_xcell4_sn) v(xcore.xarray_xcolumn15_xcell5_sn) v(xcore.xarray_xcolumn15_xcell6_sn) v(xcore.xarray_xcolumn15_xcell7_sn)
.save v(xcore.xarray_xcolumn15_xcell8_sn) v(xcore.xarray_xcolumn15_xcell9_sn) v(xcore.xarray_xcolumn15_xcell10_sn) v(xcore.xarray_xcolumn15_xcell11_sn)
.save v(xcore.xarray_xcolumn15_xcell12_sn) v(xcore.xarray_xcolumn15_xcell13_sn) v(xcore.xarray_xcolumn15_xcell14_sn) v(xcore.xarray_xcolumn15_xcell15_sn)
* Bypass skips the devices of idle rows and columns. Over the first 400 ns at tt
* it moved no storage-node extreme by more than 1 mV and saved about a seventh of
* the CPU time.
.options bypass=1
.tran 0.2n 1.13u 0 5n
.control
* The controller's XSPICE devices make ngspice cut trtol from 7 to 1 for the whole
* deck. At 2 the run takes a fifth fewer iterations and moved no storage-node extreme
* by more than 7 mV at tt, ss_cold and ff_hot. At 3 and above the short kicks on the
* storage nodes moved by up to 17 mV (notes, CPU time of the pattern and retention benches).
set xtrtol=2
run

* SAE pulses: every read must fire SAE once, and SAE may fall only after read_go has
let half = v(vdd)[0]/2
let points = length(time)
let sae_level = v(xcore.sae) gt half
let go_level = v(read_go) gt half
let sae_before = sae_level[0,points-2]
let sae_after = sae_level[1,points-1]
let go_before = go_level[0,points-2]
let go_after = go_level[1,points-1]
let sae_pulses = mean(sae_after*(1-sae_before))*(points-1)
let read_pulses = mean(go_after*(1-go_before))*(points-1)
let sae_early_falls = mean(sae_before*(1-sae_after)*go_after)*(points-1)
let sae_miscount = abs(sae_pulses - read_pulses) + sae_early_falls
print sae_pulses read_pulses sae_early_falls sae_miscount

* highest and lowest storage-node level of the run
let node_high = vecmax(v(xcore.xarray_xcolumn0_xcell0_sn))
let node_low = vecmin(v(xcore.xarray_xcolumn0_xcell0_sn))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn0_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn0_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn1_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn1_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn2_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn2_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn3_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn3_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn4_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn4_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn5_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn5_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn6_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn6_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn7_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn7_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn8_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn8_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn9_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn9_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn10_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn10_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn11_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn11_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn12_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn12_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn13_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn13_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn14_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn14_xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray_xcolumn15_xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray_xcolumn15_xcell15_sn)))
print node_high node_low
rusage all
.endc
