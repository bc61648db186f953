* WWL driver closing: WWL's fall against WWLB's rise at the far cell of a row

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vwbl1 wbl1 0 {vdd}
vwbl0 wbl0 0 0

* a write pulse from the controller's output buffer
vsel sel_in 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)
xbuf sel_in 0 0 vccd vccd sel sky130_fd_sc_hd__buf_2

xdut sel wwl wwlb vdd 0 wwl_driver

* The row's metal3 wordlines, a pi a column with the wire capacitance that the
* drawn column's extraction gives its wordlines (coupling to quiet nets taken to ground).
rwwl_gap wwl wwl_e0 0.07
cwwl_a0 wwl_e0 0 0.765f
rwwl_0 wwl_e0 wwl_e1 0.74
cwwl_b0 wwl_e1 0 0.765f
cwwl_a1 wwl_e1 0 0.765f
rwwl_1 wwl_e1 wwl_e2 0.74
cwwl_b1 wwl_e2 0 0.765f
cwwl_a2 wwl_e2 0 0.765f
rwwl_2 wwl_e2 wwl_e3 0.74
cwwl_b2 wwl_e3 0 0.765f
cwwl_a3 wwl_e3 0 0.765f
rwwl_3 wwl_e3 wwl_e4 0.74
cwwl_b3 wwl_e4 0 0.765f
cwwl_a4 wwl_e4 0 0.765f
rwwl_4 wwl_e4 wwl_e5 0.74
cwwl_b4 wwl_e5 0 0.765f
cwwl_a5 wwl_e5 0 0.765f
rwwl_5 wwl_e5 wwl_e6 0.74
cwwl_b5 wwl_e6 0 0.765f
cwwl_a6 wwl_e6 0 0.765f
rwwl_6 wwl_e6 wwl_e7 0.74
cwwl_b6 wwl_e7 0 0.765f
cwwl_a7 wwl_e7 0 0.765f
rwwl_7 wwl_e7 wwl_e8 0.74
cwwl_b7 wwl_e8 0 0.765f
cwwl_a8 wwl_e8 0 0.765f
rwwl_8 wwl_e8 wwl_e9 0.74
cwwl_b8 wwl_e9 0 0.765f
cwwl_a9 wwl_e9 0 0.765f
rwwl_9 wwl_e9 wwl_e10 0.74
cwwl_b9 wwl_e10 0 0.765f
cwwl_a10 wwl_e10 0 0.765f
rwwl_10 wwl_e10 wwl_e11 0.74
cwwl_b10 wwl_e11 0 0.765f
cwwl_a11 wwl_e11 0 0.765f
rwwl_11 wwl_e11 wwl_e12 0.74
cwwl_b11 wwl_e12 0 0.765f
cwwl_a12 wwl_e12 0 0.765f
rwwl_12 wwl_e12 wwl_e13 0.74
cwwl_b12 wwl_e13 0 0.765f
cwwl_a13 wwl_e13 0 0.765f
rwwl_13 wwl_e13 wwl_e14 0.74
cwwl_b13 wwl_e14 0 0.765f
cwwl_a14 wwl_e14 0 0.765f
rwwl_14 wwl_e14 wwl_e15 0.74
cwwl_b14 wwl_e15 0 0.765f
cwwl_a15 wwl_e15 0 0.765f
rwwl_15 wwl_e15 wwl_e16 0.74
cwwl_b15 wwl_e16 0 0.765f
rwwlb_gap wwlb wwlb_e0 0.07
cwwlb_a0 wwlb_e0 0 0.700f
rwwlb_0 wwlb_e0 wwlb_e1 0.74
cwwlb_b0 wwlb_e1 0 0.700f
cwwlb_a1 wwlb_e1 0 0.700f
rwwlb_1 wwlb_e1 wwlb_e2 0.74
cwwlb_b1 wwlb_e2 0 0.700f
cwwlb_a2 wwlb_e2 0 0.700f
rwwlb_2 wwlb_e2 wwlb_e3 0.74
cwwlb_b2 wwlb_e3 0 0.700f
cwwlb_a3 wwlb_e3 0 0.700f
rwwlb_3 wwlb_e3 wwlb_e4 0.74
cwwlb_b3 wwlb_e4 0 0.700f
cwwlb_a4 wwlb_e4 0 0.700f
rwwlb_4 wwlb_e4 wwlb_e5 0.74
cwwlb_b4 wwlb_e5 0 0.700f
cwwlb_a5 wwlb_e5 0 0.700f
rwwlb_5 wwlb_e5 wwlb_e6 0.74
cwwlb_b5 wwlb_e6 0 0.700f
cwwlb_a6 wwlb_e6 0 0.700f
rwwlb_6 wwlb_e6 wwlb_e7 0.74
cwwlb_b6 wwlb_e7 0 0.700f
cwwlb_a7 wwlb_e7 0 0.700f
rwwlb_7 wwlb_e7 wwlb_e8 0.74
cwwlb_b7 wwlb_e8 0 0.700f
cwwlb_a8 wwlb_e8 0 0.700f
rwwlb_8 wwlb_e8 wwlb_e9 0.74
cwwlb_b8 wwlb_e9 0 0.700f
cwwlb_a9 wwlb_e9 0 0.700f
rwwlb_9 wwlb_e9 wwlb_e10 0.74
cwwlb_b9 wwlb_e10 0 0.700f
cwwlb_a10 wwlb_e10 0 0.700f
rwwlb_10 wwlb_e10 wwlb_e11 0.74
cwwlb_b10 wwlb_e11 0 0.700f
cwwlb_a11 wwlb_e11 0 0.700f
rwwlb_11 wwlb_e11 wwlb_e12 0.74
cwwlb_b11 wwlb_e12 0 0.700f
cwwlb_a12 wwlb_e12 0 0.700f
rwwlb_12 wwlb_e12 wwlb_e13 0.74
cwwlb_b12 wwlb_e13 0 0.700f
cwwlb_a13 wwlb_e13 0 0.700f
rwwlb_13 wwlb_e13 wwlb_e14 0.74
cwwlb_b13 wwlb_e14 0 0.700f
cwwlb_a14 wwlb_e14 0 0.700f
rwwlb_14 wwlb_e14 wwlb_e15 0.74
cwwlb_b14 wwlb_e15 0 0.700f
cwwlb_a15 wwlb_e15 0 0.700f
rwwlb_15 wwlb_e15 wwlb_e16 0.74
cwwlb_b15 wwlb_e16 0 0.700f

* Sixteen cells with alternating data and an idle read port, their devices as in
* the bitcell's schematic.
xmwn0 wbl0 wwl_e1 sn0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp0 wbl0 wwlb_e1 sn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr0 vdd sn0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn1 wbl1 wwl_e2 sn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp1 wbl1 wwlb_e2 sn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr1 vdd sn1 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn2 wbl0 wwl_e3 sn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp2 wbl0 wwlb_e3 sn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr2 vdd sn2 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn3 wbl1 wwl_e4 sn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp3 wbl1 wwlb_e4 sn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr3 vdd sn3 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn4 wbl0 wwl_e5 sn4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp4 wbl0 wwlb_e5 sn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr4 vdd sn4 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn5 wbl1 wwl_e6 sn5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp5 wbl1 wwlb_e6 sn5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr5 vdd sn5 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn6 wbl0 wwl_e7 sn6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp6 wbl0 wwlb_e7 sn6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr6 vdd sn6 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn7 wbl1 wwl_e8 sn7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp7 wbl1 wwlb_e8 sn7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr7 vdd sn7 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn8 wbl0 wwl_e9 sn8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp8 wbl0 wwlb_e9 sn8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr8 vdd sn8 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn9 wbl1 wwl_e10 sn9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp9 wbl1 wwlb_e10 sn9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr9 vdd sn9 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn10 wbl0 wwl_e11 sn10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp10 wbl0 wwlb_e11 sn10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr10 vdd sn10 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn11 wbl1 wwl_e12 sn11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp11 wbl1 wwlb_e12 sn11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr11 vdd sn11 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn12 wbl0 wwl_e13 sn12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp12 wbl0 wwlb_e13 sn12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr12 vdd sn12 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn13 wbl1 wwl_e14 sn13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp13 wbl1 wwlb_e14 sn13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr13 vdd sn13 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn14 wbl0 wwl_e15 sn14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp14 wbl0 wwlb_e15 sn14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr14 vdd sn14 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn15 wbl1 wwl_e16 sn15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp15 wbl1 wwlb_e16 sn15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr15 vdd sn15 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ic v(sn0)={vdd} v(sn1)=0 v(sn2)={vdd} v(sn3)=0 v(sn4)={vdd} v(sn5)=0 v(sn6)={vdd} v(sn7)=0 v(sn8)={vdd} v(sn9)=0 v(sn10)={vdd} v(sn11)=0 v(sn12)={vdd} v(sn13)=0 v(sn14)={vdd} v(sn15)=0

.save v(vdd) v(wwl_e16) v(wwlb_e16) v(sn0) v(sn1) v(sn14) v(sn15)
.tran 10p 60n 0 50p
.control
run
* A wordline that never crosses keeps the run's length, so the row fails
* instead of the run.
let t_wwl = 60n
let t_wwlb = 60n
meas tran t_wwl when v(wwl_e16)='v(vdd)/2' fall=1
meas tran t_wwlb when v(wwlb_e16)='v(vdd)/2' rise=1
let close_skew_ps = (t_wwlb - t_wwl)*1e12
let wwl_fall_ns = (t_wwl - 8.05n)*1e9
let wwlb_rise_ns = (t_wwlb - 8.05n)*1e9
print close_skew_ps wwl_fall_ns wwlb_rise_ns

* storage nodes of the near and far cells through the closing and after it
meas tran one_near max v(sn0) from=8n to=60n
meas tran one_far max v(sn15) from=8n to=60n
meas tran zero_near min v(sn1) from=8n to=60n
meas tran zero_far min v(sn14) from=8n to=60n
let node_high = max(one_near, one_far)
let node_low = min(zero_near, zero_far)
print node_high node_low
.endc
