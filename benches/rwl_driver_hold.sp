* RWL driver holding: RWL's highest level at the far cell while sixteen 1s conduct

* supplies; RBL held at vdd is a precharged bitline that never droops, the largest read current
vdd vdd 0 {vdd}
vccd vccd 0 {vdd}
vrbl rbl 0 {vdd}

* a read: precharge released, then the row selected
vpre pre_in 0 pwl(0 0 1n 0 1.1n {vdd})
vsel sel_in 0 pwl(0 0 1.5n 0 1.6n {vdd})
xbpre pre_in 0 0 vccd vccd pre sky130_fd_sc_hd__buf_2
xbsel sel_in 0 0 vccd vccd sel sky130_fd_sc_hd__buf_2

xdut sel pre rwl vdd 0 rwl_driver

* The row's metal3 RWL, a pi a column with the wire capacitance that the drawn
* column's extraction gives it.
rrwl_gap rwl rwl_e0 0.07
crwl_a0 rwl_e0 0 0.640f
rrwl_0 rwl_e0 rwl_e1 0.74
crwl_b0 rwl_e1 0 0.640f
crwl_a1 rwl_e1 0 0.640f
rrwl_1 rwl_e1 rwl_e2 0.74
crwl_b1 rwl_e2 0 0.640f
crwl_a2 rwl_e2 0 0.640f
rrwl_2 rwl_e2 rwl_e3 0.74
crwl_b2 rwl_e3 0 0.640f
crwl_a3 rwl_e3 0 0.640f
rrwl_3 rwl_e3 rwl_e4 0.74
crwl_b3 rwl_e4 0 0.640f
crwl_a4 rwl_e4 0 0.640f
rrwl_4 rwl_e4 rwl_e5 0.74
crwl_b4 rwl_e5 0 0.640f
crwl_a5 rwl_e5 0 0.640f
rrwl_5 rwl_e5 rwl_e6 0.74
crwl_b5 rwl_e6 0 0.640f
crwl_a6 rwl_e6 0 0.640f
rrwl_6 rwl_e6 rwl_e7 0.74
crwl_b6 rwl_e7 0 0.640f
crwl_a7 rwl_e7 0 0.640f
rrwl_7 rwl_e7 rwl_e8 0.74
crwl_b7 rwl_e8 0 0.640f
crwl_a8 rwl_e8 0 0.640f
rrwl_8 rwl_e8 rwl_e9 0.74
crwl_b8 rwl_e9 0 0.640f
crwl_a9 rwl_e9 0 0.640f
rrwl_9 rwl_e9 rwl_e10 0.74
crwl_b9 rwl_e10 0 0.640f
crwl_a10 rwl_e10 0 0.640f
rrwl_10 rwl_e10 rwl_e11 0.74
crwl_b10 rwl_e11 0 0.640f
crwl_a11 rwl_e11 0 0.640f
rrwl_11 rwl_e11 rwl_e12 0.74
crwl_b11 rwl_e12 0 0.640f
crwl_a12 rwl_e12 0 0.640f
rrwl_12 rwl_e12 rwl_e13 0.74
crwl_b12 rwl_e13 0 0.640f
crwl_a13 rwl_e13 0 0.640f
rrwl_13 rwl_e13 rwl_e14 0.74
crwl_b13 rwl_e14 0 0.640f
crwl_a14 rwl_e14 0 0.640f
rrwl_14 rwl_e14 rwl_e15 0.74
crwl_b14 rwl_e15 0 0.640f
crwl_a15 rwl_e15 0 0.640f
rrwl_15 rwl_e15 rwl_e16 0.74
crwl_b15 rwl_e16 0 0.640f

* Sixteen cells holding 1 with the write port closed, their devices as in the
* bitcell's schematic.
xmwn0 vdd 0 sn0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp0 vdd vdd sn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr0 rbl sn0 rwl_e1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn1 vdd 0 sn1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp1 vdd vdd sn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr1 rbl sn1 rwl_e2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn2 vdd 0 sn2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp2 vdd vdd sn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr2 rbl sn2 rwl_e3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn3 vdd 0 sn3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp3 vdd vdd sn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr3 rbl sn3 rwl_e4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn4 vdd 0 sn4 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp4 vdd vdd sn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr4 rbl sn4 rwl_e5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn5 vdd 0 sn5 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp5 vdd vdd sn5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr5 rbl sn5 rwl_e6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn6 vdd 0 sn6 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp6 vdd vdd sn6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr6 rbl sn6 rwl_e7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn7 vdd 0 sn7 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp7 vdd vdd sn7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr7 rbl sn7 rwl_e8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn8 vdd 0 sn8 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp8 vdd vdd sn8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr8 rbl sn8 rwl_e9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn9 vdd 0 sn9 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp9 vdd vdd sn9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr9 rbl sn9 rwl_e10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn10 vdd 0 sn10 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp10 vdd vdd sn10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr10 rbl sn10 rwl_e11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn11 vdd 0 sn11 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp11 vdd vdd sn11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr11 rbl sn11 rwl_e12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn12 vdd 0 sn12 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp12 vdd vdd sn12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr12 rbl sn12 rwl_e13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn13 vdd 0 sn13 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp13 vdd vdd sn13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr13 rbl sn13 rwl_e14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn14 vdd 0 sn14 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp14 vdd vdd sn14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr14 rbl sn14 rwl_e15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn15 vdd 0 sn15 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.798 pd=1.42 ps=4.64
xmwp15 vdd vdd sn15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1.197 pd=1.42 ps=6.54
xmr15 rbl sn15 rwl_e16 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ic v(sn0)={vdd} v(sn1)={vdd} v(sn2)={vdd} v(sn3)={vdd} v(sn4)={vdd} v(sn5)={vdd} v(sn6)={vdd} v(sn7)={vdd} v(sn8)={vdd} v(sn9)={vdd} v(sn10)={vdd} v(sn11)={vdd} v(sn12)={vdd} v(sn13)={vdd} v(sn14)={vdd} v(sn15)={vdd}

.save v(vdd) v(rwl_e16) v(rwl) i(vrbl)
.tran 10p 8n 0 50p
.control
run
meas tran t_rwl when v(rwl_e16)='v(vdd)/2' fall=1
* from 1 ns after the fall, once the driver's own edge is over, to the end
let t_from = t_rwl + 1n
meas tran rwl_high max v(rwl_e16) from=$&t_from to=8n
meas tran read_current avg i(vrbl) from=$&t_from to=8n
let rwl_high_mv = rwl_high*1e3
let read_ua = -read_current*1e6
print rwl_high_mv read_ua
.endc
