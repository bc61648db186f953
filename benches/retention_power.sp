* Retention power: checkerboard held under refresh every 250 cycles, no port traffic, controller cosimulated
.include macro_harness.spice
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/power.vvp"] delay=1p

vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
cclk clk 0 5f

* checkerboard: 0 in even rows of even columns and odd rows of odd columns
.ic v(xcore.xarray_xcolumn0_xcell0_sn)=0 v(xcore.xarray_xcolumn0_xcell1_sn)={vdd} v(xcore.xarray_xcolumn0_xcell2_sn)=0 v(xcore.xarray_xcolumn0_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell4_sn)=0 v(xcore.xarray_xcolumn0_xcell5_sn)={vdd} v(xcore.xarray_xcolumn0_xcell6_sn)=0 v(xcore.xarray_xcolumn0_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell8_sn)=0 v(xcore.xarray_xcolumn0_xcell9_sn)={vdd} v(xcore.xarray_xcolumn0_xcell10_sn)=0 v(xcore.xarray_xcolumn0_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell12_sn)=0 v(xcore.xarray_xcolumn0_xcell13_sn)={vdd} v(xcore.xarray_xcolumn0_xcell14_sn)=0 v(xcore.xarray_xcolumn0_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn1_xcell0_sn)={vdd} v(xcore.xarray_xcolumn1_xcell1_sn)=0 v(xcore.xarray_xcolumn1_xcell2_sn)={vdd} v(xcore.xarray_xcolumn1_xcell3_sn)=0
+ v(xcore.xarray_xcolumn1_xcell4_sn)={vdd} v(xcore.xarray_xcolumn1_xcell5_sn)=0 v(xcore.xarray_xcolumn1_xcell6_sn)={vdd} v(xcore.xarray_xcolumn1_xcell7_sn)=0
+ v(xcore.xarray_xcolumn1_xcell8_sn)={vdd} v(xcore.xarray_xcolumn1_xcell9_sn)=0 v(xcore.xarray_xcolumn1_xcell10_sn)={vdd} v(xcore.xarray_xcolumn1_xcell11_sn)=0
+ v(xcore.xarray_xcolumn1_xcell12_sn)={vdd} v(xcore.xarray_xcolumn1_xcell13_sn)=0 v(xcore.xarray_xcolumn1_xcell14_sn)={vdd} v(xcore.xarray_xcolumn1_xcell15_sn)=0
+ v(xcore.xarray_xcolumn2_xcell0_sn)=0 v(xcore.xarray_xcolumn2_xcell1_sn)={vdd} v(xcore.xarray_xcolumn2_xcell2_sn)=0 v(xcore.xarray_xcolumn2_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn2_xcell4_sn)=0 v(xcore.xarray_xcolumn2_xcell5_sn)={vdd} v(xcore.xarray_xcolumn2_xcell6_sn)=0 v(xcore.xarray_xcolumn2_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn2_xcell8_sn)=0 v(xcore.xarray_xcolumn2_xcell9_sn)={vdd} v(xcore.xarray_xcolumn2_xcell10_sn)=0 v(xcore.xarray_xcolumn2_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn2_xcell12_sn)=0 v(xcore.xarray_xcolumn2_xcell13_sn)={vdd} v(xcore.xarray_xcolumn2_xcell14_sn)=0 v(xcore.xarray_xcolumn2_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn3_xcell0_sn)={vdd} v(xcore.xarray_xcolumn3_xcell1_sn)=0 v(xcore.xarray_xcolumn3_xcell2_sn)={vdd} v(xcore.xarray_xcolumn3_xcell3_sn)=0
+ v(xcore.xarray_xcolumn3_xcell4_sn)={vdd} v(xcore.xarray_xcolumn3_xcell5_sn)=0 v(xcore.xarray_xcolumn3_xcell6_sn)={vdd} v(xcore.xarray_xcolumn3_xcell7_sn)=0
+ v(xcore.xarray_xcolumn3_xcell8_sn)={vdd} v(xcore.xarray_xcolumn3_xcell9_sn)=0 v(xcore.xarray_xcolumn3_xcell10_sn)={vdd} v(xcore.xarray_xcolumn3_xcell11_sn)=0
+ v(xcore.xarray_xcolumn3_xcell12_sn)={vdd} v(xcore.xarray_xcolumn3_xcell13_sn)=0 v(xcore.xarray_xcolumn3_xcell14_sn)={vdd} v(xcore.xarray_xcolumn3_xcell15_sn)=0
+ v(xcore.xarray_xcolumn4_xcell0_sn)=0 v(xcore.xarray_xcolumn4_xcell1_sn)={vdd} v(xcore.xarray_xcolumn4_xcell2_sn)=0 v(xcore.xarray_xcolumn4_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn4_xcell4_sn)=0 v(xcore.xarray_xcolumn4_xcell5_sn)={vdd} v(xcore.xarray_xcolumn4_xcell6_sn)=0 v(xcore.xarray_xcolumn4_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn4_xcell8_sn)=0 v(xcore.xarray_xcolumn4_xcell9_sn)={vdd} v(xcore.xarray_xcolumn4_xcell10_sn)=0 v(xcore.xarray_xcolumn4_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn4_xcell12_sn)=0 v(xcore.xarray_xcolumn4_xcell13_sn)={vdd} v(xcore.xarray_xcolumn4_xcell14_sn)=0 v(xcore.xarray_xcolumn4_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn5_xcell0_sn)={vdd} v(xcore.xarray_xcolumn5_xcell1_sn)=0 v(xcore.xarray_xcolumn5_xcell2_sn)={vdd} v(xcore.xarray_xcolumn5_xcell3_sn)=0
+ v(xcore.xarray_xcolumn5_xcell4_sn)={vdd} v(xcore.xarray_xcolumn5_xcell5_sn)=0 v(xcore.xarray_xcolumn5_xcell6_sn)={vdd} v(xcore.xarray_xcolumn5_xcell7_sn)=0
+ v(xcore.xarray_xcolumn5_xcell8_sn)={vdd} v(xcore.xarray_xcolumn5_xcell9_sn)=0 v(xcore.xarray_xcolumn5_xcell10_sn)={vdd} v(xcore.xarray_xcolumn5_xcell11_sn)=0
+ v(xcore.xarray_xcolumn5_xcell12_sn)={vdd} v(xcore.xarray_xcolumn5_xcell13_sn)=0 v(xcore.xarray_xcolumn5_xcell14_sn)={vdd} v(xcore.xarray_xcolumn5_xcell15_sn)=0
+ v(xcore.xarray_xcolumn6_xcell0_sn)=0 v(xcore.xarray_xcolumn6_xcell1_sn)={vdd} v(xcore.xarray_xcolumn6_xcell2_sn)=0 v(xcore.xarray_xcolumn6_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn6_xcell4_sn)=0 v(xcore.xarray_xcolumn6_xcell5_sn)={vdd} v(xcore.xarray_xcolumn6_xcell6_sn)=0 v(xcore.xarray_xcolumn6_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn6_xcell8_sn)=0 v(xcore.xarray_xcolumn6_xcell9_sn)={vdd} v(xcore.xarray_xcolumn6_xcell10_sn)=0 v(xcore.xarray_xcolumn6_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn6_xcell12_sn)=0 v(xcore.xarray_xcolumn6_xcell13_sn)={vdd} v(xcore.xarray_xcolumn6_xcell14_sn)=0 v(xcore.xarray_xcolumn6_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn7_xcell0_sn)={vdd} v(xcore.xarray_xcolumn7_xcell1_sn)=0 v(xcore.xarray_xcolumn7_xcell2_sn)={vdd} v(xcore.xarray_xcolumn7_xcell3_sn)=0
+ v(xcore.xarray_xcolumn7_xcell4_sn)={vdd} v(xcore.xarray_xcolumn7_xcell5_sn)=0 v(xcore.xarray_xcolumn7_xcell6_sn)={vdd} v(xcore.xarray_xcolumn7_xcell7_sn)=0
+ v(xcore.xarray_xcolumn7_xcell8_sn)={vdd} v(xcore.xarray_xcolumn7_xcell9_sn)=0 v(xcore.xarray_xcolumn7_xcell10_sn)={vdd} v(xcore.xarray_xcolumn7_xcell11_sn)=0
+ v(xcore.xarray_xcolumn7_xcell12_sn)={vdd} v(xcore.xarray_xcolumn7_xcell13_sn)=0 v(xcore.xarray_xcolumn7_xcell14_sn)={vdd} v(xcore.xarray_xcolumn7_xcell15_sn)=0
+ v(xcore.xarray_xcolumn8_xcell0_sn)=0 v(xcore.xarray_xcolumn8_xcell1_sn)={vdd} v(xcore.xarray_xcolumn8_xcell2_sn)=0 v(xcore.xarray_xcolumn8_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn8_xcell4_sn)=0 v(xcore.xarray_xcolumn8_xcell5_sn)={vdd} v(xcore.xarray_xcolumn8_xcell6_sn)=0 v(xcore.xarray_xcolumn8_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn8_xcell8_sn)=0 v(xcore.xarray_xcolumn8_xcell9_sn)={vdd} v(xcore.xarray_xcolumn8_xcell10_sn)=0 v(xcore.xarray_xcolumn8_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn8_xcell12_sn)=0 v(xcore.xarray_xcolumn8_xcell13_sn)={vdd} v(xcore.xarray_xcolumn8_xcell14_sn)=0 v(xcore.xarray_xcolumn8_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn9_xcell0_sn)={vdd} v(xcore.xarray_xcolumn9_xcell1_sn)=0 v(xcore.xarray_xcolumn9_xcell2_sn)={vdd} v(xcore.xarray_xcolumn9_xcell3_sn)=0
+ v(xcore.xarray_xcolumn9_xcell4_sn)={vdd} v(xcore.xarray_xcolumn9_xcell5_sn)=0 v(xcore.xarray_xcolumn9_xcell6_sn)={vdd} v(xcore.xarray_xcolumn9_xcell7_sn)=0
+ v(xcore.xarray_xcolumn9_xcell8_sn)={vdd} v(xcore.xarray_xcolumn9_xcell9_sn)=0 v(xcore.xarray_xcolumn9_xcell10_sn)={vdd} v(xcore.xarray_xcolumn9_xcell11_sn)=0
+ v(xcore.xarray_xcolumn9_xcell12_sn)={vdd} v(xcore.xarray_xcolumn9_xcell13_sn)=0 v(xcore.xarray_xcolumn9_xcell14_sn)={vdd} v(xcore.xarray_xcolumn9_xcell15_sn)=0
+ v(xcore.xarray_xcolumn10_xcell0_sn)=0 v(xcore.xarray_xcolumn10_xcell1_sn)={vdd} v(xcore.xarray_xcolumn10_xcell2_sn)=0 v(xcore.xarray_xcolumn10_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn10_xcell4_sn)=0 v(xcore.xarray_xcolumn10_xcell5_sn)={vdd} v(xcore.xarray_xcolumn10_xcell6_sn)=0 v(xcore.xarray_xcolumn10_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn10_xcell8_sn)=0 v(xcore.xarray_xcolumn10_xcell9_sn)={vdd} v(xcore.xarray_xcolumn10_xcell10_sn)=0 v(xcore.xarray_xcolumn10_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn10_xcell12_sn)=0 v(xcore.xarray_xcolumn10_xcell13_sn)={vdd} v(xcore.xarray_xcolumn10_xcell14_sn)=0 v(xcore.xarray_xcolumn10_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn11_xcell0_sn)={vdd} v(xcore.xarray_xcolumn11_xcell1_sn)=0 v(xcore.xarray_xcolumn11_xcell2_sn)={vdd} v(xcore.xarray_xcolumn11_xcell3_sn)=0
+ v(xcore.xarray_xcolumn11_xcell4_sn)={vdd} v(xcore.xarray_xcolumn11_xcell5_sn)=0 v(xcore.xarray_xcolumn11_xcell6_sn)={vdd} v(xcore.xarray_xcolumn11_xcell7_sn)=0
+ v(xcore.xarray_xcolumn11_xcell8_sn)={vdd} v(xcore.xarray_xcolumn11_xcell9_sn)=0 v(xcore.xarray_xcolumn11_xcell10_sn)={vdd} v(xcore.xarray_xcolumn11_xcell11_sn)=0
+ v(xcore.xarray_xcolumn11_xcell12_sn)={vdd} v(xcore.xarray_xcolumn11_xcell13_sn)=0 v(xcore.xarray_xcolumn11_xcell14_sn)={vdd} v(xcore.xarray_xcolumn11_xcell15_sn)=0
+ v(xcore.xarray_xcolumn12_xcell0_sn)=0 v(xcore.xarray_xcolumn12_xcell1_sn)={vdd} v(xcore.xarray_xcolumn12_xcell2_sn)=0 v(xcore.xarray_xcolumn12_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn12_xcell4_sn)=0 v(xcore.xarray_xcolumn12_xcell5_sn)={vdd} v(xcore.xarray_xcolumn12_xcell6_sn)=0 v(xcore.xarray_xcolumn12_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn12_xcell8_sn)=0 v(xcore.xarray_xcolumn12_xcell9_sn)={vdd} v(xcore.xarray_xcolumn12_xcell10_sn)=0 v(xcore.xarray_xcolumn12_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn12_xcell12_sn)=0 v(xcore.xarray_xcolumn12_xcell13_sn)={vdd} v(xcore.xarray_xcolumn12_xcell14_sn)=0 v(xcore.xarray_xcolumn12_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn13_xcell0_sn)={vdd} v(xcore.xarray_xcolumn13_xcell1_sn)=0 v(xcore.xarray_xcolumn13_xcell2_sn)={vdd} v(xcore.xarray_xcolumn13_xcell3_sn)=0
+ v(xcore.xarray_xcolumn13_xcell4_sn)={vdd} v(xcore.xarray_xcolumn13_xcell5_sn)=0 v(xcore.xarray_xcolumn13_xcell6_sn)={vdd} v(xcore.xarray_xcolumn13_xcell7_sn)=0
+ v(xcore.xarray_xcolumn13_xcell8_sn)={vdd} v(xcore.xarray_xcolumn13_xcell9_sn)=0 v(xcore.xarray_xcolumn13_xcell10_sn)={vdd} v(xcore.xarray_xcolumn13_xcell11_sn)=0
+ v(xcore.xarray_xcolumn13_xcell12_sn)={vdd} v(xcore.xarray_xcolumn13_xcell13_sn)=0 v(xcore.xarray_xcolumn13_xcell14_sn)={vdd} v(xcore.xarray_xcolumn13_xcell15_sn)=0
+ v(xcore.xarray_xcolumn14_xcell0_sn)=0 v(xcore.xarray_xcolumn14_xcell1_sn)={vdd} v(xcore.xarray_xcolumn14_xcell2_sn)=0 v(xcore.xarray_xcolumn14_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn14_xcell4_sn)=0 v(xcore.xarray_xcolumn14_xcell5_sn)={vdd} v(xcore.xarray_xcolumn14_xcell6_sn)=0 v(xcore.xarray_xcolumn14_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn14_xcell8_sn)=0 v(xcore.xarray_xcolumn14_xcell9_sn)={vdd} v(xcore.xarray_xcolumn14_xcell10_sn)=0 v(xcore.xarray_xcolumn14_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn14_xcell12_sn)=0 v(xcore.xarray_xcolumn14_xcell13_sn)={vdd} v(xcore.xarray_xcolumn14_xcell14_sn)=0 v(xcore.xarray_xcolumn14_xcell15_sn)={vdd}
+ v(xcore.xarray_xcolumn15_xcell0_sn)={vdd} v(xcore.xarray_xcolumn15_xcell1_sn)=0 v(xcore.xarray_xcolumn15_xcell2_sn)={vdd} v(xcore.xarray_xcolumn15_xcell3_sn)=0
+ v(xcore.xarray_xcolumn15_xcell4_sn)={vdd} v(xcore.xarray_xcolumn15_xcell5_sn)=0 v(xcore.xarray_xcolumn15_xcell6_sn)={vdd} v(xcore.xarray_xcolumn15_xcell7_sn)=0
+ v(xcore.xarray_xcolumn15_xcell8_sn)={vdd} v(xcore.xarray_xcolumn15_xcell9_sn)=0 v(xcore.xarray_xcolumn15_xcell10_sn)={vdd} v(xcore.xarray_xcolumn15_xcell11_sn)=0
+ v(xcore.xarray_xcolumn15_xcell12_sn)={vdd} v(xcore.xarray_xcolumn15_xcell13_sn)=0 v(xcore.xarray_xcolumn15_xcell14_sn)={vdd} v(xcore.xarray_xcolumn15_xcell15_sn)=0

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
