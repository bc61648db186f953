* Retention monitor: M1 on row 16 kept at 1, M0 on row 17 kept at 0 (provisional cut, 16 shared copies)
.subckt monitor wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl rbl vdd vss

* M1 write gate
xmwn16_0 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_1 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_2 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_3 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_4 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_5 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_6 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_7 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_8 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_9 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_10 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_11 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_12 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_13 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_14 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn16_15 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_0 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_1 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_2 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_3 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_4 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_5 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_6 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_7 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_8 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_9 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_10 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_11 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_12 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_13 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_14 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp16_15 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmr16 rbl sn16 rwl16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire16 sn16 vss 1.2f

* M0 write gate
xmwn17_0 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_1 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_2 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_3 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_4 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_5 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_6 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_7 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_8 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_9 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_10 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_11 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_12 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_13 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_14 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwn17_15 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_0 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_1 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_2 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_3 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_4 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_5 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_6 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_7 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_8 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_9 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_10 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_11 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_12 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_13 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_14 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmwp17_15 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0756 as=0.0756 pd=0.36 ps=0.36
xmr17 rbl sn17 rwl17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire17 sn17 vss 1.2f

.ends monitor
