* Retention power: all ones held under refresh every 250 cycles, no port traffic, controller cosimulated
.include macro_harness.spice
.model controller_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/power.vvp"] delay=1p

vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 1k
cclk clk 0 5f

* Data held: all ones (held_data 1), the checkerboard (2) or all zeros (0). All ones
* is the worst case, since every 1 in a column that reads a 1 feeds its bitline.
.param held_data = 1
.func held(row, column) = {held_data == 1 ? vdd : held_data == 2 ? vdd*(row + column - 2*floor((row + column)/2)) : 0}
.ic v(xcore.xarray_xcolumn0_xcell0_sn)={held(0,0)} v(xcore.xarray_xcolumn0_xcell1_sn)={held(1,0)} v(xcore.xarray_xcolumn0_xcell2_sn)={held(2,0)} v(xcore.xarray_xcolumn0_xcell3_sn)={held(3,0)}
+ v(xcore.xarray_xcolumn0_xcell4_sn)={held(4,0)} v(xcore.xarray_xcolumn0_xcell5_sn)={held(5,0)} v(xcore.xarray_xcolumn0_xcell6_sn)={held(6,0)} v(xcore.xarray_xcolumn0_xcell7_sn)={held(7,0)}
+ v(xcore.xarray_xcolumn0_xcell8_sn)={held(8,0)} v(xcore.xarray_xcolumn0_xcell9_sn)={held(9,0)} v(xcore.xarray_xcolumn0_xcell10_sn)={held(10,0)} v(xcore.xarray_xcolumn0_xcell11_sn)={held(11,0)}
+ v(xcore.xarray_xcolumn0_xcell12_sn)={held(12,0)} v(xcore.xarray_xcolumn0_xcell13_sn)={held(13,0)} v(xcore.xarray_xcolumn0_xcell14_sn)={held(14,0)} v(xcore.xarray_xcolumn0_xcell15_sn)={held(15,0)}
+ v(xcore.xarray_xcolumn1_xcell0_sn)={held(0,1)} v(xcore.xarray_xcolumn1_xcell1_sn)={held(1,1)} v(xcore.xarray_xcolumn1_xcell2_sn)={held(2,1)} v(xcore.xarray_xcolumn1_xcell3_sn)={held(3,1)}
+ v(xcore.xarray_xcolumn1_xcell4_sn)={held(4,1)} v(xcore.xarray_xcolumn1_xcell5_sn)={held(5,1)} v(xcore.xarray_xcolumn1_xcell6_sn)={held(6,1)} v(xcore.xarray_xcolumn1_xcell7_sn)={held(7,1)}
+ v(xcore.xarray_xcolumn1_xcell8_sn)={held(8,1)} v(xcore.xarray_xcolumn1_xcell9_sn)={held(9,1)} v(xcore.xarray_xcolumn1_xcell10_sn)={held(10,1)} v(xcore.xarray_xcolumn1_xcell11_sn)={held(11,1)}
+ v(xcore.xarray_xcolumn1_xcell12_sn)={held(12,1)} v(xcore.xarray_xcolumn1_xcell13_sn)={held(13,1)} v(xcore.xarray_xcolumn1_xcell14_sn)={held(14,1)} v(xcore.xarray_xcolumn1_xcell15_sn)={held(15,1)}
+ v(xcore.xarray_xcolumn2_xcell0_sn)={held(0,2)} v(xcore.xarray_xcolumn2_xcell1_sn)={held(1,2)} v(xcore.xarray_xcolumn2_xcell2_sn)={held(2,2)} v(xcore.xarray_xcolumn2_xcell3_sn)={held(3,2)}
+ v(xcore.xarray_xcolumn2_xcell4_sn)={held(4,2)} v(xcore.xarray_xcolumn2_xcell5_sn)={held(5,2)} v(xcore.xarray_xcolumn2_xcell6_sn)={held(6,2)} v(xcore.xarray_xcolumn2_xcell7_sn)={held(7,2)}
+ v(xcore.xarray_xcolumn2_xcell8_sn)={held(8,2)} v(xcore.xarray_xcolumn2_xcell9_sn)={held(9,2)} v(xcore.xarray_xcolumn2_xcell10_sn)={held(10,2)} v(xcore.xarray_xcolumn2_xcell11_sn)={held(11,2)}
+ v(xcore.xarray_xcolumn2_xcell12_sn)={held(12,2)} v(xcore.xarray_xcolumn2_xcell13_sn)={held(13,2)} v(xcore.xarray_xcolumn2_xcell14_sn)={held(14,2)} v(xcore.xarray_xcolumn2_xcell15_sn)={held(15,2)}
+ v(xcore.xarray_xcolumn3_xcell0_sn)={held(0,3)} v(xcore.xarray_xcolumn3_xcell1_sn)={held(1,3)} v(xcore.xarray_xcolumn3_xcell2_sn)={held(2,3)} v(xcore.xarray_xcolumn3_xcell3_sn)={held(3,3)}
+ v(xcore.xarray_xcolumn3_xcell4_sn)={held(4,3)} v(xcore.xarray_xcolumn3_xcell5_sn)={held(5,3)} v(xcore.xarray_xcolumn3_xcell6_sn)={held(6,3)} v(xcore.xarray_xcolumn3_xcell7_sn)={held(7,3)}
+ v(xcore.xarray_xcolumn3_xcell8_sn)={held(8,3)} v(xcore.xarray_xcolumn3_xcell9_sn)={held(9,3)} v(xcore.xarray_xcolumn3_xcell10_sn)={held(10,3)} v(xcore.xarray_xcolumn3_xcell11_sn)={held(11,3)}
+ v(xcore.xarray_xcolumn3_xcell12_sn)={held(12,3)} v(xcore.xarray_xcolumn3_xcell13_sn)={held(13,3)} v(xcore.xarray_xcolumn3_xcell14_sn)={held(14,3)} v(xcore.xarray_xcolumn3_xcell15_sn)={held(15,3)}
+ v(xcore.xarray_xcolumn4_xcell0_sn)={held(0,4)} v(xcore.xarray_xcolumn4_xcell1_sn)={held(1,4)} v(xcore.xarray_xcolumn4_xcell2_sn)={held(2,4)} v(xcore.xarray_xcolumn4_xcell3_sn)={held(3,4)}
+ v(xcore.xarray_xcolumn4_xcell4_sn)={held(4,4)} v(xcore.xarray_xcolumn4_xcell5_sn)={held(5,4)} v(xcore.xarray_xcolumn4_xcell6_sn)={held(6,4)} v(xcore.xarray_xcolumn4_xcell7_sn)={held(7,4)}
+ v(xcore.xarray_xcolumn4_xcell8_sn)={held(8,4)} v(xcore.xarray_xcolumn4_xcell9_sn)={held(9,4)} v(xcore.xarray_xcolumn4_xcell10_sn)={held(10,4)} v(xcore.xarray_xcolumn4_xcell11_sn)={held(11,4)}
+ v(xcore.xarray_xcolumn4_xcell12_sn)={held(12,4)} v(xcore.xarray_xcolumn4_xcell13_sn)={held(13,4)} v(xcore.xarray_xcolumn4_xcell14_sn)={held(14,4)} v(xcore.xarray_xcolumn4_xcell15_sn)={held(15,4)}
+ v(xcore.xarray_xcolumn5_xcell0_sn)={held(0,5)} v(xcore.xarray_xcolumn5_xcell1_sn)={held(1,5)} v(xcore.xarray_xcolumn5_xcell2_sn)={held(2,5)} v(xcore.xarray_xcolumn5_xcell3_sn)={held(3,5)}
+ v(xcore.xarray_xcolumn5_xcell4_sn)={held(4,5)} v(xcore.xarray_xcolumn5_xcell5_sn)={held(5,5)} v(xcore.xarray_xcolumn5_xcell6_sn)={held(6,5)} v(xcore.xarray_xcolumn5_xcell7_sn)={held(7,5)}
+ v(xcore.xarray_xcolumn5_xcell8_sn)={held(8,5)} v(xcore.xarray_xcolumn5_xcell9_sn)={held(9,5)} v(xcore.xarray_xcolumn5_xcell10_sn)={held(10,5)} v(xcore.xarray_xcolumn5_xcell11_sn)={held(11,5)}
+ v(xcore.xarray_xcolumn5_xcell12_sn)={held(12,5)} v(xcore.xarray_xcolumn5_xcell13_sn)={held(13,5)} v(xcore.xarray_xcolumn5_xcell14_sn)={held(14,5)} v(xcore.xarray_xcolumn5_xcell15_sn)={held(15,5)}
+ v(xcore.xarray_xcolumn6_xcell0_sn)={held(0,6)} v(xcore.xarray_xcolumn6_xcell1_sn)={held(1,6)} v(xcore.xarray_xcolumn6_xcell2_sn)={held(2,6)} v(xcore.xarray_xcolumn6_xcell3_sn)={held(3,6)}
+ v(xcore.xarray_xcolumn6_xcell4_sn)={held(4,6)} v(xcore.xarray_xcolumn6_xcell5_sn)={held(5,6)} v(xcore.xarray_xcolumn6_xcell6_sn)={held(6,6)} v(xcore.xarray_xcolumn6_xcell7_sn)={held(7,6)}
+ v(xcore.xarray_xcolumn6_xcell8_sn)={held(8,6)} v(xcore.xarray_xcolumn6_xcell9_sn)={held(9,6)} v(xcore.xarray_xcolumn6_xcell10_sn)={held(10,6)} v(xcore.xarray_xcolumn6_xcell11_sn)={held(11,6)}
+ v(xcore.xarray_xcolumn6_xcell12_sn)={held(12,6)} v(xcore.xarray_xcolumn6_xcell13_sn)={held(13,6)} v(xcore.xarray_xcolumn6_xcell14_sn)={held(14,6)} v(xcore.xarray_xcolumn6_xcell15_sn)={held(15,6)}
+ v(xcore.xarray_xcolumn7_xcell0_sn)={held(0,7)} v(xcore.xarray_xcolumn7_xcell1_sn)={held(1,7)} v(xcore.xarray_xcolumn7_xcell2_sn)={held(2,7)} v(xcore.xarray_xcolumn7_xcell3_sn)={held(3,7)}
+ v(xcore.xarray_xcolumn7_xcell4_sn)={held(4,7)} v(xcore.xarray_xcolumn7_xcell5_sn)={held(5,7)} v(xcore.xarray_xcolumn7_xcell6_sn)={held(6,7)} v(xcore.xarray_xcolumn7_xcell7_sn)={held(7,7)}
+ v(xcore.xarray_xcolumn7_xcell8_sn)={held(8,7)} v(xcore.xarray_xcolumn7_xcell9_sn)={held(9,7)} v(xcore.xarray_xcolumn7_xcell10_sn)={held(10,7)} v(xcore.xarray_xcolumn7_xcell11_sn)={held(11,7)}
+ v(xcore.xarray_xcolumn7_xcell12_sn)={held(12,7)} v(xcore.xarray_xcolumn7_xcell13_sn)={held(13,7)} v(xcore.xarray_xcolumn7_xcell14_sn)={held(14,7)} v(xcore.xarray_xcolumn7_xcell15_sn)={held(15,7)}
+ v(xcore.xarray_xcolumn8_xcell0_sn)={held(0,8)} v(xcore.xarray_xcolumn8_xcell1_sn)={held(1,8)} v(xcore.xarray_xcolumn8_xcell2_sn)={held(2,8)} v(xcore.xarray_xcolumn8_xcell3_sn)={held(3,8)}
+ v(xcore.xarray_xcolumn8_xcell4_sn)={held(4,8)} v(xcore.xarray_xcolumn8_xcell5_sn)={held(5,8)} v(xcore.xarray_xcolumn8_xcell6_sn)={held(6,8)} v(xcore.xarray_xcolumn8_xcell7_sn)={held(7,8)}
+ v(xcore.xarray_xcolumn8_xcell8_sn)={held(8,8)} v(xcore.xarray_xcolumn8_xcell9_sn)={held(9,8)} v(xcore.xarray_xcolumn8_xcell10_sn)={held(10,8)} v(xcore.xarray_xcolumn8_xcell11_sn)={held(11,8)}
+ v(xcore.xarray_xcolumn8_xcell12_sn)={held(12,8)} v(xcore.xarray_xcolumn8_xcell13_sn)={held(13,8)} v(xcore.xarray_xcolumn8_xcell14_sn)={held(14,8)} v(xcore.xarray_xcolumn8_xcell15_sn)={held(15,8)}
+ v(xcore.xarray_xcolumn9_xcell0_sn)={held(0,9)} v(xcore.xarray_xcolumn9_xcell1_sn)={held(1,9)} v(xcore.xarray_xcolumn9_xcell2_sn)={held(2,9)} v(xcore.xarray_xcolumn9_xcell3_sn)={held(3,9)}
+ v(xcore.xarray_xcolumn9_xcell4_sn)={held(4,9)} v(xcore.xarray_xcolumn9_xcell5_sn)={held(5,9)} v(xcore.xarray_xcolumn9_xcell6_sn)={held(6,9)} v(xcore.xarray_xcolumn9_xcell7_sn)={held(7,9)}
+ v(xcore.xarray_xcolumn9_xcell8_sn)={held(8,9)} v(xcore.xarray_xcolumn9_xcell9_sn)={held(9,9)} v(xcore.xarray_xcolumn9_xcell10_sn)={held(10,9)} v(xcore.xarray_xcolumn9_xcell11_sn)={held(11,9)}
+ v(xcore.xarray_xcolumn9_xcell12_sn)={held(12,9)} v(xcore.xarray_xcolumn9_xcell13_sn)={held(13,9)} v(xcore.xarray_xcolumn9_xcell14_sn)={held(14,9)} v(xcore.xarray_xcolumn9_xcell15_sn)={held(15,9)}
+ v(xcore.xarray_xcolumn10_xcell0_sn)={held(0,10)} v(xcore.xarray_xcolumn10_xcell1_sn)={held(1,10)} v(xcore.xarray_xcolumn10_xcell2_sn)={held(2,10)} v(xcore.xarray_xcolumn10_xcell3_sn)={held(3,10)}
+ v(xcore.xarray_xcolumn10_xcell4_sn)={held(4,10)} v(xcore.xarray_xcolumn10_xcell5_sn)={held(5,10)} v(xcore.xarray_xcolumn10_xcell6_sn)={held(6,10)} v(xcore.xarray_xcolumn10_xcell7_sn)={held(7,10)}
+ v(xcore.xarray_xcolumn10_xcell8_sn)={held(8,10)} v(xcore.xarray_xcolumn10_xcell9_sn)={held(9,10)} v(xcore.xarray_xcolumn10_xcell10_sn)={held(10,10)} v(xcore.xarray_xcolumn10_xcell11_sn)={held(11,10)}
+ v(xcore.xarray_xcolumn10_xcell12_sn)={held(12,10)} v(xcore.xarray_xcolumn10_xcell13_sn)={held(13,10)} v(xcore.xarray_xcolumn10_xcell14_sn)={held(14,10)} v(xcore.xarray_xcolumn10_xcell15_sn)={held(15,10)}
+ v(xcore.xarray_xcolumn11_xcell0_sn)={held(0,11)} v(xcore.xarray_xcolumn11_xcell1_sn)={held(1,11)} v(xcore.xarray_xcolumn11_xcell2_sn)={held(2,11)} v(xcore.xarray_xcolumn11_xcell3_sn)={held(3,11)}
+ v(xcore.xarray_xcolumn11_xcell4_sn)={held(4,11)} v(xcore.xarray_xcolumn11_xcell5_sn)={held(5,11)} v(xcore.xarray_xcolumn11_xcell6_sn)={held(6,11)} v(xcore.xarray_xcolumn11_xcell7_sn)={held(7,11)}
+ v(xcore.xarray_xcolumn11_xcell8_sn)={held(8,11)} v(xcore.xarray_xcolumn11_xcell9_sn)={held(9,11)} v(xcore.xarray_xcolumn11_xcell10_sn)={held(10,11)} v(xcore.xarray_xcolumn11_xcell11_sn)={held(11,11)}
+ v(xcore.xarray_xcolumn11_xcell12_sn)={held(12,11)} v(xcore.xarray_xcolumn11_xcell13_sn)={held(13,11)} v(xcore.xarray_xcolumn11_xcell14_sn)={held(14,11)} v(xcore.xarray_xcolumn11_xcell15_sn)={held(15,11)}
+ v(xcore.xarray_xcolumn12_xcell0_sn)={held(0,12)} v(xcore.xarray_xcolumn12_xcell1_sn)={held(1,12)} v(xcore.xarray_xcolumn12_xcell2_sn)={held(2,12)} v(xcore.xarray_xcolumn12_xcell3_sn)={held(3,12)}
+ v(xcore.xarray_xcolumn12_xcell4_sn)={held(4,12)} v(xcore.xarray_xcolumn12_xcell5_sn)={held(5,12)} v(xcore.xarray_xcolumn12_xcell6_sn)={held(6,12)} v(xcore.xarray_xcolumn12_xcell7_sn)={held(7,12)}
+ v(xcore.xarray_xcolumn12_xcell8_sn)={held(8,12)} v(xcore.xarray_xcolumn12_xcell9_sn)={held(9,12)} v(xcore.xarray_xcolumn12_xcell10_sn)={held(10,12)} v(xcore.xarray_xcolumn12_xcell11_sn)={held(11,12)}
+ v(xcore.xarray_xcolumn12_xcell12_sn)={held(12,12)} v(xcore.xarray_xcolumn12_xcell13_sn)={held(13,12)} v(xcore.xarray_xcolumn12_xcell14_sn)={held(14,12)} v(xcore.xarray_xcolumn12_xcell15_sn)={held(15,12)}
+ v(xcore.xarray_xcolumn13_xcell0_sn)={held(0,13)} v(xcore.xarray_xcolumn13_xcell1_sn)={held(1,13)} v(xcore.xarray_xcolumn13_xcell2_sn)={held(2,13)} v(xcore.xarray_xcolumn13_xcell3_sn)={held(3,13)}
+ v(xcore.xarray_xcolumn13_xcell4_sn)={held(4,13)} v(xcore.xarray_xcolumn13_xcell5_sn)={held(5,13)} v(xcore.xarray_xcolumn13_xcell6_sn)={held(6,13)} v(xcore.xarray_xcolumn13_xcell7_sn)={held(7,13)}
+ v(xcore.xarray_xcolumn13_xcell8_sn)={held(8,13)} v(xcore.xarray_xcolumn13_xcell9_sn)={held(9,13)} v(xcore.xarray_xcolumn13_xcell10_sn)={held(10,13)} v(xcore.xarray_xcolumn13_xcell11_sn)={held(11,13)}
+ v(xcore.xarray_xcolumn13_xcell12_sn)={held(12,13)} v(xcore.xarray_xcolumn13_xcell13_sn)={held(13,13)} v(xcore.xarray_xcolumn13_xcell14_sn)={held(14,13)} v(xcore.xarray_xcolumn13_xcell15_sn)={held(15,13)}
+ v(xcore.xarray_xcolumn14_xcell0_sn)={held(0,14)} v(xcore.xarray_xcolumn14_xcell1_sn)={held(1,14)} v(xcore.xarray_xcolumn14_xcell2_sn)={held(2,14)} v(xcore.xarray_xcolumn14_xcell3_sn)={held(3,14)}
+ v(xcore.xarray_xcolumn14_xcell4_sn)={held(4,14)} v(xcore.xarray_xcolumn14_xcell5_sn)={held(5,14)} v(xcore.xarray_xcolumn14_xcell6_sn)={held(6,14)} v(xcore.xarray_xcolumn14_xcell7_sn)={held(7,14)}
+ v(xcore.xarray_xcolumn14_xcell8_sn)={held(8,14)} v(xcore.xarray_xcolumn14_xcell9_sn)={held(9,14)} v(xcore.xarray_xcolumn14_xcell10_sn)={held(10,14)} v(xcore.xarray_xcolumn14_xcell11_sn)={held(11,14)}
+ v(xcore.xarray_xcolumn14_xcell12_sn)={held(12,14)} v(xcore.xarray_xcolumn14_xcell13_sn)={held(13,14)} v(xcore.xarray_xcolumn14_xcell14_sn)={held(14,14)} v(xcore.xarray_xcolumn14_xcell15_sn)={held(15,14)}
+ v(xcore.xarray_xcolumn15_xcell0_sn)={held(0,15)} v(xcore.xarray_xcolumn15_xcell1_sn)={held(1,15)} v(xcore.xarray_xcolumn15_xcell2_sn)={held(2,15)} v(xcore.xarray_xcolumn15_xcell3_sn)={held(3,15)}
+ v(xcore.xarray_xcolumn15_xcell4_sn)={held(4,15)} v(xcore.xarray_xcolumn15_xcell5_sn)={held(5,15)} v(xcore.xarray_xcolumn15_xcell6_sn)={held(6,15)} v(xcore.xarray_xcolumn15_xcell7_sn)={held(7,15)}
+ v(xcore.xarray_xcolumn15_xcell8_sn)={held(8,15)} v(xcore.xarray_xcolumn15_xcell9_sn)={held(9,15)} v(xcore.xarray_xcolumn15_xcell10_sn)={held(10,15)} v(xcore.xarray_xcolumn15_xcell11_sn)={held(11,15)}
+ v(xcore.xarray_xcolumn15_xcell12_sn)={held(12,15)} v(xcore.xarray_xcolumn15_xcell13_sn)={held(13,15)} v(xcore.xarray_xcolumn15_xcell14_sn)={held(14,15)} v(xcore.xarray_xcolumn15_xcell15_sn)={held(15,15)}

* The first refresh read falls in cycle 19 (370 ns); the window is one whole interval after it.
.save v(vdd) i(vdd) v(read_go) v(xcore.sae) v(xcore.pre)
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

* the feeding window: every unselected 1 in a column that reads a 1 feeds its bitline
* from SAE until the release
meas tran sae_rise when v(xcore.sae)=$&half rise=1
meas tran release when v(xcore.pre)=$&half fall=1
let release_after_sae_ns = (release - sae_rise)*1e9
meas tran release_charge integ i(vdd) from=$&sae_rise to=$&release
let sae_to_release_pj = -release_charge*v(vdd)[0]*1e12
print release_after_sae_ns sae_to_release_pj
rusage time
.endc
