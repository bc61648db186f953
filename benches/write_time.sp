* Write time: WWL at 50% to 90% of the storage-node swing, worse of 0 to 1 and 1 to 0
.include core_harness.spice

* Row 5 holds 0 in column 0 and 1 in column 1. The cycle before writes row 4 with the
* opposite data, so both write bitlines switch at the edge that opens row 5.
vwsel4 wsel_in4 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
vwsel5 wsel_in5 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vdata0 data_in0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
vdata1 data_in1 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
.ic v(xcore.xarray_xcolumn0_xcell5_sn)=0 v(xcore.xarray_xcolumn1_xcell5_sn)={vdd}

.save v(vdd) v(xcore.wwl5) v(xcore.wwlb5) v(xcore.xarray_xcolumn0_xcell5_sn) v(xcore.xarray_xcolumn1_xcell5_sn)
.tran 50p 40n 0 0.25n
.control
run
* The gate opens with whichever wordline crosses mid-supply first. A wordline or
* node that never crosses keeps the preset value, so a write that does not finish
* shows as the run's length and fails the limit instead of voiding the run.
let t_wwl = 1
let t_wwlb = 1
let t_rise = 40n
let t_fall = 40n
meas tran t_wwl when v(xcore.wwl5)='v(vdd)/2' rise=1
meas tran t_wwlb when v(xcore.wwlb5)='v(vdd)/2' fall=1
let t_open = min(t_wwl, t_wwlb)
meas tran rise_start find v(xcore.xarray_xcolumn0_xcell5_sn) at=25n
meas tran fall_start find v(xcore.xarray_xcolumn1_xcell5_sn) at=25n

* The swing is taken to the rail that is written, which the transmission gate passes in full.
let rise_target = rise_start + 0.9*(v(vdd)[0] - rise_start)
let fall_target = 0.1*fall_start
meas tran t_rise when v(xcore.xarray_xcolumn0_xcell5_sn)=$&rise_target rise=1
meas tran t_fall when v(xcore.xarray_xcolumn1_xcell5_sn)=$&fall_target fall=1
let write_rise_ns = (t_rise - t_open)*1e9
let write_fall_ns = (t_fall - t_open)*1e9
let write_ns = write_rise_ns gt write_fall_ns ? write_rise_ns : write_fall_ns
print write_ns write_rise_ns write_fall_ns
.endc
