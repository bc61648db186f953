* Read access: RWL at 50% to the latched output at 50%, fresh 1 after the RWL coupling
.include core_harness.spice

* Trapezoidal integration rings on the small latch nodes here and reads 6% late at
* ss_cold, so this bench integrates with gear.
.options method=gear

* Read row 6 (a 0) to clear the latches, write a 1 into row 5, then read row 5.
vgo go_in 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
vrsel6 rsel_in6 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
vwsel5 wsel_in5 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vrsel5 rsel_in5 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)

* Column 0 holds 1 in every row but 5 and 6, so that the unselected cells clamp RBL.
.ic v(xcore.xarray_xcolumn0_xcell0_sn)={vdd} v(xcore.xarray_xcolumn0_xcell1_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell2_sn)={vdd} v(xcore.xarray_xcolumn0_xcell3_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell4_sn)={vdd} v(xcore.xarray_xcolumn0_xcell5_sn)=0
+ v(xcore.xarray_xcolumn0_xcell6_sn)=0 v(xcore.xarray_xcolumn0_xcell7_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell8_sn)={vdd} v(xcore.xarray_xcolumn0_xcell9_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell10_sn)={vdd} v(xcore.xarray_xcolumn0_xcell11_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell12_sn)={vdd} v(xcore.xarray_xcolumn0_xcell13_sn)={vdd}
+ v(xcore.xarray_xcolumn0_xcell14_sn)={vdd} v(xcore.xarray_xcolumn0_xcell15_sn)={vdd}

.save v(vdd) v(xcore.rwl5) v(xcore.sae) v(out0) v(xcore.xarray_xcolumn0_xcell5_sn) v(xcore.xarray_rbl0) v(xcore.pre)
.tran 50p 60n 0 0.25n
.control
run
meas tran t_rwl when v(xcore.rwl5)='v(vdd)/2' fall=1
meas tran t_out when v(out0)='v(vdd)/2' rise=1 from=45n
meas tran sn_before find v(xcore.xarray_xcolumn0_xcell5_sn) at=45n
meas tran sn_read find v(xcore.xarray_xcolumn0_xcell5_sn) when v(xcore.sae)='v(vdd)/2' rise=1 from=45n
meas tran rbl_read find v(xcore.xarray_rbl0) when v(xcore.sae)='v(vdd)/2' rise=1 from=45n
let access_ns = (t_out - t_rwl)*1e9
let node_drop_v = sn_before - sn_read
print access_ns node_drop_v
write read_access.raw v(vdd) v(xcore.rwl5) v(xcore.sae) v(out0) v(xcore.xarray_xcolumn0_xcell5_sn) v(xcore.xarray_rbl0) v(xcore.pre)
.endc
