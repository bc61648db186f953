* Read-wordline driver, RWL low while both sel and pre are high
.subckt rwl_driver sel pre rwl vdd vss

* gate on the released precharge
xmpa rwln sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb rwln pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna rwln sel mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb mid pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer
* The output devices are drawn as fingers (4 x 0.75, 4 x 1 and 16 x 2.3 um), and
* the wire on every net now comes from extraction.
xmp1 rwlb rwln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.66 as=0.95 pd=5.32 ps=7.9 $ keeps RWL's fall near 0.2 ns with the wider output nmos
xmn1 rwlb rwln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 rwl rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.495 as=0.7125 pd=4.32 ps=6.4
xmn2 rwl rwlb vss vss sky130_fd_pr__nfet_01v8 w=36.8 l=0.15 ad=6.072 as=6.739 pd=42.08 ps=47.26 $ sixteen 1s draw up to 2.7 mA at ff_hot, held under 100 mV at the far cell
.ends rwl_driver
