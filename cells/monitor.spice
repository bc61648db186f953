* Retention monitor: M1 on row 16 held at 1, M0 on row 17 held at 0
.subckt monitor wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl rbl vdd vss

* Every write device is a separate 0.42/0.5 um copy of the bitcell's, so it stays in the
* bitcell's model bin. Fingers are 0.42 um diffusion strips stacked at a 0.69 um pitch under
* common poly, 0.28 um between gates and 0.29 um at the ends. M1's copies share diffusions
* in rows of four, WBL | g | sn | g | WBL | g | sn | g | WBL (3.42 um), so a finger carries
* half an inner node diffusion (0.0588 um2, 0.70 um with its gate edge) and a quarter of
* WBL's three (0.0903 um2, 1.06 um). A row of two is WBL | g | sn | g | WBL. M0's pmos rows
* hold two mirrored fingers, WBL | g | sn and sn | g | WBL, each with its own 0.6 um node
* diffusion (0.252 um2, 2.04 um), 3.05 um in all. From the top: read device of row 16, four
* nmos rows of M1, one n-well with two pmos rows of M1 and six of M0, the nmos finger of M0
* and the read device of row 17, about 14 um.

* M1 write gate
* A 1 held against WBL at ground leaks mostly through the nmos channel and is
* held up by the p+ junctions. The nmos copies outnumber the pmos ones so that M1
* decays further and faster than the bitcell. At 14 to 6 the nmos overlap kick
* cancels the pmos channel charge when the gate closes, so M1 is written within
* 3% of vdd and stays under 1.9 V.
xmwn16_0 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7 $ bitcell's write nfet, fourteen copies set the decay
xmwn16_1 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_2 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_3 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_4 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_5 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_6 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_7 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_8 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_9 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_10 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_11 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwn16_12 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xmwn16_13 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xmwp16_0 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7 $ bitcell's write pfet, six copies pass the 1
xmwp16_1 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwp16_2 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwp16_3 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0903 as=0.0588 pd=1.06 ps=0.7
xmwp16_4 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xmwp16_5 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xmr16 rbl sn16 rwl16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the bitcell's read device

* M0 write gate
* A 0 held against WBL at vdd is raised by the pmos channel (cold) and the p+
* junction (hot), and pulled down by the n+ junction. The bitcell's own n+ and p+
* junctions nearly cancel, so its 0 creeps. M0 has twelve pmos copies for the
* channel, a node diffusion of 0.6 um on each for the junction, and one nmos, so
* little n+ pulls it back. Shared minimum node diffusions gave rho 3 to 6 at
* sf and 70 C, and the bitcell's own 2.85 um diffusion under 4 at fs and 0 C.
xmwn17_0 wbl wwl17 sn17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bitcell's write nfet, one copy writes the 0
xmwp17_0 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04 $ bitcell's write pfet, twelve copies raise the 0
xmwp17_1 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_2 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_3 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_4 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_5 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_6 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_7 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_8 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_9 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_10 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmwp17_11 wbl wwlb17 sn17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.252 pd=1.42 ps=2.04
xmr17 rbl sn17 rwl17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the bitcell's read device

* estimated wiring
* At 0.15 fF/um, as the drawn column's WBL (18.1 fF over about 120 um). Each node
* has two straps over its rows, a join and the run to its read gate (M1 about
* 13 um, M0 about 15 um). WBL runs the 14 um height with straps over the
* diffusion columns (about 35 um in all) and RBL runs the height.
cwire16 sn16 vss 2.0f
cwire17 sn17 vss 2.2f
cwbl wbl vss 5.3f
crbl rbl vss 2.1f
.ends monitor
