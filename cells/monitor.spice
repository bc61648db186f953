* Retention monitor: M1 on row 16 held at 1, M0 on row 17 held at 0
.subckt monitor wwl16 wwlb16 rwl16 wwl17 wwlb17 rwl17 wbl rbl vdd vss

* Every write device is a separate 0.42/0.5 um copy of the bitcell's, so it stays in the
* bitcell's model bin. Fingers are 0.42 um diffusion strips stacked at a 0.69 um pitch under
* common poly, drawn by the kit's generator with 0.29 um of diffusion between gates and at
* the ends. M1's copies share diffusions in rows of four, WBL | g | sn | g | WBL | g | sn |
* g | WBL (3.45 um), and a row of two is WBL | g | sn | g | WBL. Extraction gives each
* finger half of a shared diffusion (0.0609 um2, 0.71 um) and an end finger the whole end
* (0.1218 um2, 1.42 um), so the junctions below follow the drawing finger by finger. M0's
* pmos rows hold two mirrored fingers, WBL | g | sn and sn | g | WBL, each with its own
* 0.6 um node diffusion (0.252 um2, 2.04 um). From the bottom: row 17's nmos and read
* device, one n-well with six pmos rows of M0 and two of M1, four nmos rows of M1 and row
* 16's read device, 11.8 um in all. Wire capacitance comes from extraction.

* M1 write gate
* A 1 held against WBL at ground leaks mostly through the nmos channel and is
* held up by the p+ junctions. The nmos copies outnumber the pmos ones so that M1
* decays further and faster than the bitcell. At 14 to 6 the nmos overlap kick
* cancels the pmos channel charge when the gate closes. The drawn node's own
* coupling to wwl16 (0.38 fF) then kicks it down further, so M1 is written
* within 7% of vdd (1.71 V at tt, 1.69 V at ff_hot) and stays under 1.9 V.
xmwn16_0 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ bitcell's write nfet, fourteen copies set the decay
xmwn16_1 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwn16_2 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwn16_3 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwn16_4 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwn16_5 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwn16_6 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwn16_7 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwn16_8 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwn16_9 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwn16_10 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwn16_11 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwn16_12 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwn16_13 wbl wwl16 sn16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwp16_0 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ bitcell's write pfet, six copies pass the 1
xmwp16_1 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwp16_2 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
xmwp16_3 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwp16_4 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xmwp16_5 wbl wwlb16 sn16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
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

.ends monitor
