* Drawn monitor against the drawn column: retention of a 1 and a 0 in both, and rho
.include ../cells/column.spice
.include ../cells/monitor.spice
.include ../cells/wwl_driver.spice

vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vref vref_source 0 {vdd - 0.3}
rvref vref_source vref 10k

* ngspice puts gmin (1 pS by default) across every junction. Below about 50 C
* that outleaks the cells and pulls each node towards mid-supply, so gmin is cut
* to 1e-18 S here.
.options method=gear gmin=1e-18

* write cycles
* Cycle A (5 ns) writes the monitor node that is not timed. Cycle B (25 ns)
* writes row 0 of the column and the timed monitor node with the same data, and
* WBL goes to its hold level at the next rising edge (45 ns). Each node starts at
* the opposite level, so the write moves it across the full swing.
vsel_a sel_a_in 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
vsel_b sel_b_in 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vdata_one data_one_in 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
vdata_zero data_zero_in 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
xbsel_a sel_a_in 0 0 vccd vccd sel_a sky130_fd_sc_hd__buf_2
xbsel_b sel_b_in 0 0 vccd vccd sel_b sky130_fd_sc_hd__buf_2
xbdata_one data_one_in 0 0 vccd vccd data_one sky130_fd_sc_hd__buf_2
xbdata_zero data_zero_in 0 0 vccd vccd data_zero sky130_fd_sc_hd__buf_2

* The write gates close over 2 to 3 ns after each falling edge. This idle source
* puts breakpoints 0.25 ns apart over both closings and the WBL step, so the
* written levels are not left to the coarse steps of the hold.
vguide guide 0 pwl(0 0
+ 15n 0 15.25n 1 15.5n 0 15.75n 1 16n 0 16.25n 1 16.5n 0 16.75n 1 17n 0 17.25n 1 17.5n 0 17.75n 1 18n 0
+ 35n 0 35.25n 1 35.5n 0 35.75n 1 36n 0 36.25n 1 36.5n 0 36.75n 1 37n 0 37.25n 1 37.5n 0 37.75n 1 38n 0
+ 45n 0 45.25n 1 45.5n 0 45.75n 1 46n 0)
rguide guide 0 1meg

* Over the hold this source puts 20 breakpoints a decade from 50 ns to 1000 s,
* so every decay is sampled at the same relative resolution.
vhold_guide hold_guide 0 pwl(0 0
+ 5.01e-08 0 5.62e-08 1 6.31e-08 0 7.08e-08 1 7.94e-08 0 8.91e-08 1 1e-07 0 1.12e-07 1 1.26e-07 0 1.41e-07 1
+ 1.58e-07 0 1.78e-07 1 2e-07 0 2.24e-07 1 2.51e-07 0 2.82e-07 1 3.16e-07 0 3.55e-07 1 3.98e-07 0 4.47e-07 1
+ 5.01e-07 0 5.62e-07 1 6.31e-07 0 7.08e-07 1 7.94e-07 0 8.91e-07 1 1e-06 0 1.12e-06 1 1.26e-06 0 1.41e-06 1
+ 1.58e-06 0 1.78e-06 1 2e-06 0 2.24e-06 1 2.51e-06 0 2.82e-06 1 3.16e-06 0 3.55e-06 1 3.98e-06 0 4.47e-06 1
+ 5.01e-06 0 5.62e-06 1 6.31e-06 0 7.08e-06 1 7.94e-06 0 8.91e-06 1 1e-05 0 1.12e-05 1 1.26e-05 0 1.41e-05 1
+ 1.58e-05 0 1.78e-05 1 2e-05 0 2.24e-05 1 2.51e-05 0 2.82e-05 1 3.16e-05 0 3.55e-05 1 3.98e-05 0 4.47e-05 1
+ 5.01e-05 0 5.62e-05 1 6.31e-05 0 7.08e-05 1 7.94e-05 0 8.91e-05 1 0.0001 0 0.000112 1 0.000126 0 0.000141 1
+ 0.000158 0 0.000178 1 0.0002 0 0.000224 1 0.000251 0 0.000282 1 0.000316 0 0.000355 1 0.000398 0 0.000447 1
+ 0.000501 0 0.000562 1 0.000631 0 0.000708 1 0.000794 0 0.000891 1 0.001 0 0.00112 1 0.00126 0 0.00141 1
+ 0.00158 0 0.00178 1 0.002 0 0.00224 1 0.00251 0 0.00282 1 0.00316 0 0.00355 1 0.00398 0 0.00447 1
+ 0.00501 0 0.00562 1 0.00631 0 0.00708 1 0.00794 0 0.00891 1 0.01 0 0.0112 1 0.0126 0 0.0141 1
+ 0.0158 0 0.0178 1 0.02 0 0.0224 1 0.0251 0 0.0282 1 0.0316 0 0.0355 1 0.0398 0 0.0447 1
+ 0.0501 0 0.0562 1 0.0631 0 0.0708 1 0.0794 0 0.0891 1 0.1 0 0.112 1 0.126 0 0.141 1
+ 0.158 0 0.178 1 0.2 0 0.224 1 0.251 0 0.282 1 0.316 0 0.355 1 0.398 0 0.447 1
+ 0.501 0 0.562 1 0.631 0 0.708 1 0.794 0 0.891 1 1 0 1.12 1 1.26 0 1.41 1
+ 1.58 0 1.78 1 2 0 2.24 1 2.51 0 2.82 1 3.16 0 3.55 1 3.98 0 4.47 1
+ 5.01 0 5.62 1 6.31 0 7.08 1 7.94 0 8.91 1 10 0 11.2 1 12.6 0 14.1 1
+ 15.8 0 17.8 1 20 0 22.4 1 25.1 0 28.2 1 31.6 0 35.5 1 39.8 0 44.7 1
+ 50.1 0 56.2 1 63.1 0 70.8 1 79.4 0 89.1 1 100 0 112 1 126 0 141 1
+ 158 0 178 1 200 0 224 1 251 0 282 1 316 0 355 1 398 0 447 1
+ 501 0 562 1 631 0 708 1 794 0 891 1 1e+03 0)
rhold_guide hold_guide 0 1meg

* hold of a 1, WBL at ground
* Each monitor row has a WWL driver of its own in this column. One driver for
* the row of sixteen monitors closes over 30 ns, and the next cycle's WBL
* overwrites the node.
xwwl_one0 sel_b wwl_one0 wwlb_one0 vdd 0 wwl_driver
xwwl_one16 sel_b wwl_one16 wwlb_one16 vdd 0 wwl_driver
xwwl_one17 sel_a wwl_one17 wwlb_one17 vdd 0 wwl_driver
xone wwl_one0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwlb_one0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd data_one 0 0 vref out_one rbl_one wbl_one vdd 0 column
xmon_one wwl_one16 wwlb_one16 vdd wwl_one17 wwlb_one17 vdd wbl_one rbl_one vdd 0 monitor

* hold of a 0, WBL at vdd
xwwl_zero0 sel_b wwl_zero0 wwlb_zero0 vdd 0 wwl_driver
xwwl_zero16 sel_a wwl_zero16 wwlb_zero16 vdd 0 wwl_driver
xwwl_zero17 sel_b wwl_zero17 wwlb_zero17 vdd 0 wwl_driver
xzero wwl_zero0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwlb_zero0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd data_zero 0 0 vref out_zero rbl_zero wbl_zero vdd 0 column
xmon_zero wwl_zero16 wwlb_zero16 vdd wwl_zero17 wwlb_zero17 vdd wbl_zero rbl_zero vdd 0 monitor

* the other fifteen columns on row 0
cwwl_one0 wwl_one0 0 52f
cwwlb_one0 wwlb_one0 0 51f
cwwl_zero0 wwl_zero0 0 52f
cwwlb_zero0 wwlb_zero0 0 51f

.ic v(xone.xcell0.sn)=0 v(xmon_one.sn16)=0 v(xmon_one.sn17)={vdd}
+ v(xzero.xcell0.sn)={vdd} v(xmon_zero.sn16)=0 v(xmon_zero.sn17)={vdd}

.save v(xone.xcell0.sn) v(xmon_one.sn16) v(xmon_one.sn17) v(xzero.xcell0.sn) v(xmon_zero.sn16) v(xmon_zero.sn17)
+ v(wwl_one16) v(wwl_zero17) v(vdd)

.control
op
let supply = v(vdd)
set supply = "$&supply"

* write and hold
* A 1000 s run costs little more than 1 s here, and the monitors reach the
* level within it at every corner. The largest step stays at 1 s, because
* ngspice ties its smallest step to it and a larger one fails at the write edges.
tran 1u 1000 0 1
let level = 0.9
let run_end = 1000
let run_end_us = run_end*1e6
let half = $supply/2
let near_one = 0.9*$supply
let near_zero = 0.1*$supply

* written levels, once both gates of cycle B have closed (cycle A's nodes have
* then taken the opposite WBL through cycle B)
meas tran cell_one_written find v(xone.xcell0.sn) at=44n
meas tran monitor_one_written find v(xmon_one.sn16) at=44n
meas tran cell_zero_written find v(xzero.xcell0.sn) at=44n
meas tran monitor_zero_written find v(xmon_zero.sn17) at=44n
meas tran m0_in_one_run find v(xmon_one.sn17) at=44n
meas tran m1_in_zero_run find v(xmon_zero.sn16) at=44n

* write time, WWL at half supply to 90% of the swing
meas tran wwl_one_open when v(wwl_one16)=$&half rise=1
meas tran monitor_one_at_90 when v(xmon_one.sn16)=$&near_one rise=1
meas tran wwl_zero_open when v(wwl_zero17)=$&half rise=1
meas tran monitor_zero_at_90 when v(xmon_zero.sn17)=$&near_zero fall=1
let monitor_write_one_ns = (monitor_one_at_90 - wwl_one_open)*1e9
let monitor_write_zero_ns = (monitor_zero_at_90 - wwl_zero_open)*1e9
print monitor_write_one_ns monitor_write_zero_ns

* node range over the run, all four monitor nodes
let monitor_node_high = max(max(vecmax(v(xmon_one.sn16)), vecmax(v(xmon_one.sn17))), max(vecmax(v(xmon_zero.sn16)), vecmax(v(xmon_zero.sn17))))
let monitor_node_low = min(min(vecmin(v(xmon_one.sn16)), vecmin(v(xmon_one.sn17))), min(vecmin(v(xmon_zero.sn16)), vecmin(v(xmon_zero.sn17))))
print monitor_node_high monitor_node_low

* hold times, from the falling edge that ends the write (35 ns)
meas tran cell_one_end find v(xone.xcell0.sn) at=1000
meas tran monitor_one_end find v(xmon_one.sn16) at=1000
meas tran cell_zero_end find v(xzero.xcell0.sn) at=1000
meas tran monitor_zero_end find v(xmon_zero.sn17) at=1000
if cell_one_end lt level
  meas tran cell_one_cross when v(xone.xcell0.sn)=$&level fall=1 td=50n
  let cell_one_us = (cell_one_cross - 35e-9)*1e6
else
  let cell_one_us = run_end_us
  echo cell_one_us is a lower bound: the bitcell held its 1 above the level to the end of the run
end
if cell_zero_end gt level
  meas tran cell_zero_cross when v(xzero.xcell0.sn)=$&level rise=1 td=50n
  let cell_zero_us = (cell_zero_cross - 35e-9)*1e6
else
  let cell_zero_us = run_end_us
  echo cell_zero_us is a lower bound: the bitcell held its 0 below the level to the end of the run
end
print cell_one_us cell_zero_us
if monitor_one_end lt level
  meas tran monitor_one_cross when v(xmon_one.sn16)=$&level fall=1 td=50n
  let monitor_one_us = (monitor_one_cross - 35e-9)*1e6
  let rho_one = cell_one_us/monitor_one_us
  print monitor_one_us rho_one
else
  echo no rho_one: the monitor held its 1 above the level to the end of the run
end
if monitor_zero_end gt level
  meas tran monitor_zero_cross when v(xmon_zero.sn17)=$&level rise=1 td=50n
  let monitor_zero_us = (monitor_zero_cross - 35e-9)*1e6
  let rho_zero = cell_zero_us/monitor_zero_us
  print monitor_zero_us rho_zero
else
  echo no rho_zero: the monitor held its 0 below the level to the end of the run
end
if (monitor_one_end lt level) & (monitor_zero_end gt level)
  let rho = min(rho_one, rho_zero)
  print rho
end
.endc
