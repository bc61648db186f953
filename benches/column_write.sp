* Column write time: WWL at 50% to 90% of the storage-node swing, worse of 0 to 1 and 1 to 0
.include ../cells/column.spice
.include ../cells/wwl_driver.spice
.include ../cells/rwl_driver.spice

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vvref vref 0 {vdd - 0.30}

* Rows 5 and 6 are written. The cycle before each writes the row above with
* the opposite data, so WBL switches at the edge that opens the row.
vwsel4 wsel_in4 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
vwsel5 wsel_in5 0 pwl(0 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vwsel6 wsel_in6 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
vdata data_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)

* idle: other rows closed, RBL held by the precharge, amplifier in reset
rtie_wsel0 wsel_in0 0 100k
rtie_wsel1 wsel_in1 0 100k
rtie_wsel2 wsel_in2 0 100k
rtie_wsel3 wsel_in3 0 100k
rtie_wsel7 wsel_in7 0 100k
rtie_wsel8 wsel_in8 0 100k
rtie_wsel9 wsel_in9 0 100k
rtie_wsel10 wsel_in10 0 100k
rtie_wsel11 wsel_in11 0 100k
rtie_wsel12 wsel_in12 0 100k
rtie_wsel13 wsel_in13 0 100k
rtie_wsel14 wsel_in14 0 100k
rtie_wsel15 wsel_in15 0 100k
rtie_rsel0 rsel0 0 100k
rtie_rsel1 rsel1 0 100k
rtie_rsel2 rsel2 0 100k
rtie_rsel3 rsel3 0 100k
rtie_rsel4 rsel4 0 100k
rtie_rsel5 rsel5 0 100k
rtie_rsel6 rsel6 0 100k
rtie_rsel7 rsel7 0 100k
rtie_rsel8 rsel8 0 100k
rtie_rsel9 rsel9 0 100k
rtie_rsel10 rsel10 0 100k
rtie_rsel11 rsel11 0 100k
rtie_rsel12 rsel12 0 100k
rtie_rsel13 rsel13 0 100k
rtie_rsel14 rsel14 0 100k
rtie_rsel15 rsel15 0 100k
rtie_pre pre 0 100k
rtie_sae sae 0 100k

* controller output buffers
xbwsel0 wsel_in0 0 0 vccd vccd wsel0 sky130_fd_sc_hd__buf_2
xbwsel1 wsel_in1 0 0 vccd vccd wsel1 sky130_fd_sc_hd__buf_2
xbwsel2 wsel_in2 0 0 vccd vccd wsel2 sky130_fd_sc_hd__buf_2
xbwsel3 wsel_in3 0 0 vccd vccd wsel3 sky130_fd_sc_hd__buf_2
xbwsel4 wsel_in4 0 0 vccd vccd wsel4 sky130_fd_sc_hd__buf_2
xbwsel5 wsel_in5 0 0 vccd vccd wsel5 sky130_fd_sc_hd__buf_2
xbwsel6 wsel_in6 0 0 vccd vccd wsel6 sky130_fd_sc_hd__buf_2
xbwsel7 wsel_in7 0 0 vccd vccd wsel7 sky130_fd_sc_hd__buf_2
xbwsel8 wsel_in8 0 0 vccd vccd wsel8 sky130_fd_sc_hd__buf_2
xbwsel9 wsel_in9 0 0 vccd vccd wsel9 sky130_fd_sc_hd__buf_2
xbwsel10 wsel_in10 0 0 vccd vccd wsel10 sky130_fd_sc_hd__buf_2
xbwsel11 wsel_in11 0 0 vccd vccd wsel11 sky130_fd_sc_hd__buf_2
xbwsel12 wsel_in12 0 0 vccd vccd wsel12 sky130_fd_sc_hd__buf_2
xbwsel13 wsel_in13 0 0 vccd vccd wsel13 sky130_fd_sc_hd__buf_2
xbwsel14 wsel_in14 0 0 vccd vccd wsel14 sky130_fd_sc_hd__buf_2
xbwsel15 wsel_in15 0 0 vccd vccd wsel15 sky130_fd_sc_hd__buf_2
xbdata data_in 0 0 vccd vccd data sky130_fd_sc_hd__buf_2

* wordline drivers
xwwl0 wsel0 wwl0 wwlb0 vdd 0 wwl_driver
xwwl1 wsel1 wwl1 wwlb1 vdd 0 wwl_driver
xwwl2 wsel2 wwl2 wwlb2 vdd 0 wwl_driver
xwwl3 wsel3 wwl3 wwlb3 vdd 0 wwl_driver
xwwl4 wsel4 wwl4 wwlb4 vdd 0 wwl_driver
xwwl5 wsel5 wwl5 wwlb5 vdd 0 wwl_driver
xwwl6 wsel6 wwl6 wwlb6 vdd 0 wwl_driver
xwwl7 wsel7 wwl7 wwlb7 vdd 0 wwl_driver
xwwl8 wsel8 wwl8 wwlb8 vdd 0 wwl_driver
xwwl9 wsel9 wwl9 wwlb9 vdd 0 wwl_driver
xwwl10 wsel10 wwl10 wwlb10 vdd 0 wwl_driver
xwwl11 wsel11 wwl11 wwlb11 vdd 0 wwl_driver
xwwl12 wsel12 wwl12 wwlb12 vdd 0 wwl_driver
xwwl13 wsel13 wwl13 wwlb13 vdd 0 wwl_driver
xwwl14 wsel14 wwl14 wwlb14 vdd 0 wwl_driver
xwwl15 wsel15 wwl15 wwlb15 vdd 0 wwl_driver
xrwl0 rsel0 pre rwl0 vdd 0 rwl_driver
xrwl1 rsel1 pre rwl1 vdd 0 rwl_driver
xrwl2 rsel2 pre rwl2 vdd 0 rwl_driver
xrwl3 rsel3 pre rwl3 vdd 0 rwl_driver
xrwl4 rsel4 pre rwl4 vdd 0 rwl_driver
xrwl5 rsel5 pre rwl5 vdd 0 rwl_driver
xrwl6 rsel6 pre rwl6 vdd 0 rwl_driver
xrwl7 rsel7 pre rwl7 vdd 0 rwl_driver
xrwl8 rsel8 pre rwl8 vdd 0 rwl_driver
xrwl9 rsel9 pre rwl9 vdd 0 rwl_driver
xrwl10 rsel10 pre rwl10 vdd 0 rwl_driver
xrwl11 rsel11 pre rwl11 vdd 0 rwl_driver
xrwl12 rsel12 pre rwl12 vdd 0 rwl_driver
xrwl13 rsel13 pre rwl13 vdd 0 rwl_driver
xrwl14 rsel14 pre rwl14 vdd 0 rwl_driver
xrwl15 rsel15 pre rwl15 vdd 0 rwl_driver

xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 data pre sae vref out rbl wbl vdd 0 column
cout out 0 2f

.ic v(xcol.xcell5.sn)=0 v(xcol.xcell6.sn)={vdd}
.save v(vdd) v(wwl5) v(wwl6) v(xcol.xcell5.sn) v(xcol.xcell6.sn)
.tran 50p 60n 0 0.25n
.control
run
meas tran t_open_rise when v(wwl5)='v(vdd)/2' rise=1
meas tran t_open_fall when v(wwl6)='v(vdd)/2' rise=1
meas tran rise_start find v(xcol.xcell5.sn) at=25n
meas tran fall_start find v(xcol.xcell6.sn) at=45n

* The swing is taken to the rail that is written, which the transmission gate passes in full.
let rise_target = rise_start + 0.9*(v(vdd)[0] - rise_start)
let fall_target = 0.1*fall_start
meas tran t_rise when v(xcol.xcell5.sn)=$&rise_target rise=1
meas tran t_fall when v(xcol.xcell6.sn)=$&fall_target fall=1
let write_rise_ns = (t_rise - t_open_rise)*1e9
let write_fall_ns = (t_fall - t_open_fall)*1e9
let write_ns = write_rise_ns gt write_fall_ns ? write_rise_ns : write_fall_ns
print write_ns write_rise_ns write_fall_ns
.endc
