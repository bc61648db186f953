* Checkerboard and inverse over the whole macro, controller cosimulated, refresh every 64 cycles
.include macro_harness.spice
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern.vvp"] delay=1p

* 20 ns cycles whose high halves alternate between 9 and 11 ns, so both the
* shortest read and the shortest precharge are run.
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd} 19.1n {vdd} 19.2n 0 30n 0 30.1n {vdd} 41.1n {vdd} 41.2n 0 50n 0) r=10n
rclk clk_source clk 1k
cclk clk 0 5f

.save v(vdd) v(clk) v(read_go) v(out0) v(xcore.rwl0) v(xcore.sae) v(xcore.pre)
.save v(xcore.xarray.xcolumn0.xcell0_sn) v(xcore.xarray.xcolumn0.xcell1_sn) v(xcore.xarray.xcolumn0.xcell2_sn) v(xcore.xarray.xcolumn0.xcell3_sn)
.save v(xcore.xarray.xcolumn0.xcell4_sn) v(xcore.xarray.xcolumn0.xcell5_sn) v(xcore.xarray.xcolumn0.xcell6_sn) v(xcore.xarray.xcolumn0.xcell7_sn)
.save v(xcore.xarray.xcolumn0.xcell8_sn) v(xcore.xarray.xcolumn0.xcell9_sn) v(xcore.xarray.xcolumn0.xcell10_sn) v(xcore.xarray.xcolumn0.xcell11_sn)
.save v(xcore.xarray.xcolumn0.xcell12_sn) v(xcore.xarray.xcolumn0.xcell13_sn) v(xcore.xarray.xcolumn0.xcell14_sn) v(xcore.xarray.xcolumn0.xcell15_sn)
.save v(xcore.xarray.xcolumn1.xcell0_sn) v(xcore.xarray.xcolumn1.xcell1_sn) v(xcore.xarray.xcolumn1.xcell2_sn) v(xcore.xarray.xcolumn1.xcell3_sn)
.save v(xcore.xarray.xcolumn1.xcell4_sn) v(xcore.xarray.xcolumn1.xcell5_sn) v(xcore.xarray.xcolumn1.xcell6_sn) v(xcore.xarray.xcolumn1.xcell7_sn)
.save v(xcore.xarray.xcolumn1.xcell8_sn) v(xcore.xarray.xcolumn1.xcell9_sn) v(xcore.xarray.xcolumn1.xcell10_sn) v(xcore.xarray.xcolumn1.xcell11_sn)
.save v(xcore.xarray.xcolumn1.xcell12_sn) v(xcore.xarray.xcolumn1.xcell13_sn) v(xcore.xarray.xcolumn1.xcell14_sn) v(xcore.xarray.xcolumn1.xcell15_sn)
.save v(xcore.xarray.xcolumn2.xcell0_sn) v(xcore.xarray.xcolumn2.xcell1_sn) v(xcore.xarray.xcolumn2.xcell2_sn) v(xcore.xarray.xcolumn2.xcell3_sn)
.save v(xcore.xarray.xcolumn2.xcell4_sn) v(xcore.xarray.xcolumn2.xcell5_sn) v(xcore.xarray.xcolumn2.xcell6_sn) v(xcore.xarray.xcolumn2.xcell7_sn)
.save v(xcore.xarray.xcolumn2.xcell8_sn) v(xcore.xarray.xcolumn2.xcell9_sn) v(xcore.xarray.xcolumn2.xcell10_sn) v(xcore.xarray.xcolumn2.xcell11_sn)
.save v(xcore.xarray.xcolumn2.xcell12_sn) v(xcore.xarray.xcolumn2.xcell13_sn) v(xcore.xarray.xcolumn2.xcell14_sn) v(xcore.xarray.xcolumn2.xcell15_sn)
.save v(xcore.xarray.xcolumn3.xcell0_sn) v(xcore.xarray.xcolumn3.xcell1_sn) v(xcore.xarray.xcolumn3.xcell2_sn) v(xcore.xarray.xcolumn3.xcell3_sn)
.save v(xcore.xarray.xcolumn3.xcell4_sn) v(xcore.xarray.xcolumn3.xcell5_sn) v(xcore.xarray.xcolumn3.xcell6_sn) v(xcore.xarray.xcolumn3.xcell7_sn)
.save v(xcore.xarray.xcolumn3.xcell8_sn) v(xcore.xarray.xcolumn3.xcell9_sn) v(xcore.xarray.xcolumn3.xcell10_sn) v(xcore.xarray.xcolumn3.xcell11_sn)
.save v(xcore.xarray.xcolumn3.xcell12_sn) v(xcore.xarray.xcolumn3.xcell13_sn) v(xcore.xarray.xcolumn3.xcell14_sn) v(xcore.xarray.xcolumn3.xcell15_sn)
.save v(xcore.xarray.xcolumn4.xcell0_sn) v(xcore.xarray.xcolumn4.xcell1_sn) v(xcore.xarray.xcolumn4.xcell2_sn) v(xcore.xarray.xcolumn4.xcell3_sn)
.save v(xcore.xarray.xcolumn4.xcell4_sn) v(xcore.xarray.xcolumn4.xcell5_sn) v(xcore.xarray.xcolumn4.xcell6_sn) v(xcore.xarray.xcolumn4.xcell7_sn)
.save v(xcore.xarray.xcolumn4.xcell8_sn) v(xcore.xarray.xcolumn4.xcell9_sn) v(xcore.xarray.xcolumn4.xcell10_sn) v(xcore.xarray.xcolumn4.xcell11_sn)
.save v(xcore.xarray.xcolumn4.xcell12_sn) v(xcore.xarray.xcolumn4.xcell13_sn) v(xcore.xarray.xcolumn4.xcell14_sn) v(xcore.xarray.xcolumn4.xcell15_sn)
.save v(xcore.xarray.xcolumn5.xcell0_sn) v(xcore.xarray.xcolumn5.xcell1_sn) v(xcore.xarray.xcolumn5.xcell2_sn) v(xcore.xarray.xcolumn5.xcell3_sn)
.save v(xcore.xarray.xcolumn5.xcell4_sn) v(xcore.xarray.xcolumn5.xcell5_sn) v(xcore.xarray.xcolumn5.xcell6_sn) v(xcore.xarray.xcolumn5.xcell7_sn)
.save v(xcore.xarray.xcolumn5.xcell8_sn) v(xcore.xarray.xcolumn5.xcell9_sn) v(xcore.xarray.xcolumn5.xcell10_sn) v(xcore.xarray.xcolumn5.xcell11_sn)
.save v(xcore.xarray.xcolumn5.xcell12_sn) v(xcore.xarray.xcolumn5.xcell13_sn) v(xcore.xarray.xcolumn5.xcell14_sn) v(xcore.xarray.xcolumn5.xcell15_sn)
.save v(xcore.xarray.xcolumn6.xcell0_sn) v(xcore.xarray.xcolumn6.xcell1_sn) v(xcore.xarray.xcolumn6.xcell2_sn) v(xcore.xarray.xcolumn6.xcell3_sn)
.save v(xcore.xarray.xcolumn6.xcell4_sn) v(xcore.xarray.xcolumn6.xcell5_sn) v(xcore.xarray.xcolumn6.xcell6_sn) v(xcore.xarray.xcolumn6.xcell7_sn)
.save v(xcore.xarray.xcolumn6.xcell8_sn) v(xcore.xarray.xcolumn6.xcell9_sn) v(xcore.xarray.xcolumn6.xcell10_sn) v(xcore.xarray.xcolumn6.xcell11_sn)
.save v(xcore.xarray.xcolumn6.xcell12_sn) v(xcore.xarray.xcolumn6.xcell13_sn) v(xcore.xarray.xcolumn6.xcell14_sn) v(xcore.xarray.xcolumn6.xcell15_sn)
.save v(xcore.xarray.xcolumn7.xcell0_sn) v(xcore.xarray.xcolumn7.xcell1_sn) v(xcore.xarray.xcolumn7.xcell2_sn) v(xcore.xarray.xcolumn7.xcell3_sn)
.save v(xcore.xarray.xcolumn7.xcell4_sn) v(xcore.xarray.xcolumn7.xcell5_sn) v(xcore.xarray.xcolumn7.xcell6_sn) v(xcore.xarray.xcolumn7.xcell7_sn)
.save v(xcore.xarray.xcolumn7.xcell8_sn) v(xcore.xarray.xcolumn7.xcell9_sn) v(xcore.xarray.xcolumn7.xcell10_sn) v(xcore.xarray.xcolumn7.xcell11_sn)
.save v(xcore.xarray.xcolumn7.xcell12_sn) v(xcore.xarray.xcolumn7.xcell13_sn) v(xcore.xarray.xcolumn7.xcell14_sn) v(xcore.xarray.xcolumn7.xcell15_sn)
.save v(xcore.xarray.xcolumn8.xcell0_sn) v(xcore.xarray.xcolumn8.xcell1_sn) v(xcore.xarray.xcolumn8.xcell2_sn) v(xcore.xarray.xcolumn8.xcell3_sn)
.save v(xcore.xarray.xcolumn8.xcell4_sn) v(xcore.xarray.xcolumn8.xcell5_sn) v(xcore.xarray.xcolumn8.xcell6_sn) v(xcore.xarray.xcolumn8.xcell7_sn)
.save v(xcore.xarray.xcolumn8.xcell8_sn) v(xcore.xarray.xcolumn8.xcell9_sn) v(xcore.xarray.xcolumn8.xcell10_sn) v(xcore.xarray.xcolumn8.xcell11_sn)
.save v(xcore.xarray.xcolumn8.xcell12_sn) v(xcore.xarray.xcolumn8.xcell13_sn) v(xcore.xarray.xcolumn8.xcell14_sn) v(xcore.xarray.xcolumn8.xcell15_sn)
.save v(xcore.xarray.xcolumn9.xcell0_sn) v(xcore.xarray.xcolumn9.xcell1_sn) v(xcore.xarray.xcolumn9.xcell2_sn) v(xcore.xarray.xcolumn9.xcell3_sn)
.save v(xcore.xarray.xcolumn9.xcell4_sn) v(xcore.xarray.xcolumn9.xcell5_sn) v(xcore.xarray.xcolumn9.xcell6_sn) v(xcore.xarray.xcolumn9.xcell7_sn)
.save v(xcore.xarray.xcolumn9.xcell8_sn) v(xcore.xarray.xcolumn9.xcell9_sn) v(xcore.xarray.xcolumn9.xcell10_sn) v(xcore.xarray.xcolumn9.xcell11_sn)
.save v(xcore.xarray.xcolumn9.xcell12_sn) v(xcore.xarray.xcolumn9.xcell13_sn) v(xcore.xarray.xcolumn9.xcell14_sn) v(xcore.xarray.xcolumn9.xcell15_sn)
.save v(xcore.xarray.xcolumn10.xcell0_sn) v(xcore.xarray.xcolumn10.xcell1_sn) v(xcore.xarray.xcolumn10.xcell2_sn) v(xcore.xarray.xcolumn10.xcell3_sn)
.save v(xcore.xarray.xcolumn10.xcell4_sn) v(xcore.xarray.xcolumn10.xcell5_sn) v(xcore.xarray.xcolumn10.xcell6_sn) v(xcore.xarray.xcolumn10.xcell7_sn)
.save v(xcore.xarray.xcolumn10.xcell8_sn) v(xcore.xarray.xcolumn10.xcell9_sn) v(xcore.xarray.xcolumn10.xcell10_sn) v(xcore.xarray.xcolumn10.xcell11_sn)
.save v(xcore.xarray.xcolumn10.xcell12_sn) v(xcore.xarray.xcolumn10.xcell13_sn) v(xcore.xarray.xcolumn10.xcell14_sn) v(xcore.xarray.xcolumn10.xcell15_sn)
.save v(xcore.xarray.xcolumn11.xcell0_sn) v(xcore.xarray.xcolumn11.xcell1_sn) v(xcore.xarray.xcolumn11.xcell2_sn) v(xcore.xarray.xcolumn11.xcell3_sn)
.save v(xcore.xarray.xcolumn11.xcell4_sn) v(xcore.xarray.xcolumn11.xcell5_sn) v(xcore.xarray.xcolumn11.xcell6_sn) v(xcore.xarray.xcolumn11.xcell7_sn)
.save v(xcore.xarray.xcolumn11.xcell8_sn) v(xcore.xarray.xcolumn11.xcell9_sn) v(xcore.xarray.xcolumn11.xcell10_sn) v(xcore.xarray.xcolumn11.xcell11_sn)
.save v(xcore.xarray.xcolumn11.xcell12_sn) v(xcore.xarray.xcolumn11.xcell13_sn) v(xcore.xarray.xcolumn11.xcell14_sn) v(xcore.xarray.xcolumn11.xcell15_sn)
.save v(xcore.xarray.xcolumn12.xcell0_sn) v(xcore.xarray.xcolumn12.xcell1_sn) v(xcore.xarray.xcolumn12.xcell2_sn) v(xcore.xarray.xcolumn12.xcell3_sn)
.save v(xcore.xarray.xcolumn12.xcell4_sn) v(xcore.xarray.xcolumn12.xcell5_sn) v(xcore.xarray.xcolumn12.xcell6_sn) v(xcore.xarray.xcolumn12.xcell7_sn)
.save v(xcore.xarray.xcolumn12.xcell8_sn) v(xcore.xarray.xcolumn12.xcell9_sn) v(xcore.xarray.xcolumn12.xcell10_sn) v(xcore.xarray.xcolumn12.xcell11_sn)
.save v(xcore.xarray.xcolumn12.xcell12_sn) v(xcore.xarray.xcolumn12.xcell13_sn) v(xcore.xarray.xcolumn12.xcell14_sn) v(xcore.xarray.xcolumn12.xcell15_sn)
.save v(xcore.xarray.xcolumn13.xcell0_sn) v(xcore.xarray.xcolumn13.xcell1_sn) v(xcore.xarray.xcolumn13.xcell2_sn) v(xcore.xarray.xcolumn13.xcell3_sn)
.save v(xcore.xarray.xcolumn13.xcell4_sn) v(xcore.xarray.xcolumn13.xcell5_sn) v(xcore.xarray.xcolumn13.xcell6_sn) v(xcore.xarray.xcolumn13.xcell7_sn)
.save v(xcore.xarray.xcolumn13.xcell8_sn) v(xcore.xarray.xcolumn13.xcell9_sn) v(xcore.xarray.xcolumn13.xcell10_sn) v(xcore.xarray.xcolumn13.xcell11_sn)
.save v(xcore.xarray.xcolumn13.xcell12_sn) v(xcore.xarray.xcolumn13.xcell13_sn) v(xcore.xarray.xcolumn13.xcell14_sn) v(xcore.xarray.xcolumn13.xcell15_sn)
.save v(xcore.xarray.xcolumn14.xcell0_sn) v(xcore.xarray.xcolumn14.xcell1_sn) v(xcore.xarray.xcolumn14.xcell2_sn) v(xcore.xarray.xcolumn14.xcell3_sn)
.save v(xcore.xarray.xcolumn14.xcell4_sn) v(xcore.xarray.xcolumn14.xcell5_sn) v(xcore.xarray.xcolumn14.xcell6_sn) v(xcore.xarray.xcolumn14.xcell7_sn)
.save v(xcore.xarray.xcolumn14.xcell8_sn) v(xcore.xarray.xcolumn14.xcell9_sn) v(xcore.xarray.xcolumn14.xcell10_sn) v(xcore.xarray.xcolumn14.xcell11_sn)
.save v(xcore.xarray.xcolumn14.xcell12_sn) v(xcore.xarray.xcolumn14.xcell13_sn) v(xcore.xarray.xcolumn14.xcell14_sn) v(xcore.xarray.xcolumn14.xcell15_sn)
.save v(xcore.xarray.xcolumn15.xcell0_sn) v(xcore.xarray.xcolumn15.xcell1_sn) v(xcore.xarray.xcolumn15.xcell2_sn) v(xcore.xarray.xcolumn15.xcell3_sn)
.save v(xcore.xarray.xcolumn15.xcell4_sn) v(xcore.xarray.xcolumn15.xcell5_sn) v(xcore.xarray.xcolumn15.xcell6_sn) v(xcore.xarray.xcolumn15.xcell7_sn)
.save v(xcore.xarray.xcolumn15.xcell8_sn) v(xcore.xarray.xcolumn15.xcell9_sn) v(xcore.xarray.xcolumn15.xcell10_sn) v(xcore.xarray.xcolumn15.xcell11_sn)
.save v(xcore.xarray.xcolumn15.xcell12_sn) v(xcore.xarray.xcolumn15.xcell13_sn) v(xcore.xarray.xcolumn15.xcell14_sn) v(xcore.xarray.xcolumn15.xcell15_sn)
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
let node_high = vecmax(v(xcore.xarray.xcolumn0.xcell0_sn))
let node_low = vecmin(v(xcore.xarray.xcolumn0.xcell0_sn))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn0.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn0.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn1.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn1.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn2.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn2.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn3.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn3.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn4.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn4.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn5.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn5.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn6.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn6.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn7.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn7.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn8.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn8.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn9.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn9.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn10.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn10.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn11.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn11.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn12.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn12.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn13.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn13.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn14.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn14.xcell15_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell0_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell0_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell1_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell1_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell2_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell2_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell3_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell3_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell4_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell4_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell5_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell5_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell6_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell6_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell7_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell7_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell8_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell8_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell9_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell9_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell10_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell10_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell11_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell11_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell12_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell12_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell13_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell13_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell14_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell14_sn)))
let node_high = max(node_high, vecmax(v(xcore.xarray.xcolumn15.xcell15_sn)))
let node_low = min(node_low, vecmin(v(xcore.xarray.xcolumn15.xcell15_sn)))
print node_high node_low
rusage all
.endc
