* Retention power: checkerboard held under refresh every 250 cycles, no port traffic, controller cosimulated
.include macro_harness.spice
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/power.vvp"] delay=1p

vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
cclk clk 0 5f

* checkerboard: 0 in even rows of even columns and odd rows of odd columns
.ic v(xcore.xarray.xcolumn0.xcell0_sn)=0 v(xcore.xarray.xcolumn0.xcell1_sn)={vdd} v(xcore.xarray.xcolumn0.xcell2_sn)=0 v(xcore.xarray.xcolumn0.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn0.xcell4_sn)=0 v(xcore.xarray.xcolumn0.xcell5_sn)={vdd} v(xcore.xarray.xcolumn0.xcell6_sn)=0 v(xcore.xarray.xcolumn0.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn0.xcell8_sn)=0 v(xcore.xarray.xcolumn0.xcell9_sn)={vdd} v(xcore.xarray.xcolumn0.xcell10_sn)=0 v(xcore.xarray.xcolumn0.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn0.xcell12_sn)=0 v(xcore.xarray.xcolumn0.xcell13_sn)={vdd} v(xcore.xarray.xcolumn0.xcell14_sn)=0 v(xcore.xarray.xcolumn0.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn1.xcell0_sn)={vdd} v(xcore.xarray.xcolumn1.xcell1_sn)=0 v(xcore.xarray.xcolumn1.xcell2_sn)={vdd} v(xcore.xarray.xcolumn1.xcell3_sn)=0
+ v(xcore.xarray.xcolumn1.xcell4_sn)={vdd} v(xcore.xarray.xcolumn1.xcell5_sn)=0 v(xcore.xarray.xcolumn1.xcell6_sn)={vdd} v(xcore.xarray.xcolumn1.xcell7_sn)=0
+ v(xcore.xarray.xcolumn1.xcell8_sn)={vdd} v(xcore.xarray.xcolumn1.xcell9_sn)=0 v(xcore.xarray.xcolumn1.xcell10_sn)={vdd} v(xcore.xarray.xcolumn1.xcell11_sn)=0
+ v(xcore.xarray.xcolumn1.xcell12_sn)={vdd} v(xcore.xarray.xcolumn1.xcell13_sn)=0 v(xcore.xarray.xcolumn1.xcell14_sn)={vdd} v(xcore.xarray.xcolumn1.xcell15_sn)=0
+ v(xcore.xarray.xcolumn2.xcell0_sn)=0 v(xcore.xarray.xcolumn2.xcell1_sn)={vdd} v(xcore.xarray.xcolumn2.xcell2_sn)=0 v(xcore.xarray.xcolumn2.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn2.xcell4_sn)=0 v(xcore.xarray.xcolumn2.xcell5_sn)={vdd} v(xcore.xarray.xcolumn2.xcell6_sn)=0 v(xcore.xarray.xcolumn2.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn2.xcell8_sn)=0 v(xcore.xarray.xcolumn2.xcell9_sn)={vdd} v(xcore.xarray.xcolumn2.xcell10_sn)=0 v(xcore.xarray.xcolumn2.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn2.xcell12_sn)=0 v(xcore.xarray.xcolumn2.xcell13_sn)={vdd} v(xcore.xarray.xcolumn2.xcell14_sn)=0 v(xcore.xarray.xcolumn2.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn3.xcell0_sn)={vdd} v(xcore.xarray.xcolumn3.xcell1_sn)=0 v(xcore.xarray.xcolumn3.xcell2_sn)={vdd} v(xcore.xarray.xcolumn3.xcell3_sn)=0
+ v(xcore.xarray.xcolumn3.xcell4_sn)={vdd} v(xcore.xarray.xcolumn3.xcell5_sn)=0 v(xcore.xarray.xcolumn3.xcell6_sn)={vdd} v(xcore.xarray.xcolumn3.xcell7_sn)=0
+ v(xcore.xarray.xcolumn3.xcell8_sn)={vdd} v(xcore.xarray.xcolumn3.xcell9_sn)=0 v(xcore.xarray.xcolumn3.xcell10_sn)={vdd} v(xcore.xarray.xcolumn3.xcell11_sn)=0
+ v(xcore.xarray.xcolumn3.xcell12_sn)={vdd} v(xcore.xarray.xcolumn3.xcell13_sn)=0 v(xcore.xarray.xcolumn3.xcell14_sn)={vdd} v(xcore.xarray.xcolumn3.xcell15_sn)=0
+ v(xcore.xarray.xcolumn4.xcell0_sn)=0 v(xcore.xarray.xcolumn4.xcell1_sn)={vdd} v(xcore.xarray.xcolumn4.xcell2_sn)=0 v(xcore.xarray.xcolumn4.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn4.xcell4_sn)=0 v(xcore.xarray.xcolumn4.xcell5_sn)={vdd} v(xcore.xarray.xcolumn4.xcell6_sn)=0 v(xcore.xarray.xcolumn4.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn4.xcell8_sn)=0 v(xcore.xarray.xcolumn4.xcell9_sn)={vdd} v(xcore.xarray.xcolumn4.xcell10_sn)=0 v(xcore.xarray.xcolumn4.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn4.xcell12_sn)=0 v(xcore.xarray.xcolumn4.xcell13_sn)={vdd} v(xcore.xarray.xcolumn4.xcell14_sn)=0 v(xcore.xarray.xcolumn4.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn5.xcell0_sn)={vdd} v(xcore.xarray.xcolumn5.xcell1_sn)=0 v(xcore.xarray.xcolumn5.xcell2_sn)={vdd} v(xcore.xarray.xcolumn5.xcell3_sn)=0
+ v(xcore.xarray.xcolumn5.xcell4_sn)={vdd} v(xcore.xarray.xcolumn5.xcell5_sn)=0 v(xcore.xarray.xcolumn5.xcell6_sn)={vdd} v(xcore.xarray.xcolumn5.xcell7_sn)=0
+ v(xcore.xarray.xcolumn5.xcell8_sn)={vdd} v(xcore.xarray.xcolumn5.xcell9_sn)=0 v(xcore.xarray.xcolumn5.xcell10_sn)={vdd} v(xcore.xarray.xcolumn5.xcell11_sn)=0
+ v(xcore.xarray.xcolumn5.xcell12_sn)={vdd} v(xcore.xarray.xcolumn5.xcell13_sn)=0 v(xcore.xarray.xcolumn5.xcell14_sn)={vdd} v(xcore.xarray.xcolumn5.xcell15_sn)=0
+ v(xcore.xarray.xcolumn6.xcell0_sn)=0 v(xcore.xarray.xcolumn6.xcell1_sn)={vdd} v(xcore.xarray.xcolumn6.xcell2_sn)=0 v(xcore.xarray.xcolumn6.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn6.xcell4_sn)=0 v(xcore.xarray.xcolumn6.xcell5_sn)={vdd} v(xcore.xarray.xcolumn6.xcell6_sn)=0 v(xcore.xarray.xcolumn6.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn6.xcell8_sn)=0 v(xcore.xarray.xcolumn6.xcell9_sn)={vdd} v(xcore.xarray.xcolumn6.xcell10_sn)=0 v(xcore.xarray.xcolumn6.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn6.xcell12_sn)=0 v(xcore.xarray.xcolumn6.xcell13_sn)={vdd} v(xcore.xarray.xcolumn6.xcell14_sn)=0 v(xcore.xarray.xcolumn6.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn7.xcell0_sn)={vdd} v(xcore.xarray.xcolumn7.xcell1_sn)=0 v(xcore.xarray.xcolumn7.xcell2_sn)={vdd} v(xcore.xarray.xcolumn7.xcell3_sn)=0
+ v(xcore.xarray.xcolumn7.xcell4_sn)={vdd} v(xcore.xarray.xcolumn7.xcell5_sn)=0 v(xcore.xarray.xcolumn7.xcell6_sn)={vdd} v(xcore.xarray.xcolumn7.xcell7_sn)=0
+ v(xcore.xarray.xcolumn7.xcell8_sn)={vdd} v(xcore.xarray.xcolumn7.xcell9_sn)=0 v(xcore.xarray.xcolumn7.xcell10_sn)={vdd} v(xcore.xarray.xcolumn7.xcell11_sn)=0
+ v(xcore.xarray.xcolumn7.xcell12_sn)={vdd} v(xcore.xarray.xcolumn7.xcell13_sn)=0 v(xcore.xarray.xcolumn7.xcell14_sn)={vdd} v(xcore.xarray.xcolumn7.xcell15_sn)=0
+ v(xcore.xarray.xcolumn8.xcell0_sn)=0 v(xcore.xarray.xcolumn8.xcell1_sn)={vdd} v(xcore.xarray.xcolumn8.xcell2_sn)=0 v(xcore.xarray.xcolumn8.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn8.xcell4_sn)=0 v(xcore.xarray.xcolumn8.xcell5_sn)={vdd} v(xcore.xarray.xcolumn8.xcell6_sn)=0 v(xcore.xarray.xcolumn8.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn8.xcell8_sn)=0 v(xcore.xarray.xcolumn8.xcell9_sn)={vdd} v(xcore.xarray.xcolumn8.xcell10_sn)=0 v(xcore.xarray.xcolumn8.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn8.xcell12_sn)=0 v(xcore.xarray.xcolumn8.xcell13_sn)={vdd} v(xcore.xarray.xcolumn8.xcell14_sn)=0 v(xcore.xarray.xcolumn8.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn9.xcell0_sn)={vdd} v(xcore.xarray.xcolumn9.xcell1_sn)=0 v(xcore.xarray.xcolumn9.xcell2_sn)={vdd} v(xcore.xarray.xcolumn9.xcell3_sn)=0
+ v(xcore.xarray.xcolumn9.xcell4_sn)={vdd} v(xcore.xarray.xcolumn9.xcell5_sn)=0 v(xcore.xarray.xcolumn9.xcell6_sn)={vdd} v(xcore.xarray.xcolumn9.xcell7_sn)=0
+ v(xcore.xarray.xcolumn9.xcell8_sn)={vdd} v(xcore.xarray.xcolumn9.xcell9_sn)=0 v(xcore.xarray.xcolumn9.xcell10_sn)={vdd} v(xcore.xarray.xcolumn9.xcell11_sn)=0
+ v(xcore.xarray.xcolumn9.xcell12_sn)={vdd} v(xcore.xarray.xcolumn9.xcell13_sn)=0 v(xcore.xarray.xcolumn9.xcell14_sn)={vdd} v(xcore.xarray.xcolumn9.xcell15_sn)=0
+ v(xcore.xarray.xcolumn10.xcell0_sn)=0 v(xcore.xarray.xcolumn10.xcell1_sn)={vdd} v(xcore.xarray.xcolumn10.xcell2_sn)=0 v(xcore.xarray.xcolumn10.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn10.xcell4_sn)=0 v(xcore.xarray.xcolumn10.xcell5_sn)={vdd} v(xcore.xarray.xcolumn10.xcell6_sn)=0 v(xcore.xarray.xcolumn10.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn10.xcell8_sn)=0 v(xcore.xarray.xcolumn10.xcell9_sn)={vdd} v(xcore.xarray.xcolumn10.xcell10_sn)=0 v(xcore.xarray.xcolumn10.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn10.xcell12_sn)=0 v(xcore.xarray.xcolumn10.xcell13_sn)={vdd} v(xcore.xarray.xcolumn10.xcell14_sn)=0 v(xcore.xarray.xcolumn10.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn11.xcell0_sn)={vdd} v(xcore.xarray.xcolumn11.xcell1_sn)=0 v(xcore.xarray.xcolumn11.xcell2_sn)={vdd} v(xcore.xarray.xcolumn11.xcell3_sn)=0
+ v(xcore.xarray.xcolumn11.xcell4_sn)={vdd} v(xcore.xarray.xcolumn11.xcell5_sn)=0 v(xcore.xarray.xcolumn11.xcell6_sn)={vdd} v(xcore.xarray.xcolumn11.xcell7_sn)=0
+ v(xcore.xarray.xcolumn11.xcell8_sn)={vdd} v(xcore.xarray.xcolumn11.xcell9_sn)=0 v(xcore.xarray.xcolumn11.xcell10_sn)={vdd} v(xcore.xarray.xcolumn11.xcell11_sn)=0
+ v(xcore.xarray.xcolumn11.xcell12_sn)={vdd} v(xcore.xarray.xcolumn11.xcell13_sn)=0 v(xcore.xarray.xcolumn11.xcell14_sn)={vdd} v(xcore.xarray.xcolumn11.xcell15_sn)=0
+ v(xcore.xarray.xcolumn12.xcell0_sn)=0 v(xcore.xarray.xcolumn12.xcell1_sn)={vdd} v(xcore.xarray.xcolumn12.xcell2_sn)=0 v(xcore.xarray.xcolumn12.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn12.xcell4_sn)=0 v(xcore.xarray.xcolumn12.xcell5_sn)={vdd} v(xcore.xarray.xcolumn12.xcell6_sn)=0 v(xcore.xarray.xcolumn12.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn12.xcell8_sn)=0 v(xcore.xarray.xcolumn12.xcell9_sn)={vdd} v(xcore.xarray.xcolumn12.xcell10_sn)=0 v(xcore.xarray.xcolumn12.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn12.xcell12_sn)=0 v(xcore.xarray.xcolumn12.xcell13_sn)={vdd} v(xcore.xarray.xcolumn12.xcell14_sn)=0 v(xcore.xarray.xcolumn12.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn13.xcell0_sn)={vdd} v(xcore.xarray.xcolumn13.xcell1_sn)=0 v(xcore.xarray.xcolumn13.xcell2_sn)={vdd} v(xcore.xarray.xcolumn13.xcell3_sn)=0
+ v(xcore.xarray.xcolumn13.xcell4_sn)={vdd} v(xcore.xarray.xcolumn13.xcell5_sn)=0 v(xcore.xarray.xcolumn13.xcell6_sn)={vdd} v(xcore.xarray.xcolumn13.xcell7_sn)=0
+ v(xcore.xarray.xcolumn13.xcell8_sn)={vdd} v(xcore.xarray.xcolumn13.xcell9_sn)=0 v(xcore.xarray.xcolumn13.xcell10_sn)={vdd} v(xcore.xarray.xcolumn13.xcell11_sn)=0
+ v(xcore.xarray.xcolumn13.xcell12_sn)={vdd} v(xcore.xarray.xcolumn13.xcell13_sn)=0 v(xcore.xarray.xcolumn13.xcell14_sn)={vdd} v(xcore.xarray.xcolumn13.xcell15_sn)=0
+ v(xcore.xarray.xcolumn14.xcell0_sn)=0 v(xcore.xarray.xcolumn14.xcell1_sn)={vdd} v(xcore.xarray.xcolumn14.xcell2_sn)=0 v(xcore.xarray.xcolumn14.xcell3_sn)={vdd}
+ v(xcore.xarray.xcolumn14.xcell4_sn)=0 v(xcore.xarray.xcolumn14.xcell5_sn)={vdd} v(xcore.xarray.xcolumn14.xcell6_sn)=0 v(xcore.xarray.xcolumn14.xcell7_sn)={vdd}
+ v(xcore.xarray.xcolumn14.xcell8_sn)=0 v(xcore.xarray.xcolumn14.xcell9_sn)={vdd} v(xcore.xarray.xcolumn14.xcell10_sn)=0 v(xcore.xarray.xcolumn14.xcell11_sn)={vdd}
+ v(xcore.xarray.xcolumn14.xcell12_sn)=0 v(xcore.xarray.xcolumn14.xcell13_sn)={vdd} v(xcore.xarray.xcolumn14.xcell14_sn)=0 v(xcore.xarray.xcolumn14.xcell15_sn)={vdd}
+ v(xcore.xarray.xcolumn15.xcell0_sn)={vdd} v(xcore.xarray.xcolumn15.xcell1_sn)=0 v(xcore.xarray.xcolumn15.xcell2_sn)={vdd} v(xcore.xarray.xcolumn15.xcell3_sn)=0
+ v(xcore.xarray.xcolumn15.xcell4_sn)={vdd} v(xcore.xarray.xcolumn15.xcell5_sn)=0 v(xcore.xarray.xcolumn15.xcell6_sn)={vdd} v(xcore.xarray.xcolumn15.xcell7_sn)=0
+ v(xcore.xarray.xcolumn15.xcell8_sn)={vdd} v(xcore.xarray.xcolumn15.xcell9_sn)=0 v(xcore.xarray.xcolumn15.xcell10_sn)={vdd} v(xcore.xarray.xcolumn15.xcell11_sn)=0
+ v(xcore.xarray.xcolumn15.xcell12_sn)={vdd} v(xcore.xarray.xcolumn15.xcell13_sn)=0 v(xcore.xarray.xcolumn15.xcell14_sn)={vdd} v(xcore.xarray.xcolumn15.xcell15_sn)=0

* The first refresh read falls in cycle 19 (370 ns); the window is one whole interval after it.
.save v(vdd) i(vdd) v(read_go) v(xcore.sae)
* Bypass skips the devices of idle rows and columns. It moved the power at tt by
* 0.05% and saves about a tenth of the CPU time.
.options bypass=1
.tran 0.2n 5.4u 0 5n
.control
* As in the pattern bench, trtol 2 in place of the 1 that the XSPICE devices impose. At tt
* it moved the power from 33.731 to 33.836 uW and every cycle's energy by at most 3%,
* and took 13% less CPU time.
set xtrtol=2
run
meas tran supply_current avg i(vdd) from=0.35u to=5.35u
let power_uw = -supply_current*v(vdd)[0]*1e6
print power_uw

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

* energy of the first refresh read, its capture and write-back cycles, and of ten idle cycles before them
meas tran first_read when v(read_go)=$&half rise=1
let window_start = first_read - 1n
let window_end = window_start + 20n
meas tran read_charge integ i(vdd) from=$&window_start to=$&window_end
let window_start = window_end
let window_end = window_start + 20n
meas tran capture_charge integ i(vdd) from=$&window_start to=$&window_end
let window_start = window_end
let window_end = window_start + 20n
meas tran writeback_charge integ i(vdd) from=$&window_start to=$&window_end
let idle_start = first_read - 201n
let idle_end = first_read - 1n
meas tran idle_charge integ i(vdd) from=$&idle_start to=$&idle_end
let read_cycle_pj = -read_charge*v(vdd)[0]*1e12
let capture_cycle_pj = -capture_charge*v(vdd)[0]*1e12
let writeback_cycle_pj = -writeback_charge*v(vdd)[0]*1e12
let idle_cycle_pj = -idle_charge*v(vdd)[0]*1e12/10
print read_cycle_pj capture_cycle_pj writeback_cycle_pj idle_cycle_pj
rusage time
.endc
