* Complementary write-wordline driver
.subckt wwl_driver sel wwl wwlb vdd vss

* The wire on every net comes from extraction of the drawn cell.

* local inverse
xmp0 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn0 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Opening edges are fast and closing edges slow, so that most of the conducting
* device's channel charge drains back into the driven WBL instead of the storage
* node. At the far cell the two closing edges cross mid-supply within 0.7 ns of
* each other at tt and ff_hot, but WWLB's weak pull-up trails by 3.5 ns at
* ss_cold, where its kick is smallest. The node stays inside the models' range.
xmp1 wwlb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise
xmn1 wwlb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp3 wwl selb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 wwl selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
.ends wwl_driver
